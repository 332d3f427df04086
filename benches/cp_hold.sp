cp_hold  filter drift with the pump held
* =============================================================================
* cp_hold.sp  held filter charge, entry step and leakage
* =============================================================================

.param cmic={0.4955*vdd}
.param vdiff=0.1

* Stimulus
vdd     vdd     0  {vdd}
vscale  scale   0  {cap_scale}
vholdin holdin  0  pulse(0 {vdd} 3n 20p 20p 1u 2u)
xih1 0 vdd holdin holdb INVx2_ASAP7_75t_L
xih2 0 vdd holdb  hold  INVx2_ASAP7_75t_L
xiu  0 vdd 0 upb INVx2_ASAP7_75t_L
xiu2 0 vdd upb up INVx2_ASAP7_75t_L
xid  0 vdd 0 dnb INVx2_ASAP7_75t_L
xid2 0 vdd dnb dn INVx2_ASAP7_75t_L

* Pump, bias and filter
xbias vdd ibias_cp ibias_amp ibias_v2i vcm vdd 0 bias
NV2I ibias_v2i ibias_v2i vdd vdd pmos_lvt l=40n nfin=4
xcp up upb dn dnb vdd vdd vdd vdd vdd vdd vdd vdd hold 0 cpp cpn ibias_cp ibias_amp vcm vdd 0 cp
vmp  cpp  inp  0
vmn  cpn  inn  0
xlpf inp inn vp vn 0 lpf

.ic v(inp)={cmic+vdiff/2} v(xlpf.zp)={cmic+vdiff/2} v(vp)={cmic+vdiff/2}
.ic v(inn)={cmic-vdiff/2} v(xlpf.zn)={cmic-vdiff/2} v(vn)={cmic-vdiff/2}

.option method=trap
.tran 2p 200n

* Entry step and leakage into each held filter node
* Drift is taken from the leakage current, since 150 ns of drift is below
* the simulator's voltage resolution.
.control
run
let dif = (i(vmp) - i(vmn))/2
meas tran base avg dif from=1n to=2.9n
meas tran qentry integ dif from=2.9n to=20n
meas tran ileak_p avg i(vmp) from=50n to=200n
meas tran ileak_n avg i(vmn) from=50n to=200n
meas tran ipump avg i(vdd) from=50n to=200n
let entry_fc = 1e15*(qentry - base*17.1e-9)
let drift_p_uv_per_us = ileak_p/(101.9e-12*v(scale)[0])
let drift_n_uv_per_us = ileak_n/(101.9e-12*v(scale)[0])
let held_supply_uw = -1e6*ipump*v(vdd)[0]
print entry_fc ileak_p ileak_n drift_p_uv_per_us drift_n_uv_per_us held_supply_uw
.endc
.end
