counter modulus and restart through div2
* =============================================================================
* counter_modulus.sp  counter output period and restart, M = 4 to 8
* =============================================================================

* rshunt gives the dynamic TSPC nodes a DC path. Without it the operating
* point fails to converge.
.option method=trap rshunt=1e10
.param b0=1 b1=1 b2=1 hold=8.9n release=10.4n

* Clock drive and divide-by-2
* A 4 GHz source through kit inverters feeds div2, whose q clocks the counter at 2 GHz.
vhi hi 0 {vdd}
vclk raw 0 pulse(0 {vdd} 0 25p 25p 100p 250p)
xdrv1 0 hi raw clkb INVx1_ASAP7_75t_L
xdrv2 0 hi clkb clk INVx2_ASAP7_75t_L
vrst rstraw 0 pwl(0 {vdd} 300p {vdd} 325p 0)
xrst 0 hi rstraw rstb INVx2_ASAP7_75t_L
vdiv2 vdiv2 0 {vdd}
xdiv2 clk rstb ckhalf ckhalfb vdiv2 0 div2
xhalfb 0 hi ckhalfb halfbload INVx1_ASAP7_75t_L

* Modulus and restart
* restart is high to 1.5 ns, and again from hold to release to cut a div pulse short.
vm0 m0raw 0 {vdd*(1-b0)}
vm1 m1raw 0 {vdd*(1-b1)}
vm2 m2raw 0 {vdd*(1-b2)}
xm0 0 hi m0raw m0 INVx1_ASAP7_75t_L
xm1 0 hi m1raw m1 INVx1_ASAP7_75t_L
xm2 0 hi m2raw m2 INVx1_ASAP7_75t_L
vres resraw 0 pwl(0 0 1.5n 0 1.525n {vdd} {hold} {vdd} {hold+25p} 0 {release} 0 {release+25p} {vdd})
xres 0 hi resraw restart INVx1_ASAP7_75t_L

* Counter and its detector flop load
vcnt vcnt 0 {vdd}
xcount ckhalf m0 m1 m2 restart div vcnt 0 counter
xload 0 hi div 0 hi hi divqn DFFASRHQNx1_ASAP7_75t_L

.control

* M = 4
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam hold=9.45n
alterparam release=10.95n
reset
tran 2p 12.85n 0 2p
let mid = v(hi)[0]/2
meas tran ck10 when v(ckhalf)=$&mid rise=10
meas tran ck20 when v(ckhalf)=$&mid rise=20
meas tran e1 when v(div)=$&mid rise=1
meas tran e2 when v(div)=$&mid rise=2
meas tran e4 when v(div)=$&mid rise=4
meas tran f2 when v(div)=$&mid fall=1 td=$&e2
meas tran first trig v(restart) val=$&mid fall=1 targ v(div) val=$&mid rise=1
meas tran again trig v(restart) val=$&mid fall=2 targ v(div) val=$&mid rise=1 td=10.95n
meas tran held max v(div) from=10.05n to=10.95n
meas tran charge integ i(vcnt) from=$&e1 to=$&e4
let tclk = (ck20 - ck10)/10
let period = (e4 - e1)/3
let cycles = period/tclk
let highns = (f2 - e2)*1e9
let duty = (f2 - e2)/period
let firstcyc = first/tclk
let againcyc = again/tclk
let power = -charge*v(hi)[0]/(e4 - e1)*1e6
echo cycles_m4 = $&cycles
echo duty_m4 = $&duty
echo high_m4_ns = $&highns
echo restart_to_edge_m4_cycles = $&firstcyc
echo restart2_to_edge_m4_cycles = $&againcyc
echo held_max_m4 = $&held
echo power_m4_uw = $&power

* M = 5
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam hold=10.95n
alterparam release=12.45n
reset
tran 2p 14.35n 0 2p
let mid = v(hi)[0]/2
meas tran ck10 when v(ckhalf)=$&mid rise=10
meas tran ck20 when v(ckhalf)=$&mid rise=20
meas tran e1 when v(div)=$&mid rise=1
meas tran e2 when v(div)=$&mid rise=2
meas tran e4 when v(div)=$&mid rise=4
meas tran f2 when v(div)=$&mid fall=1 td=$&e2
meas tran first trig v(restart) val=$&mid fall=1 targ v(div) val=$&mid rise=1
meas tran again trig v(restart) val=$&mid fall=2 targ v(div) val=$&mid rise=1 td=12.45n
meas tran held max v(div) from=11.55n to=12.45n
meas tran charge integ i(vcnt) from=$&e1 to=$&e4
let tclk = (ck20 - ck10)/10
let period = (e4 - e1)/3
let cycles = period/tclk
let highns = (f2 - e2)*1e9
let duty = (f2 - e2)/period
let firstcyc = first/tclk
let againcyc = again/tclk
let power = -charge*v(hi)[0]/(e4 - e1)*1e6
echo cycles_m5 = $&cycles
echo duty_m5 = $&duty
echo high_m5_ns = $&highns
echo restart_to_edge_m5_cycles = $&firstcyc
echo restart2_to_edge_m5_cycles = $&againcyc
echo held_max_m5 = $&held
echo power_m5_uw = $&power

* M = 6
alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam hold=12.95n
alterparam release=14.45n
reset
tran 2p 16.85n 0 2p
let mid = v(hi)[0]/2
meas tran ck10 when v(ckhalf)=$&mid rise=10
meas tran ck20 when v(ckhalf)=$&mid rise=20
meas tran e1 when v(div)=$&mid rise=1
meas tran e2 when v(div)=$&mid rise=2
meas tran e4 when v(div)=$&mid rise=4
meas tran f2 when v(div)=$&mid fall=1 td=$&e2
meas tran first trig v(restart) val=$&mid fall=1 targ v(div) val=$&mid rise=1
meas tran again trig v(restart) val=$&mid fall=2 targ v(div) val=$&mid rise=1 td=14.45n
meas tran held max v(div) from=13.55n to=14.45n
meas tran charge integ i(vcnt) from=$&e1 to=$&e4
let tclk = (ck20 - ck10)/10
let period = (e4 - e1)/3
let cycles = period/tclk
let highns = (f2 - e2)*1e9
let duty = (f2 - e2)/period
let firstcyc = first/tclk
let againcyc = again/tclk
let power = -charge*v(hi)[0]/(e4 - e1)*1e6
echo cycles_m6 = $&cycles
echo duty_m6 = $&duty
echo high_m6_ns = $&highns
echo restart_to_edge_m6_cycles = $&firstcyc
echo restart2_to_edge_m6_cycles = $&againcyc
echo held_max_m6 = $&held
echo power_m6_uw = $&power

* M = 7
alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam hold=14.45n
alterparam release=15.95n
reset
tran 2p 18.35n 0 2p
let mid = v(hi)[0]/2
meas tran ck10 when v(ckhalf)=$&mid rise=10
meas tran ck20 when v(ckhalf)=$&mid rise=20
meas tran e1 when v(div)=$&mid rise=1
meas tran e2 when v(div)=$&mid rise=2
meas tran e4 when v(div)=$&mid rise=4
meas tran f2 when v(div)=$&mid fall=1 td=$&e2
meas tran first trig v(restart) val=$&mid fall=1 targ v(div) val=$&mid rise=1
meas tran again trig v(restart) val=$&mid fall=2 targ v(div) val=$&mid rise=1 td=15.95n
meas tran held max v(div) from=15.05n to=15.95n
meas tran charge integ i(vcnt) from=$&e1 to=$&e4
let tclk = (ck20 - ck10)/10
let period = (e4 - e1)/3
let cycles = period/tclk
let highns = (f2 - e2)*1e9
let duty = (f2 - e2)/period
let firstcyc = first/tclk
let againcyc = again/tclk
let power = -charge*v(hi)[0]/(e4 - e1)*1e6
echo cycles_m7 = $&cycles
echo duty_m7 = $&duty
echo high_m7_ns = $&highns
echo restart_to_edge_m7_cycles = $&firstcyc
echo restart2_to_edge_m7_cycles = $&againcyc
echo held_max_m7 = $&held
echo power_m7_uw = $&power

* M = 8
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam hold=16.45n
alterparam release=17.95n
reset
tran 2p 20.85n 0 2p
let mid = v(hi)[0]/2
meas tran ck10 when v(ckhalf)=$&mid rise=10
meas tran ck20 when v(ckhalf)=$&mid rise=20
meas tran e1 when v(div)=$&mid rise=1
meas tran e2 when v(div)=$&mid rise=2
meas tran e4 when v(div)=$&mid rise=4
meas tran f2 when v(div)=$&mid fall=1 td=$&e2
meas tran first trig v(restart) val=$&mid fall=1 targ v(div) val=$&mid rise=1
meas tran again trig v(restart) val=$&mid fall=2 targ v(div) val=$&mid rise=1 td=17.95n
meas tran held max v(div) from=17.05n to=17.95n
meas tran charge integ i(vcnt) from=$&e1 to=$&e4
let tclk = (ck20 - ck10)/10
let period = (e4 - e1)/3
let cycles = period/tclk
let highns = (f2 - e2)*1e9
let duty = (f2 - e2)/period
let firstcyc = first/tclk
let againcyc = again/tclk
let power = -charge*v(hi)[0]/(e4 - e1)*1e6
echo cycles_m8 = $&cycles
echo duty_m8 = $&duty
echo high_m8_ns = $&highns
echo restart_to_edge_m8_cycles = $&firstcyc
echo restart2_to_edge_m8_cycles = $&againcyc
echo held_max_m8 = $&held
echo power_m8_uw = $&power
.endc

.end
