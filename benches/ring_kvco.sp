ring and V-to-I gain near 4 GHz
* =============================================================================
* ring_kvco.sp  KVCO from three control points in one band
* =============================================================================

.param vd=0
.param vcm={vdd/2}
.param bit0=0 bit1=1 bit2=0 bit3=0

* -----------------------------------------------------------------------------
* Supplies, control and bias
* -----------------------------------------------------------------------------
Vring   vdd_ring  0  {vdd}
Vv2i    vdd_v2i   0  {vdd}
Vload   vdd_load  0  {vdd}
Vmid    mid       0  {vdd/2}
Vrun    run       0  {vdd}
Vctlp   ctlp  0  {vcm+vd/2}
Vctln   ctln  0  {vcm-vd/2}
Rfp     ctlp  vp   {6k*res_scale}
Rfn     ctln  vn   {6k*res_scale}
Cfp     vp    0    {0.3p*cap_scale}
Cfn     vn    0    {0.3p*cap_scale}
Vbias   vdd_bias  0  {vdd}
Xbias   vdd_bias icp iamp ibias vcm_bias vdd_bias 0 bias
Ncp     icp  icp  vdd_bias vdd_bias pmos_lvt l=40n nfin=8
Namp    iamp iamp 0 0 nmos_lvt l=20n nfin=4
Vb0     b0  0  {bit0*vdd}
Vb1     b1  0  {bit1*vdd}
Vb2     b2  0  {bit2*vdd}
Vb3     b3  0  {bit3*vdd}

* -----------------------------------------------------------------------------
* Blocks and tap loads
* -----------------------------------------------------------------------------
Xv2i   vp vn run ibias starve_p starve_n vdd_v2i 0 v2i
Xring  starve_p starve_n b0 b1 b2 b3 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring
Xdiv2   ph0 run half half_b vdd_load 0 div2
Xgate0  ph0 vdd_load g0 vdd_load 0 outgate
Xgate1  ph2 vdd_load g1 vdd_load 0 outgate
Xgate2  ph4 vdd_load g2 vdd_load 0 outgate
Xgate3  ph6 vdd_load g3 vdd_load 0 outgate

.option method=trap
.ic v(xring.s0p)=0 v(xring.s0n)={vdd}

* -----------------------------------------------------------------------------
* Control steps
* -----------------------------------------------------------------------------
* Each point averages eight cycles, and the gain is the slope across 0.1 V.
.control
alterparam vd = -0.05
reset
tran 1p 3.8n
meas tran t1 when v(ph0)=v(mid) rise=3
meas tran t2 when v(ph0)=v(mid) rise=11
let freq_low = 8 / (t2 - t1)
alterparam vd = 0
reset
tran 1p 3.8n
meas tran t1 when v(ph0)=v(mid) rise=3
meas tran t2 when v(ph0)=v(mid) rise=11
meas tran iring avg i(vring) from=t1 to=t2
meas tran iv2i avg i(vv2i) from=t1 to=t2
let freq_mid = 8 / (t2 - t1)
let pring_mid = -iring * v(vdd_ring)[0]
let pv2i_mid = -iv2i * v(vdd_v2i)[0]
alterparam vd = 0.05
reset
tran 1p 3.8n
meas tran t1 when v(ph0)=v(mid) rise=3
meas tran t2 when v(ph0)=v(mid) rise=11
let freq_high = 8 / (t2 - t1)
let kvco = (freq_high - tran1.freq_low) / 0.1
echo "freq_low = $&tran1.freq_low"
echo "freq_mid = $&tran2.freq_mid"
echo "freq_high = $&freq_high"
echo "pring_mid = $&tran2.pring_mid"
echo "pv2i_mid = $&tran2.pv2i_mid"
echo "kvco = $&kvco"
.endc
.end
