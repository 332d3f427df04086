.. =============================================================================
.. datasheet.rst  clewlock clock generator datasheet
.. =============================================================================

clewlock datasheet
==================

1. Description
--------------

clewlock is an integer-N charge-pump PLL that generates the 2.0 to 4.0 GHz
PHY clock and its quadrature phases for the DRAM interface of a mobile SoC. It
runs on ASAP7 LVT FinFETs at 0.70 V ±5% from -40 to 125 °C. The design is
pre-layout on the kit's predictive models. Resistors and capacitors are ideal
elements scaled by res_scale and cap_scale (±20% over the corners), every net
of a leaf cell carries an estimated 0.15 fF wire load, and the FinFET
junctions are those that BSIM-CMG computes from the fin count.

Every figure below names the run that made it and says whether it comes from
the schematic or the model. No figure comes from an extracted layout, because
no analog block is drawn on this kit. Figures marked as estimates are not
simulated in full.

2. Ports
--------

The analog top (spice/clewlock.spice) brings out the control ports where the
logic will connect. Until the logic is built, the loop bench drives them as
the logic would hold them in lock.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_clk
     - input
     - 250 MHz reference, through a two-inverter input buffer
   * - band0 to band3
     - input
     - Capacitor bank code, 0 fastest and 15 slowest
   * - m0 to m2
     - input
     - Counter modulus M - 1 (3 to 7 for M = 4 to 8)
   * - run
     - input
     - High runs the V-to-I and the ring, low holds the ring in its standby state
   * - hold
     - input
     - High holds the pump and isolates the filter
   * - pfd_clear
     - input
     - High clears the detector
   * - restart
     - input
     - High holds the counter at its start state
   * - en0 to en7, bias_en
     - input
     - Pump slice enables and bias enable
   * - gate_en0 to gate_en3
     - input
     - Output gate enables, one a phase, asynchronous
   * - clk0, clk90, clk180, clk270
     - output
     - Gated PHY clock and quadrature phases, each into a 20 fF load
   * - div_out
     - output
     - Divided clock, for the logic's counters
   * - vdd, vss
     - supply
     - 0.70 V ±5%

3. Frequency plan
-----------------

The loop divides by N = 2M. The table gives the channels.

=========  =======  =======  =======  =======  =======
Channel    2.0 GHz  2.5 GHz  3.0 GHz  3.5 GHz  4.0 GHz
=========  =======  =======  =======  =======  =======
N          8        10       12       14       16
M          4        5        6        7        8
m2..m0     011      100      101      110      111
=========  =======  =======  =======  =======  =======

4. Blocks
---------

Leaf cells are xschem schematics in cells/, netlisted by the Makefile into
build/netlist. The transistor leaves are written by tools/schematic, and
cells/lpf is drawn by hand. The parents cp, ring, counter and clewlock are
hand-written SPICE in spice/. The figures in this section come from the
block testbenches in benches/ at tt, on the schematic, each run by
``make bench BENCH=name`` unless another run is named.

4.1 Detector
~~~~~~~~~~~~

Two kit DFFASRHQNx1 flops with D tied low are cleared through SETN by a
NAND2x1, three INVx2 and a NOR2x1p5 that also takes the clear input. Each
output pair is balanced by an inverter on one branch and a pass gate on the
other, so up and upb stay within 1.5 ps of each other.

The table gives the detector's figures from pfd_phase.

==============================  =======  =======  =======
Figure                          tt       ss       ff
==============================  =======  =======  =======
Reset on-time τ (ps)            74.4     103.7    55.1
Net up - dn at 0 lag (ps)       -0.51    -0.69    -0.38
Net up - dn at +3 ps lag (ps)   2.83     2.67     2.88
Net up - dn at -3 ps lag (ps)   -4.07    -4.17    -3.92
Power at 250 MHz (µW)           3.98     3.64     4.62
==============================  =======  =======  =======

There is no dead zone down to ±3 ps. The reset on-time leaves the planned 60
to 80 ps window at ss and ff.

4.2 Charge pump and bias
~~~~~~~~~~~~~~~~~~~~~~~~

The pump holds eight 12.5 µA slices, two drivers, two dummy-node buffers, two
replica amplifiers, the CMFB and the hold switches (329 devices). The bias
block derives the pump current from VCM over a 27 kΩ·res_scale resistor, so
Icp·R1 holds over the resistor corner and follows the supply. VCM is vdd/2 from
a resistor divider.

The table gives the pump's figures at tt from cp_current, cp_lock and
cp_hold.

=====================================================  =================
Figure                                                 tt
=====================================================  =================
Icp up, outp - outn at -0.2 / -0.1 / 0 / 0.1 / 0.2 V   99.5 / 99.5 / 99.5 / 99.2 / 98.4 µA
Icp down, same points                                  98.0 / 99.0 / 99.3 / 99.3 / 99.0 µA
Up/down match, same points                             +1.37 / +0.46 / +0.17 / -0.09 / -0.70 %
Output common mode                                     0.3469 V
Net charge a cycle in lock at +0.1 V                   -0.21 fC (-2.2 ps)
Ripple on the filter output in lock                    0.16 mV p-p
Held drift of the filter nodes                         0.33 and 0.74 µV/µs
Pump power in lock                                     488 µW
=====================================================  =================

Icp is 77.5 µA at ss and 133 µA at ff (cp_current). No mismatch seeds were
run.

4.3 Filter
~~~~~~~~~~

Each side holds R1 1.2 kΩ, C1 100 pF, C2 1.6 pF, R3 6 kΩ and C3 0.3 pF, every
value scaled by its corner. The V-to-I input adds about 1.3 fF a side.

4.4 V-to-I and ring
~~~~~~~~~~~~~~~~~~~

The V-to-I is a degenerated pair in weak inversion with a 55 µA floor current,
mirrored into the starving devices of the ring. Each ring stage holds two
starved inverters at l = 40 nm, a cross-coupled latch and a bank of 5.2, 6.1,
14.1 and 32 fF on each output over a 12 fF fixed capacitor, every delay device
repeated four times. Every phase has its own INVx1 tap, and run low holds the
ring in the state it stops in.

The table gives the ring's frequency at ph0 in GHz against band and control
at tt (ring_tune, five runs).

====  ======  ======  ======  ======  ======
Band  -0.2 V  -0.1 V  0       +0.1 V  +0.2 V
====  ======  ======  ======  ======  ======
0     3.521   4.054   4.551   4.886   5.075
1     3.107   3.586   4.034   4.335   4.507
2     3.040   3.510   3.948   4.244   4.412
3     2.714   3.138   3.533   3.800   3.951
4     2.549   2.947   3.319   3.570   3.712
5     2.309   2.671   3.009   3.237   3.367
6     2.270   2.626   2.959   3.183   3.310
7     2.075   2.402   2.706   2.911   3.028
8     1.854   2.145   2.416   2.599   2.703
9     1.720   1.990   2.242   2.412   2.508
10    1.697   1.964   2.213   2.381   2.476
11    1.584   1.833   2.065   2.221   2.310
12    1.524   1.763   1.986   2.137   2.222
13    1.431   1.656   1.865   2.007   2.087
14    1.416   1.638   1.845   1.985   2.064
15    1.335   1.545   1.740   1.872   1.947
====  ======  ======  ======  ======  ======

At tt every frequency from 2.0 to 4.0 GHz is reached by two adjacent bands,
and the fine range is 1.44 to 1.46. KVCO is 3.67 GHz/V in band 2 near 4 GHz
(ring_kvco). The ring draws 0.83 mW and the V-to-I 0.15 mW at 3.95 GHz. The
plot doc/img/ring_tuning_tt.png shows every band (``make tuning``, loop bench
tuning runs, schematic).

At ss band 0 spans only 3.18 to 3.61 GHz, so 4.0 GHz is out of reach, and at
ff the gain is about 9 GHz/V (ring_kvco and ring_tune at those corners). This
is open work, described in the design failures.

4.5 Dividers
~~~~~~~~~~~~

The divide-by-2 is a TSPC flop with its state fed back (15 devices), and the
counter is four TSPC flops with kit gates. The divide-by-2 divides correctly
from 1 to 12 GHz at every corner (div2_toggle). The counter gives exactly M
cycles for every M from 4 to 8 at 2 GHz (counter_modulus, tt).

4.6 Output gate and buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate passes the enable through three clocked latches before a NAND with
the clock, so the gated clock changes only between whole pulses. The buffer is
two stages of repeated 2-fin units into 20 fF.

The table gives their figures from outbuf_drive and outgate_gating at 4 GHz.

=====================================  =======  =======  =======
Figure                                 tt       ss       ff
=====================================  =======  =======  =======
Shortest output pulse (% of period)    49.85    49.85    49.78
Delay clk to out, rise / fall (ps)     26.2 / 27.2  36.5 / 37.1  19.5 / 20.6
Output rise / fall 10-90% (ps)         20.4 / 19.7  31.0 / 27.7  14.1 / 14.4
Output duty cycle (%)                  50.09    49.89    50.16
Power a phase (µW)                     53.3     47.9     60.1
=====================================  =======  =======  =======

These runs drive the enable from a kit inverter. The specification's pulse
row needs the co-simulated logic and stays open.

5. Loop
-------

5.1 Loop gain
~~~~~~~~~~~~~

The loop is type II and fourth order. The loop bench computes the loop gain
from the measured KVCO and Icp of its corner with the filter's exact network
and the detector's half-period sampling delay (clewlock/loopgain.py). At tt it
gives fc = 8.44 MHz and a phase margin of 62.8°, which shows that the
review's fix of the filter holds on the measured circuit.

5.2 Lock at the typical corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench (clewlock/loopbench.py) measures the ring's tuning around
4.0 GHz and the pump's current at its corner, presets the band code and the
control voltages from them, and runs two runs in place of one settling run on
the whole deck, because of the cost in section 6.

The settling run has the detector, pump, bias, filter and V-to-I on
transistors and the oscillator and divider behavioural (model/vco.va, fitted
to the tuning run of the same corner). It starts from the operating point of
the bias, pump and V-to-I with the filter preset, holds the pump until 1 ns
before the first reference edge, starts in lock, steps the reference 100 ps
late at 40 ns, and runs to 500 ns. The loop is settled when the phase
error stays within 1 ps of its final value for 10 reference cycles to the end
of the run.

The ten-cycle run has the whole IP on transistors. It starts as after a
standby exit, with the filter preset, the ring in its standby state until
0.2 ns, the counter in restart until 1 ns, and the pump held and the detector
cleared until 8 ns. A first pass finds where the divided edges fall, and the
second runs ten reference cycles from there with the reference leading by
about 30 ps. It
checks that every divided cycle holds 16 ring cycles and that the control
moves in the direction that corrects each cycle's phase error.

The table gives the figures of the loop bench in ``signoff run`` at tt.

==============================================  ==========  ===================
Figure                                          Value       Run
==============================================  ==========  ===================
Band, control for 4.0 GHz                       2, +9.4 mV   tuning run, schematic
KVCO at 4.0 GHz                                 3.50 GHz/V   tuning run, schematic
Icp up / down                                   103.0 / 103.2 µA    pump run, schematic
Settling of the 100 ps step to 1 ps             361 ns settling run
Phase error after settling                      0.67 ps  settling run
Ring cycles per divided cycle                   16 (9 cycles)  ten-cycle run, schematic
Correction of the right sign                    yes (9 of 9)   ten-cycle run, schematic
Power locked at 4.0 GHz                         1.50 mW  ten-cycle run, schematic
Locked                                          yes both runs
==============================================  ==========  ===================

The plot doc/img/lock_transient.png shows the settling run's phase error and
differential control (``make loop``). After the step the control barely
moves for about 80 ns before the loop corrects, which the behavioural loop
does not show. Its cause in the pump is not analysed yet and is listed as
open. The ten-cycle run judges the sign in every cycle whose phase error
exceeds 3 ps, which were 9 cycles at tt.

The behavioural loop alone (clewlock/model.py, ``python3 -m clewlock.model
step``) settles the same step in 332 ns with 11.5% overshoot at tt, from the
planned Icp of 100 µA and KVCO of 3.5 GHz/V. It is not yet fitted from the
block runs, so the model's agreement row stays open.

6. Simulation cost
------------------

The cost of the whole deck is the loop bench's first measurement, on one
thread. The table gives the figures of the loop bench in ``signoff run`` at
tt. The 2 ns figure includes the deck's operating point and its held start.

=============================================  ===========
Run                                            CPU
=============================================  ===========
2 ns of the whole deck                         116 s
Projected settling on the whole deck (300 ns)  289 min
Settling run, 500 ns                           740 s
Ten-cycle run on the whole deck                1148 s
=============================================  ===========

Because the projected settling on the whole deck is over 30 minutes a corner,
the loop bench uses the settling run with the behavioural oscillator and
divider and the ten-cycle run on transistors in its place. The ring and the
whole deck run at a 2.5 ps step, which moved the ring frequency by 0.05% against
a 1 ps step, and the settling run at up to 5 ps.

7. Open work
------------

The slow and fast corners, the logic, the noise budget, the mismatch runs,
standby, the gate bench with the co-simulated logic and the model's
agreement are not built yet. Each open row is in signoff/pending with its
reason. Random jitter will be an estimate from simulated sensitivities and
device noise, because ngspice has no periodic noise analysis.
