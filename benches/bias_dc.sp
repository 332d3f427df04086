bias_dc  bias currents, V-to-I compliance and standby
* =============================================================================
* bias_dc.sp  bias outputs into the pump, enable on and off
* =============================================================================

* Supplies and enable
vdd   vdd   0  {vdd}
vddp  vddp  0  {vdd}
vdds  vdds  0  {vdd}
ven   en    0  {vdd}

* Bias under test, loaded by the pump and a V-to-I diode
xbias en ibias_cp ibias_amp ibias_v2i vcm vdd 0 bias
vmcp  cp_in   ibias_cp   0
vmamp amp_in  ibias_amp  0
vmv2i v2i_in  ibias_v2i  0
NV2I  v2i_in v2i_in vddp vddp pmos_lvt l=40n nfin=4
* pump idle: up and dn low, every slice on, hold and preset low
xcp 0 vddp 0 vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 0 cpp cpn cp_in amp_in vcm vddp 0 cp
xlpf cpp cpn vp vn 0 lpf

* Second bias for the V-to-I compliance sweep
xbias2 en ibias_cp2 ibias_amp2 ibias_v2i2 vcm2 vdds 0 bias
vpin  pin   0  0.4
vmpin pin   ibias_v2i2  0
NCP2  ibias_cp2  ibias_cp2  vdds vdds pmos_lvt l=40n nfin=8
NAM2  ibias_amp2 ibias_amp2 0   0   nmos_lvt l=20n nfin=4

* With the bias off, only leakage sets the pump's nodes, and at -40 C the
* operating point converges only with a shunt on every node.
.option rshunt=1e10

.control
op
let i_cp_ua = 1e6*i(vmcp)
let i_amp_ua = -1e6*i(vmamp)
let i_v2i_ua = 1e6*i(vmv2i)
let vcm_v = v(vcm)
let bias_power_uw = -1e6*i(vdd)*v(vdd)
let pump_static_uw = -1e6*i(vddp)*v(vddp)
print i_cp_ua i_amp_ua i_v2i_ua vcm_v bias_power_uw pump_static_uw
dc vpin 0.2 0.7 0.05
let isweep = 1e6*i(vmpin)
meas dc v2i_at_020 find isweep at=0.2
meas dc v2i_at_035 find isweep at=0.35
meas dc v2i_at_070 find isweep at=0.7
meas dc v2i_min min isweep
meas dc v2i_max max isweep
alter ven dc=0
op
let off_cp_ua = 1e6*i(vmcp)
let off_amp_ua = -1e6*i(vmamp)
let off_v2i_ua = 1e6*i(vmv2i)
let off_vcm_v = v(vcm)
let off_bias_uw = -1e6*i(vdd)*v(vdd)
print off_cp_ua off_amp_ua off_v2i_ua off_vcm_v off_bias_uw
.endc
.end
