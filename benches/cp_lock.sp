cp_lock  net pump charge per cycle with UP and DN both pulsing
* =============================================================================
* cp_lock.sp  locked-loop charge balance, CMFB level and power
* =============================================================================

.param width=70p
.param period=4n
.param cmic={0.4955*vdd}

* Supplies
* Each pump, the bias blocks and the logic drivers get their own supply, so
* one pump's power is measured alone.
vddl   vddl   0  {vdd}
vddb   vddb   0  {vdd}
vddone vddone 0  {vdd}
vddtwo vddtwo 0  {vdd}

* Locked detector pulses
* Pulse widths are taken at half swing, so each flat top is one edge shorter.
vupin  upin   0  pulse(0 {vdd} 2n 20p 20p {width-20p} {period})
vdnin  dnin   0  pulse(0 {vdd} 2n 20p 20p {width-20p} {period})

* Detector outputs through kit gates
xiu1 0 vddl upin upb  INVx2_ASAP7_75t_L
xiu2 0 vddl upb  up   INVx2_ASAP7_75t_L
xid1 0 vddl dnin dnb  INVx2_ASAP7_75t_L
xid2 0 vddl dnb  dn   INVx2_ASAP7_75t_L

* Pump, bias and filter at one differential level
.subckt stage up upb dn dnb cpp cpn inp inn vddp vddb vddl
xbias vddl ibias_cp ibias_amp ibias_v2i vcm vddb 0 bias
NV2I ibias_v2i ibias_v2i vddb vddb pmos_lvt l=40n nfin=4
xcp up upb dn dnb vddl vddl vddl vddl vddl vddl vddl vddl 0 0 cpp cpn ibias_cp ibias_amp vcm vddp 0 cp
xlpf inp inn vp vn 0 lpf
.ends

xone up upb dn dnb cpp1 cpn1 inp1 inn1 vddone vddb vddl stage
xtwo up upb dn dnb cpp2 cpn2 inp2 inn2 vddtwo vddb vddl stage
vmp1 cpp1 inp1 0
vmn1 cpn1 inn1 0
vmp2 cpp2 inp2 0
vmn2 cpn2 inn2 0

* Locked at +0.1 V and at +0.2 V differential
.ic v(inp1)={cmic+0.05} v(xone.xlpf.zp)={cmic+0.05} v(xone.vp)={cmic+0.05}
.ic v(inn1)={cmic-0.05} v(xone.xlpf.zn)={cmic-0.05} v(xone.vn)={cmic-0.05}
.ic v(inp2)={cmic+0.1} v(xtwo.xlpf.zp)={cmic+0.1} v(xtwo.vp)={cmic+0.1}
.ic v(inn2)={cmic-0.1} v(xtwo.xlpf.zn)={cmic-0.1} v(xtwo.vn)={cmic-0.1}

.option method=trap
.tran 1p 14n

* Charge per cycle and power
* The charge is turned into time with the pump current of cp_current.sp.
.control
run
let vsup = v(vddl)[0]
foreach level 1 2
  let dif = (i(vmp$level) - i(vmn$level))/2
  meas tran qnet integ dif from=5.9n to=13.9n
  meas tran vpos avg v(inp$level) from=5.9n to=13.9n
  meas tran vneg avg v(inn$level) from=5.9n to=13.9n
  let q_cycle_fc_$level = 1e15*qnet/2
  let static_phase_error_ps_$level = 1e12*(qnet/2)/99.4e-6
  let vdiff_$level = vpos - vneg
  let vcm_out_$level = (vpos + vneg)/2
  print q_cycle_fc_$level static_phase_error_ps_$level vdiff_$level vcm_out_$level
end
meas tran ipump avg i(vddone) from=5.9n to=13.9n
meas tran ibias avg i(vddb) from=5.9n to=13.9n
meas tran vref avg v(xone.vcm) from=5.9n to=13.9n
meas tran rip_max max v(xone.vp) from=5.9n to=13.9n
meas tran rip_min min v(xone.vp) from=5.9n to=13.9n
let pump_power_uw = -1e6*ipump*vsup
let bias_power_uw = -0.5e6*ibias*vsup
let vcm_error_mv = 1e3*(vcm_out_1 - vref)
let ripple_vp_mv = 1e3*(rip_max - rip_min)
print pump_power_uw bias_power_uw vref vcm_error_mv ripple_vp_mv
.endc
.end
