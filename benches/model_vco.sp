clewlock behavioural oscillator check
* =============================================================================
* model_vco.sp  behavioural oscillator tuning and divider check
* =============================================================================

* Control points
Vcm   cm  0   0.35
Vlow  pl  cm  -0.05
Vmid  pm  cm  0
Vhigh ph  cm  0.05
Nlow  pl  cm  ring_l div_l 0 vco_bench
Nmid  pm  cm  ring_m div_m 0 vco_bench
Nhigh ph  cm  ring_h div_h 0 vco_bench
.model vco_bench vco(f0=4e9 kvco=3.5e9 k2=0 ndiv=16 vdd={vdd} ring_on=1)

* Loads
Cl ring_l 0 1f
Cm ring_m 0 1f
Ch ring_h 0 1f

.option method=trap
.tran 1p 20n 0 20p

.meas tran ring_low  trig v(ring_l) val={vdd/2} rise=10 targ v(ring_l) val={vdd/2} rise=60
.meas tran ring_mid  trig v(ring_m) val={vdd/2} rise=10 targ v(ring_m) val={vdd/2} rise=60
.meas tran ring_high trig v(ring_h) val={vdd/2} rise=10 targ v(ring_h) val={vdd/2} rise=60
.meas tran div_mid   trig v(div_m)  val={vdd/2} rise=1  targ v(div_m)  val={vdd/2} rise=4
.meas tran div_rise  trig v(div_m)  val={0.1*vdd} rise=2 targ v(div_m) val={0.9*vdd} rise=3
.meas tran f_low_ghz  param='50/ring_low*1e-9'
.meas tran f_mid_ghz  param='50/ring_mid*1e-9'
.meas tran f_high_ghz param='50/ring_high*1e-9'
.meas tran kvco_ghz_per_v param='(f_high_ghz-f_low_ghz)/0.1'
.meas tran f_div_mhz  param='3/div_mid*1e-6'
.meas tran div_edge_ps param='div_rise*1e12'
.end
