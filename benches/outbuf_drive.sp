outbuf drive bench
* =============================================================================
* outbuf_drive.sp  outgate and outbuf into the PHY load
* =============================================================================

.param period=250p
.param slow=500p
.param edge=25p

* supplies, gate and buffer apart for power
vdd   vdd   0 {vdd}
vddg  vddg  0 {vdd}
vddb  vddb  0 {vdd}

* ring tap stand-ins, 4 GHz and 2 GHz
vck   ck    0 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period})
vck2  ck2   0 pulse(0 {vdd} 100p {edge} {edge} {slow/2-edge} {slow})
xtap  0 vdd ck  clk  INVx1_ASAP7_75t_L
xtap2 0 vdd ck2 clk2 INVx1_ASAP7_75t_L

* enable held on by a logic cell
xen   0 vdd 0 en INVx1_ASAP7_75t_L

* one phase at each frequency
xgate  clk   en gclk  vddg 0 outgate
xbuf   gclk  out      vddb 0 outbuf
cphy   out   0  20f
xgate2 clk2  en gclk2 vdd  0 outgate
xbuf2  gclk2 out2     vdd  0 outbuf
cphy2  out2  0  20f

.option method=trap
.tran 0.25p 3.6n

* edges after 2.5 ns, each paired with the clk edge before it
.control
run
let mid  = v(vdd)[0]/2
let low  = 0.2*mid
let high = 1.8*mid
let start = 2.5n

* 4 GHz
meas tran clk_up   when v(clk)=$&mid  rise=1 td=$&start
meas tran out_up   when v(out)=$&mid  rise=1 td=$&clk_up
meas tran clk_down when v(clk)=$&mid  fall=1 td=$&clk_up
meas tran out_down when v(out)=$&mid  fall=1 td=$&clk_down
meas tran clk_next when v(clk)=$&mid  rise=1 td=$&clk_down
meas tran out_next when v(out)=$&mid  rise=1 td=$&out_down
meas tran gclk_up   when v(gclk)=$&mid rise=1 td=$&clk_up
meas tran gclk_down when v(gclk)=$&mid fall=1 td=$&gclk_up
meas tran gclk_next when v(gclk)=$&mid rise=1 td=$&gclk_down
meas tran t_rise trig v(out) val=$&low rise=1 td=$&clk_up targ v(out) val=$&high rise=1 td=$&clk_up
meas tran t_fall trig v(out) val=$&high fall=1 td=$&clk_down targ v(out) val=$&low fall=1 td=$&clk_down
meas tran clk_rise trig v(clk) val=$&low rise=1 td=$&clk_down targ v(clk) val=$&high rise=1 td=$&clk_down
meas tran clk_fall trig v(clk) val=$&high fall=1 td=$&clk_up targ v(clk) val=$&low fall=1 td=$&clk_up
meas tran i_gate avg i(vddg) from=$&out_up to=$&out_next
meas tran i_buf  avg i(vddb) from=$&out_up to=$&out_next
let td_rise = out_up - clk_up
let td_fall = out_down - clk_down
let clk_duty_pct  = 100*(clk_down - clk_up)/(clk_next - clk_up)
let gclk_duty_pct = 100*(gclk_down - gclk_up)/(gclk_next - gclk_up)
let duty_pct      = 100*(out_down - out_up)/(out_next - out_up)
let p_gate_uw  = -1e6*2*mid*i_gate
let p_buf_uw   = -1e6*2*mid*i_buf
let p_phase_uw = p_gate_uw + p_buf_uw
print td_rise td_fall t_rise t_fall
print clk_duty_pct gclk_duty_pct duty_pct
print p_gate_uw p_buf_uw p_phase_uw

* 2 GHz
meas tran clk2_up   when v(clk2)=$&mid rise=1 td=$&start
meas tran out2_up   when v(out2)=$&mid rise=1 td=$&clk2_up
meas tran clk2_down when v(clk2)=$&mid fall=1 td=$&clk2_up
meas tran out2_down when v(out2)=$&mid fall=1 td=$&clk2_down
meas tran out2_next when v(out2)=$&mid rise=1 td=$&out2_down
let td_rise_2g  = out2_up - clk2_up
let td_fall_2g  = out2_down - clk2_down
let duty_2g_pct = 100*(out2_down - out2_up)/(out2_next - out2_up)
print td_rise_2g td_fall_2g duty_2g_pct
.endc
.end
