div2 toggle range and power
* =============================================================================
* div2_toggle.sp  div2 toggle frequency sweep and power
* =============================================================================

* rshunt gives every node a DC path, which the operating point needs at ff.
.option method=trap rshunt=1e10

* Input drive and load
* Every copy has its own supply, so the power of the 4 GHz copy is read alone.
.subckt harness vin_hi rstb_in vss period=250p edge=25p
vclk raw vss pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
xdrv vss vin_hi raw clkb INVx1_ASAP7_75t_L
xbuf vss vin_hi clkb clk INVx2_ASAP7_75t_L
vcell vdd vss {vdd}
xdut clk rstb_in q qb vdd vss div2
xloadq vss vin_hi q qload BUFx4_ASAP7_75t_L
xloadqb vss vin_hi qb qbload INVx1_ASAP7_75t_L
.ends

vhi hi 0 {vdd}
vrst rstraw 0 pwl(0 {vdd} 150p {vdd} 175p 0)
xrst 0 hi rstraw rstb INVx2_ASAP7_75t_L

x1g hi rstb 0 harness period={1/1g}
x2g hi rstb 0 harness period={1/2g}
x3g hi rstb 0 harness period={1/3g}
x4g hi rstb 0 harness period={1/4g}
x5g hi rstb 0 harness period={1/5g}
x6g hi rstb 0 harness period={1/6g}
x7g hi rstb 0 harness period={1/7g}
x8g hi rstb 0 harness period={1/8g}
x9g hi rstb 0 harness period={1/9g}
x10g hi rstb 0 harness period={1/10g}
x11g hi rstb 0 harness period={1/11g}
x12g hi rstb 0 harness period={1/12g}

* Above the sweep, to find the margin over the ring's top band
* The source edges shrink to a quarter period, because 25 ps edges leave no
* flat top above 20 GHz.
x16g hi rstb 0 harness period={1/16g} edge=15.625p
x20g hi rstb 0 harness period={1/20g} edge=12.5p
x25g hi rstb 0 harness period={1/25g} edge=10p

.tran 1p 5.6n 0 1p

* Output period over one to eight output cycles, as a fraction of two input periods
.meas tran a1 when v(x1g.q)={vdd/2} rise=2
.meas tran b1 when v(x1g.q)={vdd/2} rise=3
.meas tran ratio_1g param='(b1-a1)/(2/1g)'
.meas tran a2 when v(x2g.q)={vdd/2} rise=2
.meas tran b2 when v(x2g.q)={vdd/2} rise=6
.meas tran ratio_2g param='(b2-a2)/4/(2/2g)'
.meas tran a3 when v(x3g.q)={vdd/2} rise=2
.meas tran b3 when v(x3g.q)={vdd/2} rise=8
.meas tran ratio_3g param='(b3-a3)/6/(2/3g)'
.meas tran a4 when v(x4g.q)={vdd/2} rise=2
.meas tran b4 when v(x4g.q)={vdd/2} rise=10
.meas tran ratio_4g param='(b4-a4)/8/(2/4g)'
.meas tran a5 when v(x5g.q)={vdd/2} rise=2
.meas tran b5 when v(x5g.q)={vdd/2} rise=10
.meas tran ratio_5g param='(b5-a5)/8/(2/5g)'
.meas tran a6 when v(x6g.q)={vdd/2} rise=2
.meas tran b6 when v(x6g.q)={vdd/2} rise=10
.meas tran ratio_6g param='(b6-a6)/8/(2/6g)'
.meas tran a7 when v(x7g.q)={vdd/2} rise=2
.meas tran b7 when v(x7g.q)={vdd/2} rise=10
.meas tran ratio_7g param='(b7-a7)/8/(2/7g)'
.meas tran a8 when v(x8g.q)={vdd/2} rise=2
.meas tran b8 when v(x8g.q)={vdd/2} rise=10
.meas tran ratio_8g param='(b8-a8)/8/(2/8g)'
.meas tran a9 when v(x9g.q)={vdd/2} rise=2
.meas tran b9 when v(x9g.q)={vdd/2} rise=10
.meas tran ratio_9g param='(b9-a9)/8/(2/9g)'
.meas tran a10 when v(x10g.q)={vdd/2} rise=2
.meas tran b10 when v(x10g.q)={vdd/2} rise=10
.meas tran ratio_10g param='(b10-a10)/8/(2/10g)'
.meas tran a11 when v(x11g.q)={vdd/2} rise=2
.meas tran b11 when v(x11g.q)={vdd/2} rise=10
.meas tran ratio_11g param='(b11-a11)/8/(2/11g)'
.meas tran a12 when v(x12g.q)={vdd/2} rise=2
.meas tran b12 when v(x12g.q)={vdd/2} rise=10
.meas tran ratio_12g param='(b12-a12)/8/(2/12g)'
.meas tran a16 when v(x16g.q)={vdd/2} rise=2
.meas tran b16 when v(x16g.q)={vdd/2} rise=10
.meas tran ratio_16g param='(b16-a16)/8/(2/16g)'
.meas tran a20 when v(x20g.q)={vdd/2} rise=2
.meas tran b20 when v(x20g.q)={vdd/2} rise=10
.meas tran ratio_20g param='(b20-a20)/8/(2/20g)'
.meas tran a25 when v(x25g.q)={vdd/2} rise=2
.meas tran b25 when v(x25g.q)={vdd/2} rise=10
.meas tran ratio_25g param='(b25-a25)/8/(2/25g)'

* Swing at the top of the sweep
.meas tran qmax_12g max v(x12g.q) from=2n to=4n
.meas tran qmin_12g min v(x12g.q) from=2n to=4n
.meas tran qmax_25g max v(x25g.q) from=2n to=4n
.meas tran qmin_25g min v(x25g.q) from=2n to=4n

* Power at 4 GHz input
.meas tran i4g avg i(v.x4g.vcell) from=2n to=4n
.meas tran power_4g_uw param='-i4g*vdd*1e6'

* Output high time and q to qb skew at 4 GHz input
.meas tran qhigh_4g trig v(x4g.q) val={vdd/2} rise=3 targ v(x4g.q) val={vdd/2} fall=3
.meas tran skew_4g_ps trig v(x4g.q) val={vdd/2} rise=3 targ v(x4g.qb) val={vdd/2} fall=3

.end
