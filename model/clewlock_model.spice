* =============================================================================
* clewlock_model.spice  behavioural twin of the clewlock analog top
* =============================================================================
* The deck includes the lpf netlist and loads ring_model.osdi.

.subckt clewlock_model ref_clk band0 band1 band2 band3 m0 m1 m2 run hold preset pfd_clear restart
+ en0 en1 en2 en3 en4 en5 en6 en7 bias_en v2i_en gate_en0 gate_en1 gate_en2 gate_en3
+ clk0 clk90 clk180 clk270 div_out slip dn_out vdd vss
+ params:
+ f0_0=4.600e9  kvco_0=4.025e9  k2_0=0   f0_1=4.209e9  kvco_1=3.683e9  k2_1=0
+ f0_2=3.851e9  kvco_2=3.370e9  k2_2=0   f0_3=3.524e9  kvco_3=3.083e9  k2_3=0
+ f0_4=3.224e9  kvco_4=2.821e9  k2_4=0   f0_5=2.950e9  kvco_5=2.582e9  k2_5=0
+ f0_6=2.700e9  kvco_6=2.362e9  k2_6=0   f0_7=2.470e9  kvco_7=2.161e9  k2_7=0
+ f0_8=2.260e9  kvco_8=1.978e9  k2_8=0   f0_9=2.068e9  kvco_9=1.810e9  k2_9=0
+ f0_10=1.892e9 kvco_10=1.656e9 k2_10=0  f0_11=1.731e9 kvco_11=1.515e9 k2_11=0
+ f0_12=1.584e9 kvco_12=1.386e9 k2_12=0  f0_13=1.450e9 kvco_13=1.268e9 k2_13=0
+ f0_14=1.326e9 kvco_14=1.161e9 k2_14=0  f0_15=1.214e9 kvco_15=1.062e9 k2_15=0
+ restart_tau=3n  restart_delay=30p  outdiv=1
+ icp_up=100u  icp_dn=100u  ileak=0  vcm=0.35  rpreset=1k
+ ton=70p  window=40p

* -----------------------------------------------------------------------------
* Bridges and logic models
* -----------------------------------------------------------------------------
.model cl_adc    adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model cl_dac    dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+                           t_rise=10p t_fall=10p)
* The pump's gates ramp in 2 ps, so that the step bound over each ramp
* costs few time points.
.model cl_gate   dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+                           t_rise=2p t_fall=2p)
.model cl_dff    d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
+                      data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
.model cl_latch  d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0
+                         rise_delay=1p fall_delay=1p data_load=1e-15 enable_load=1e-15
+                         set_load=1e-15 reset_load=1e-15)
.model cl_and    d_and(rise_delay=1p fall_delay=1p input_load=1e-15)
.model cl_or     d_or(rise_delay=1p fall_delay=1p input_load=1e-15)
.model cl_nand   d_nand(rise_delay=1p fall_delay=1p input_load=1e-15)
.model cl_nor    d_nor(rise_delay=1p fall_delay=1p input_load=1e-15)
.model cl_xor    d_xor(rise_delay=1p fall_delay=1p input_load=1e-15)
.model cl_xnor   d_xnor(rise_delay=1p fall_delay=1p input_load=1e-15)
.model cl_inv    d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
.model cl_one    d_pullup(load=1e-15)
.model cl_zero   d_pulldown(load=1e-15)

* The detector's reset path carries its on-time less the three 1 ps gates
* around it, so that UP and DN are ton wide in lock.
.model cl_reset  d_buffer(rise_delay={ton-3p} fall_delay=1p input_load=1e-15)
* lockdet's delay copies the reset path plus the window. A pulse shorter
* than the delay never reaches the output, as in the transistor delay line.
.model cl_window d_buffer(rise_delay={ton+window} fall_delay=1p input_load=1e-15)
.model cl_slow   d_inverter(rise_delay=5p fall_delay=5p input_load=1e-15)

Aone     one   cl_one
Azero    zero  cl_zero

* -----------------------------------------------------------------------------
* Control inputs
* -----------------------------------------------------------------------------
* Steps are bounded to 2 ps on the reference's edges. A reference ramp with
* a corner at mid-rail is taken exactly on that corner, since the threshold
* sits just under mid-rail.
Nrefedge ref_clk vss cl_edge
.model cl_edge edgeguard (vdd={vdd} step=2p)
.model cl_ref_adc adc_bridge(in_low={0.4995*vdd} in_high={0.4995*vdd} rise_delay=1p fall_delay=1p)
Aref_in  [ref_clk] [ref_d] cl_ref_adc

Ain      [m0 m1 m2 run bias_en v2i_en pfd_clear restart gate_en0 gate_en1 gate_en2 gate_en3]
+        [m0_d m1_d m2_d run_d bias_d v2i_d clear_d restart_d ge0_d ge1_d ge2_d ge3_d] cl_adc

* -----------------------------------------------------------------------------
* Oscillator
* -----------------------------------------------------------------------------
* The starving current flows only with the bias and the V-to-I both on.
* run releases the ring from its held phase. The transistor ring is not held
* through the wake (signoff/pending, dr19_dr23_ring_hold).
Astarve  [v2i_d bias_d] starve_d cl_and
Astarveo [starve_d] [starving] cl_dac

* ngspice drops the first parameter of an OSDI model card whose parenthesis
* touches the model name, so every such card keeps a space before it.
Nring    vp vn band0 band1 band2 band3 starving run ring q0 q1 q2 q3 vss cl_ring
.model cl_ring ring_model (vdd={vdd} restart={restart_tau} delay={restart_delay} outdiv={outdiv}
+ f0_0={f0_0}   kvco_0={kvco_0}   k2_0={k2_0}   f0_1={f0_1}   kvco_1={kvco_1}   k2_1={k2_1}
+ f0_2={f0_2}   kvco_2={kvco_2}   k2_2={k2_2}   f0_3={f0_3}   kvco_3={kvco_3}   k2_3={k2_3}
+ f0_4={f0_4}   kvco_4={kvco_4}   k2_4={k2_4}   f0_5={f0_5}   kvco_5={kvco_5}   k2_5={k2_5}
+ f0_6={f0_6}   kvco_6={kvco_6}   k2_6={k2_6}   f0_7={f0_7}   kvco_7={kvco_7}   k2_7={k2_7}
+ f0_8={f0_8}   kvco_8={kvco_8}   k2_8={k2_8}   f0_9={f0_9}   kvco_9={kvco_9}   k2_9={k2_9}
+ f0_10={f0_10} kvco_10={kvco_10} k2_10={k2_10} f0_11={f0_11} kvco_11={kvco_11} k2_11={k2_11}
+ f0_12={f0_12} kvco_12={kvco_12} k2_12={k2_12} f0_13={f0_13} kvco_13={kvco_13} k2_13={k2_13}
+ f0_14={f0_14} kvco_14={kvco_14} k2_14={k2_14} f0_15={f0_15} kvco_15={kvco_15} k2_15={k2_15})

* -----------------------------------------------------------------------------
* Divider, N = 2M
* -----------------------------------------------------------------------------
Aringin  [ring] [ring_d] cl_adc
Arunb    run_d run_b cl_inv
Adiv2    half_b ring_d zero run_b half half_b cl_dff

* Counter, gate for gate as in the transistor counter
Ac0      n0   half load0 clear0 c0   c0b   cl_dff
Ac1      n1   half load1 clear1 c1   c1b   cl_dff
Ac2      n2   half zero  run_b  c2   c2b   cl_dff
Acdiv    ndiv half run_b zero   div  divb  cl_dff

Aeq0     [c0 m0_d] eq0 cl_xnor
Aeq1     [c1 m1_d] eq1 cl_xnor
Aeq2     [c2 m2_d] eq2 cl_xnor
Atc      [eq0 eq1 eq2] tc cl_and
Ago      [tc restart_d] go cl_nor

An0      [go c0b] n0 cl_and
At1      [c1 c0] t1 cl_xor
An1      [go t1] n1 cl_and
Ac01     [c1 c0] c01 cl_and
At2      [c2 c01] t2 cl_xor
An2      [go t2] n2 cl_and

Aj1a     [m2_d m1_d] j1a cl_xor
Aj1b     [m1_d m0_d] j1b cl_xnor
Aj1      [j1b j1a] j1 cl_and
Aj3b     [m2_d m1_d m0_d] j3b cl_nand
Age1     [j3b c0] ge1 cl_or
Age2a    [c1 ge1] ge2a cl_and
Age2     [ge2a c2] ge2 cl_or
Agea     [c0 j1] gea cl_and
Age      [gea ge2] ge cl_or
And      [go ge] ndiv cl_and

* Held state
* While the ring is held, div is high and the count is the one from which
* the next clock raises div (floor(M/2) - 1). The ring's first edge after
* its release is that clock, so the first rising edge of div comes exactly
* N ring cycles after it.
Aheldx   [m1_d m0_d] heldx cl_xor
Aheld0   [m2_d heldx] held0 cl_nand
Aheldo   [m1_d m0_d] heldo cl_or
Aheld1   [m2_d heldo] held1 cl_and
Aload0   [run_b held0] load0 cl_and
Aclear0  [run_b ~held0] clear0 cl_and
Aload1   [run_b held1] load1 cl_and
Aclear1  [run_b ~held1] clear1 cl_and

* -----------------------------------------------------------------------------
* Detector
* -----------------------------------------------------------------------------
Aup      one ref_d zero reset up_d up_b cl_dff
Adn      one div   zero reset dn_d dn_b cl_dff
Aboth    [up_d dn_d] both cl_and
Adelay   both both_late cl_reset
Areset   [both_late clear_d] reset cl_or

* -----------------------------------------------------------------------------
* Lock detector
* -----------------------------------------------------------------------------
* Each window runs from one falling reference edge to the next, so the
* detector's pulses sit in its middle. The verdict is taken at the falling
* edge and shown on slip from the next rising edge.
Aany     [up_d dn_d] any cl_or
Aanylate any any_late cl_window
Along    [any any_late] long cl_and

Aref_b   ref_d ref_b cl_inv
Aref_bl  ref_b ref_bl cl_slow
Aflush   [ref_b ref_bl] flush cl_and

Aupseen  one up_d zero flush up_seen up_seen_b cl_dff
Adnseen  one dn_d zero flush dn_seen dn_seen_b cl_dff
Alongf   one long zero flush long_f  long_f_b  cl_dff
Averdict [up_seen dn_seen long_f_b] verdict cl_nand
Acapture verdict ref_b zero zero held_verdict held_verdict_b cl_dff
Aslip    held_verdict ref_d clear_d zero slip_d slip_b cl_dff

* -----------------------------------------------------------------------------
* Pump and filter
* -----------------------------------------------------------------------------
Apfdout  [up_d dn_d] [up dn] cl_gate
Nguard   up dn vss cl_guard
.model cl_guard stepguard (vdd={vdd} step=0.5p)

* Slices on, pump active (bias on, not held), and preset
Bslices  slices vss V = '(v(en0,vss)>{0.5*vdd}) + (v(en1,vss)>{0.5*vdd}) + (v(en2,vss)>{0.5*vdd}) + (v(en3,vss)>{0.5*vdd})
+                      + (v(en4,vss)>{0.5*vdd}) + (v(en5,vss)>{0.5*vdd}) + (v(en6,vss)>{0.5*vdd}) + (v(en7,vss)>{0.5*vdd})'
Bactive  active vss V = '(v(bias_en,vss)>{0.5*vdd}) * (v(hold,vss)<{0.5*vdd})'
Bpreset  presetting vss V = 'v(preset,vss)>{0.5*vdd}'

* UP moves charge from cpn to cpp and DN moves it back.
Bup      cpn cpp I = '{icp_up/8} * v(slices,vss) * v(active,vss) * v(up,vss) / {vdd}'
Bdn      cpp cpn I = '{icp_dn/8} * v(slices,vss) * v(active,vss) * v(dn,vss) / {vdd}'

* Common-mode return of 1.5 uA a side and about 100 uS a side, opened in hold
Bcmp     vss cpp I = '1.5u * tanh(({vcm} - 0.5*v(cpp,vss) - 0.5*v(cpn,vss)) / 15m) * v(active,vss)'
Bcmn     vss cpn I = '1.5u * tanh(({vcm} - 0.5*v(cpp,vss) - 0.5*v(cpn,vss)) / 15m) * v(active,vss)'

* Held filter leakage, positive from cpn into cpp
Bleak    cpn cpp I = '{ileak} * (1 - v(active,vss))'

* Preset ties both sides to VCM.
Bprep    cpp vss I = '(v(cpp,vss) - {vcm}) / {rpreset} * v(presetting,vss)'
Bpren    cpn vss I = '(v(cpn,vss) - {vcm}) / {rpreset} * v(presetting,vss)'

* A held filter has no DC path, so each side gets 1 GOhm to VCM for the
* operating point. With 20 mV held it drains 10 pA, which moves the held
* control by 1 uV in 10 us.
Bvcm     vcm_dc vss V = '{vcm}'
Rdcp     cpp vcm_dc 1e9
Rdcn     cpn vcm_dc 1e9

xlpf     cpp cpn vp vn vss lpf

* -----------------------------------------------------------------------------
* Gated outputs
* -----------------------------------------------------------------------------
* Each enable passes a latch that is open only while its phase is low, so a
* gate changes only between whole pulses.
Aphases  [q0 q1 q2 q3] [q0_d q1_d q2_d q3_d] cl_adc
Aq0b     q0_d q0_b cl_inv
Aq1b     q1_d q1_b cl_inv
Aq2b     q2_d q2_b cl_inv
Aq3b     q3_d q3_b cl_inv
Alatch0  ge0_d q0_b zero zero open0 open0_b cl_latch
Alatch1  ge1_d q1_b zero zero open1 open1_b cl_latch
Alatch2  ge2_d q2_b zero zero open2 open2_b cl_latch
Alatch3  ge3_d q3_b zero zero open3 open3_b cl_latch
Agate0   [q0_d open0] gated0 cl_and
Agate1   [q1_d open1] gated1 cl_and
Agate2   [q2_d open2] gated2 cl_and
Agate3   [q3_d open3] gated3 cl_and

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
Aout     [gated0 gated1 gated2 gated3 div slip_d dn_d] [clk0 clk90 clk180 clk270 div_out slip dn_out] cl_dac
.ends clewlock_model
