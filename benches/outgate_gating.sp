outgate gating bench
* =============================================================================
* outgate_gating.sp  enable entry and exit at ten clock offsets
* =============================================================================

.param period=250p
.param edge=25p
.param step={period/10}
.param entry=1n
.param hold=2n

* supplies and clock
vdd vdd 0 {vdd}
vck ck  0 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period})

* one phase per offset, each with its own tap inverter and enable cell
* The enable source is inverted because a kit inverter drives en.

ven0 ea0 0 pulse({vdd} 0 {entry+0*step} {edge} {edge} {hold-edge} 10n)
ven1 ea1 0 pulse({vdd} 0 {entry+1*step} {edge} {edge} {hold-edge} 10n)
ven2 ea2 0 pulse({vdd} 0 {entry+2*step} {edge} {edge} {hold-edge} 10n)
ven3 ea3 0 pulse({vdd} 0 {entry+3*step} {edge} {edge} {hold-edge} 10n)
ven4 ea4 0 pulse({vdd} 0 {entry+4*step} {edge} {edge} {hold-edge} 10n)
ven5 ea5 0 pulse({vdd} 0 {entry+5*step} {edge} {edge} {hold-edge} 10n)
ven6 ea6 0 pulse({vdd} 0 {entry+6*step} {edge} {edge} {hold-edge} 10n)
ven7 ea7 0 pulse({vdd} 0 {entry+7*step} {edge} {edge} {hold-edge} 10n)
ven8 ea8 0 pulse({vdd} 0 {entry+8*step} {edge} {edge} {hold-edge} 10n)
ven9 ea9 0 pulse({vdd} 0 {entry+9*step} {edge} {edge} {hold-edge} 10n)

xtap0   0 vdd ck    clk0   INVx1_ASAP7_75t_L
xen0    0 vdd ea0   en0    INVx1_ASAP7_75t_L
xgate0  clk0   en0   gclk0   vdd 0 outgate
xbuf0   gclk0   out0   vdd 0 outbuf
cphy0   out0   0 20f

xtap1   0 vdd ck    clk1   INVx1_ASAP7_75t_L
xen1    0 vdd ea1   en1    INVx1_ASAP7_75t_L
xgate1  clk1   en1   gclk1   vdd 0 outgate
xbuf1   gclk1   out1   vdd 0 outbuf
cphy1   out1   0 20f

xtap2   0 vdd ck    clk2   INVx1_ASAP7_75t_L
xen2    0 vdd ea2   en2    INVx1_ASAP7_75t_L
xgate2  clk2   en2   gclk2   vdd 0 outgate
xbuf2   gclk2   out2   vdd 0 outbuf
cphy2   out2   0 20f

xtap3   0 vdd ck    clk3   INVx1_ASAP7_75t_L
xen3    0 vdd ea3   en3    INVx1_ASAP7_75t_L
xgate3  clk3   en3   gclk3   vdd 0 outgate
xbuf3   gclk3   out3   vdd 0 outbuf
cphy3   out3   0 20f

xtap4   0 vdd ck    clk4   INVx1_ASAP7_75t_L
xen4    0 vdd ea4   en4    INVx1_ASAP7_75t_L
xgate4  clk4   en4   gclk4   vdd 0 outgate
xbuf4   gclk4   out4   vdd 0 outbuf
cphy4   out4   0 20f

xtap5   0 vdd ck    clk5   INVx1_ASAP7_75t_L
xen5    0 vdd ea5   en5    INVx1_ASAP7_75t_L
xgate5  clk5   en5   gclk5   vdd 0 outgate
xbuf5   gclk5   out5   vdd 0 outbuf
cphy5   out5   0 20f

xtap6   0 vdd ck    clk6   INVx1_ASAP7_75t_L
xen6    0 vdd ea6   en6    INVx1_ASAP7_75t_L
xgate6  clk6   en6   gclk6   vdd 0 outgate
xbuf6   gclk6   out6   vdd 0 outbuf
cphy6   out6   0 20f

xtap7   0 vdd ck    clk7   INVx1_ASAP7_75t_L
xen7    0 vdd ea7   en7    INVx1_ASAP7_75t_L
xgate7  clk7   en7   gclk7   vdd 0 outgate
xbuf7   gclk7   out7   vdd 0 outbuf
cphy7   out7   0 20f

xtap8   0 vdd ck    clk8   INVx1_ASAP7_75t_L
xen8    0 vdd ea8   en8    INVx1_ASAP7_75t_L
xgate8  clk8   en8   gclk8   vdd 0 outgate
xbuf8   gclk8   out8   vdd 0 outbuf
cphy8   out8   0 20f

xtap9   0 vdd ck    clk9   INVx1_ASAP7_75t_L
xen9    0 vdd ea9   en9    INVx1_ASAP7_75t_L
xgate9  clk9   en9   gclk9   vdd 0 outgate
xbuf9   gclk9   out9   vdd 0 outbuf
cphy9   out9   0 20f

* rshunt gives the held latch nodes a DC path, which the operating point needs
* at ff. Latch 2 can settle either way at the operating point, so the first
* 0.8 ns is left out of the measures.
.option method=trap rshunt=1e10
.tran 0.5p 4.5n

* shortest pulses after the start-up settles
* A pulse that crosses 20% of vdd but not 80% is counted as partial.
.control
run
linearize
let mid    = v(vdd)[0]/2
let period = 250p
let start  = 0.8n
let first  = floor(start/0.5p)
let last   = length(time) - 1
let high_min  = 1
let low_min   = 1
let partial   = 0
let pulses    = 0
foreach node out0 out1 out2 out3 out4 out5 out6 out7 out8 out9
  let wave = v($node)[first,last]
  let size = length(wave)
  let lo = wave gt 0.2*2*mid
  let hi = wave gt 0.8*2*mid
  let md = wave gt mid
  let n_lo = mean((lo[1,size-1] - lo[0,size-2]) gt 0)*(size-1)
  let n_hi = mean((hi[1,size-1] - hi[0,size-2]) gt 0)*(size-1)
  let n_md = mean((md[1,size-1] - md[0,size-2]) gt 0)*(size-1)
  let partial = partial + abs(n_lo - n_hi) + abs(n_md - n_hi)
  let pulses = pulses + n_md
  let k = 1
  while k <= n_md
    meas tran rise_at when v($node)=$&mid rise=$&k td=$&start
    meas tran fall_at when v($node)=$&mid fall=$&k td=$&start
    let high = fall_at - rise_at
    if high < high_min
      let high_min = high
    end
    if k > 1
      let low = rise_at - fall_before
      if low < low_min
        let low_min = low
      end
    end
    let fall_before = fall_at
    let k = k + 1
  end
end
let min_high_pct = 100*high_min/period
let min_low_pct  = 100*low_min/period
print pulses partial
print min_high_pct min_low_pct
.endc
.end
