ring and V-to-I tuning, every band at one control point
* =============================================================================
* ring_tune.sp  ring frequency and supply current over the bands
* =============================================================================

.param vd=0
.param vcm={vdd/2}
.param bit0=0 bit1=0 bit2=0 bit3=0

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The ring, the V-to-I and the load inverters have their own supplies so each
* current is read alone.
Vring   vdd_ring  0  {vdd}
Vv2i    vdd_v2i   0  {vdd}
Vload   vdd_load  0  {vdd}
Vmid    mid       0  {vdd/2}
Vrun    run       0  {vdd}

* -----------------------------------------------------------------------------
* Control and bias
* -----------------------------------------------------------------------------
* The filter is stood for by its output resistor and last capacitor.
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

* -----------------------------------------------------------------------------
* Band code
* -----------------------------------------------------------------------------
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
* Band sweep
* -----------------------------------------------------------------------------
* Slow bands get a longer run so that four whole cycles follow start-up.
.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot const
  let bit = $code % 2
  alterparam bit0 = $&bit
  let bit = floor($code / 2) % 2
  alterparam bit1 = $&bit
  let bit = floor($code / 4) % 2
  alterparam bit2 = $&bit
  let bit = floor($code / 8) % 2
  alterparam bit3 = $&bit
  let stop = 3.2n + $code * 0.2n
  reset
  tran 1p $&stop
  meas tran t1 when v(ph0)=v(mid) rise=3
  meas tran t2 when v(ph0)=v(mid) rise=7
  meas tran iring avg i(vring) from=t1 to=t2
  meas tran iv2i avg i(vv2i) from=t1 to=t2
  let freq = 4 / (t2 - t1)
  let pring = -iring * v(vdd_ring)[0]
  let pv2i = -iv2i * v(vdd_v2i)[0]
  echo "freq_b$code = $&freq"
  echo "pring_b$code = $&pring"
  echo "pv2i_b$code = $&pv2i"
  destroy all
end
.endc
.end
