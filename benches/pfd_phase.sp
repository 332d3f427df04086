pfd phase response and reset on-time
* =============================================================================
* pfd_phase.sp  pfd pulse widths against phase offset
* =============================================================================

* rshunt gives every node a DC path, which the operating point needs at ff.
.option method=trap rshunt=1e10
.param lag=0 clearlow=0

* Reference and divider drive
* div lags ref by lag, so a positive lag is a leading reference.
vhi hi 0 {vdd}
vref refraw 0 pulse(0 {vdd} 1n 25p 25p 2n 4n)
vdiv divraw 0 pulse(0 {vdd} {1n+lag} 25p 25p 2n 4n)
xref1 0 hi refraw refb INVx1_ASAP7_75t_L
xref2 0 hi refb ref INVx2_ASAP7_75t_L
xdiv1 0 hi divraw divb INVx1_ASAP7_75t_L
xdiv2 0 hi divb div INVx2_ASAP7_75t_L
vclr clrraw 0 pwl(0 {vdd} 500p {vdd} 525p {clearlow})
xclr1 0 hi clrraw clearb INVx1_ASAP7_75t_L
xclr2 0 hi clearb clear INVx2_ASAP7_75t_L

* Detector and pump driver loads
vcell vdd 0 {vdd}
xdut ref div clear up upb dn dnb vdd 0 pfd
xlup 0 hi up upload INVx2_ASAP7_75t_L
xlupb 0 hi upb upbload INVx2_ASAP7_75t_L
xldn 0 hi dn dnload INVx2_ASAP7_75t_L
xldnb 0 hi dnb dnbload INVx2_ASAP7_75t_L

* Widths on the first reference edge after clear falls
.control
let half = 0

alterparam lag=0
reset
tran 1p 1.8n 0 1p
let half = v(hi)[0]/2
meas tran upw trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran dnw trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
let upps = upw*1e12
let dnps = dnw*1e12
let net = upps - dnps
echo up_zero_ps = $&upps
echo dn_zero_ps = $&dnps
echo net_zero_ps = $&net
meas tran sur trig v(up) val=$&half rise=1 targ v(upb) val=$&half fall=1
meas tran suf trig v(up) val=$&half fall=1 targ v(upb) val=$&half rise=1
meas tran sdr trig v(dn) val=$&half rise=1 targ v(dnb) val=$&half fall=1
meas tran sdf trig v(dn) val=$&half fall=1 targ v(dnb) val=$&half rise=1
meas tran refup trig v(ref) val=$&half rise=1 targ v(up) val=$&half rise=1
let tau = (upps + dnps)/2
let surps = sur*1e12
let sufps = suf*1e12
let sdrps = sdr*1e12
let sdfps = sdf*1e12
let refupps = refup*1e12
echo tau_ps = $&tau
echo skew_up_rise_ps = $&surps
echo skew_up_fall_ps = $&sufps
echo skew_dn_rise_ps = $&sdrps
echo skew_dn_fall_ps = $&sdfps
echo ref_to_up_ps = $&refupps

alterparam lag=50p
reset
tran 1p 1.8n 0 1p
let half = v(hi)[0]/2
meas tran upw trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran dnw trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
let upps = upw*1e12
let dnps = dnw*1e12
let net = upps - dnps
echo up_p50_ps = $&upps
echo dn_p50_ps = $&dnps
echo net_p50_ps = $&net
meas tran charge integ i(vcell) from=0.9n to=1.8n
let power = -charge*v(hi)[0]*250e6*1e6
echo power_p50_uw = $&power

alterparam lag=-50p
reset
tran 1p 1.8n 0 1p
let half = v(hi)[0]/2
meas tran upw trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran dnw trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
let upps = upw*1e12
let dnps = dnw*1e12
let net = upps - dnps
echo up_n50_ps = $&upps
echo dn_n50_ps = $&dnps
echo net_n50_ps = $&net

alterparam lag=500p
reset
tran 1p 1.8n 0 1p
let half = v(hi)[0]/2
meas tran upw trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran dnw trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
let upps = upw*1e12
let dnps = dnw*1e12
let net = upps - dnps
echo up_p500_ps = $&upps
echo dn_p500_ps = $&dnps
echo net_p500_ps = $&net

alterparam lag=10p
reset
tran 1p 1.8n 0 1p
let half = v(hi)[0]/2
meas tran upw trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran dnw trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
let upps = upw*1e12
let dnps = dnw*1e12
let net = upps - dnps
echo up_p10_ps = $&upps
echo dn_p10_ps = $&dnps
echo net_p10_ps = $&net

alterparam lag=-10p
reset
tran 1p 1.8n 0 1p
let half = v(hi)[0]/2
meas tran upw trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran dnw trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
let upps = upw*1e12
let dnps = dnw*1e12
let net = upps - dnps
echo up_n10_ps = $&upps
echo dn_n10_ps = $&dnps
echo net_n10_ps = $&net

alterparam lag=3p
reset
tran 1p 1.8n 0 1p
let half = v(hi)[0]/2
meas tran upw trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran dnw trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
let upps = upw*1e12
let dnps = dnw*1e12
let net = upps - dnps
echo up_p3_ps = $&upps
echo dn_p3_ps = $&dnps
echo net_p3_ps = $&net

alterparam lag=-3p
reset
tran 1p 1.8n 0 1p
let half = v(hi)[0]/2
meas tran upw trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran dnw trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
let upps = upw*1e12
let dnps = dnw*1e12
let net = upps - dnps
echo up_n3_ps = $&upps
echo dn_n3_ps = $&dnps
echo net_n3_ps = $&net

* Clear held high through the reference edges
alterparam lag=50p
alterparam clearlow={vdd}
reset
tran 1p 1.8n 0 1p
meas tran upmax max v(up) from=0.5n to=1.8n
meas tran dnmax max v(dn) from=0.5n to=1.8n
echo clear_up_max = $&upmax
echo clear_dn_max = $&dnmax
.endc

.end
