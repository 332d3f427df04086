V-to-I transfer and standby bias into the ring
* =============================================================================
* v2i_dc.sp  starve bias over the control window
* =============================================================================

.param vcm={vdd/2}

* -----------------------------------------------------------------------------
* Supplies and drive
* -----------------------------------------------------------------------------
Vring   vdd_ring  0  {vdd}
Vv2i    vdd_v2i   0  {vdd}
Vload   vdd_load  0  {vdd}
Vrun    run       0  {vdd}
Vdiff   vdiff     0  0
Bctlp   ctlp  0  v = {vcm} + v(vdiff)/2
Bctln   ctln  0  v = {vcm} - v(vdiff)/2
Rfp     ctlp  vp   {6k*res_scale}
Rfn     ctln  vn   {6k*res_scale}
Cfp     vp    0    {0.3p*cap_scale}
Cfn     vn    0    {0.3p*cap_scale}
Vbias   vdd_bias  0  {vdd}
Xbias   vdd_bias icp iamp ibias vcm_bias vdd_bias 0 bias
Ncp     icp  icp  vdd_bias vdd_bias pmos_lvt l=40n nfin=8
Namp    iamp iamp 0 0 nmos_lvt l=20n nfin=4

* -----------------------------------------------------------------------------
* Block and its load
* -----------------------------------------------------------------------------
Xv2i   vp vn run ibias starve_p starve_n vdd_v2i 0 v2i
Xring  starve_p starve_n 0 0 0 0 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring
Xdiv2   ph0 run half half_b vdd_load 0 div2
Xgate0  ph0 vdd_load g0 vdd_load 0 outgate
Xgate1  ph2 vdd_load g1 vdd_load 0 outgate
Xgate2  ph4 vdd_load g2 vdd_load 0 outgate
Xgate3  ph6 vdd_load g3 vdd_load 0 outgate

.control
dc vdiff -0.2 0.2 0.05
print v(starve_n) v(starve_p) -i(vv2i)
meas dc starve_n_m200 find v(starve_n) at=-0.2
meas dc starve_n_0    find v(starve_n) at=0
meas dc starve_n_p200 find v(starve_n) at=0.2
meas dc starve_p_m200 find v(starve_p) at=-0.2
meas dc starve_p_0    find v(starve_p) at=0
meas dc starve_p_p200 find v(starve_p) at=0.2
meas dc iv2i_0        find i(vv2i) at=0

* standby
alter vrun dc = 0
op
let starve_n_standby = v(starve_n)
let starve_p_standby = v(starve_p)
let iv2i_standby = i(vv2i)
echo "starve_n_standby = $&starve_n_standby"
echo "starve_p_standby = $&starve_p_standby"
echo "iv2i_standby = $&iv2i_standby"
.endc
.end
