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
elements scaled by res_scale and cap_scale (±20% over the corners), every
local net carries an estimated 0.15 fF wire load, and every transistor carries
its own threshold offset, drawn from a Gaussian of 15 mV sigma in the
mismatch runs.

A 250 MHz reference drives a tri-state PFD whose reset path sets its on-time
τ. A fully-differential replica-matched charge pump drives a differential
third-order passive filter, and a differential V-to-I starves a four-stage
pseudo-differential ring with a 4-bit capacitor bank. A TSPC divide-by-2 and a
TSPC modulus counter close the loop with N = 2M. A phase-window lock detector
(lockdet) on the PFD outputs tells the logic, cycle by cycle, whether the loop
is inside its phase window. The logic clewlock_ctrl runs start-up, band
search, lock, loss of reference, standby and the registers, and a latch-based
gate releases the buffered outputs only while the loop is locked.

Every figure below names the run that made it and says whether it comes from
the schematic or the model. No figure comes from an extracted layout, because
no analog block is drawn on this kit.

2. Ports
--------

2.1 The IP
~~~~~~~~~~

The table gives the ports of the analog top (spice/clewlock.spice). The
control ports are driven by clewlock_ctrl in the product.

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
     - High switches the slice sources off, isolates the filter and opens the CMFB return
   * - preset
     - input
     - High ties both pump outputs to a buffered VCM
   * - pfd_clear
     - input
     - High clears the detector and holds slip high
   * - restart
     - input
     - High holds the counter at its start state
   * - en0 to en7, bias_en
     - input
     - Pump slice enables and bias enable
   * - gate_en0 to gate_en3
     - input
     - Output gate enables, one a phase, synchronised inside each gate
   * - clk0, clk90, clk180, clk270
     - output
     - Gated PHY clock and quadrature phases, each into a 20 fF load
   * - div_out, dn_out, slip
     - output
     - Divided clock, buffered DN and the lock detector's flag, for the logic
   * - vdd, vss
     - supply
     - 0.70 V ±5%

2.2 Registers
~~~~~~~~~~~~~

The register port (reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0]) is
synchronous to ref_clk. After rst_n the registers hold enable 1, standby 0,
M = 8, all eight slices on and the band override off, so start-up runs with no
write. The table gives the map.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0
     - CTRL
     - [0] enable, [1] standby, [7:4] M. A write of M outside 4 to 8 is ignored as a whole and flagged in STATUS
   * - 1
     - BAND
     - [3:0] band code, [4] override
   * - 2
     - PUMP
     - [7:0] slices enabled
   * - 3
     - STATUS
     - [0] locked, [1] ref_lost, [2] cal_fail, [3] illegal M written, [7:4] sequencer state
   * - 4
     - COUNT
     - Last count of the band search, saturating at 255

The sequencer states read in STATUS[7:4] are OFF 0, POWER 1, SETTLE 2,
COUNT 3, RELEASE 4, CLOSE 5, TRACK 6, CAL_FAIL 7, STANDBY 8, WAKE 9 and
LOST 10.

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

Leaf cells are xschem schematics in cells/, drawn by hand and netlisted by the
Makefile into build/netlist. The parents cp, ring, counter and clewlock are
hand-written SPICE in spice/. The figures of this section come from block
testbenches on the schematic. Each names its run: ``make bench BENCH=name``
for the decks in benches/, ``make pump`` for the pump bench and
``make ring`` for the ring bench, all by hand and outside CI.

4.1 Detector
~~~~~~~~~~~~

Two kit DFFASRHQNx1 flops with D tied low are cleared through SETN by a
NAND2x1, three INVx2 and a NOR2x1p5 that also takes the clear input. The table
gives the detector's figures from pfd_phase.

======================================  ======  ======  ======
Figure                                  tt      ss      ff
======================================  ======  ======  ======
Reset on-time τ (ps)                    74.4    103.7   55.09
Net up - dn at zero lag (ps)            -0.51   -0.69   -0.38
======================================  ======  ======  ======

τ stays inside the planned 55 to 110 ps over the corners, with 0.09 ps of
margin at ff. At the crossings it is 90.7 ps (ss, 0.665 V, -40 °C) and
70.6 ps (ff, 0.665 V, 125 °C). With clear held, UP and DN stay below 51 µV.

4.2 Lock detector
~~~~~~~~~~~~~~~~~

lockdet flags a reference cycle in which UP or DN leads the other by more than
τ + W, or in which either pulse is missing. Its window delay copies the
detector's reset path as gates, so W tracks τ, and three latches carry the
verdict to slip just after the next rising reference edge. With clear high,
slip is high. In a deck of its own with ideal UP and DN pulses at tt, offsets
up to 35 ps were never flagged and offsets of 40 ps and more were, so W lies
between 35 and 40 ps (schematic). The pump bench checks the same verdicts with
the real detector (section 4.3).

4.3 Charge pump and bias
~~~~~~~~~~~~~~~~~~~~~~~~

The pump holds eight 12.5 µA slices, each with its own replica leg, two
drivers, two dummy-node buffers, two replica amplifiers, the CMFB and the hold
and preset switches. Hold switches the slice sources off through their
enables, disconnects the replica amplifiers' outputs so that their gate
capacitors keep the servo level, isolates the filter through transmission
gates and opens the CMFB return. The CMFB senses the buffered dummy nodes
through 100 kΩ resistors and returns through two 6 MΩ resistors from one
driven node. Preset ties both outputs to a copy of VCM through transmission
gates. The bias block derives the pump current from VCM over a resistor, so
Icp·R1 holds over the resistor corner.

The pump bench (clewlock/pumpbench.py) drives the transistor detector,
lockdet, pump, bias and filter from kit inverters, and runs eight reference
cycles a case: cleared, a hold release, offsets of 0, ±25 and ±60 ps, a dropped
divided edge and a recovery cycle. The table gives its figures at tt with
15 mV sigma on every device of the project's own cells (schematic, by hand).

=============================================  =====================
Figure                                         tt
=============================================  =====================
Static phase error, nominal                    -1.29 ps
Static phase error, nominal at +0.2 V          -0.26 ps
Static phase error, seeds 1 and 2              +6.10, -5.69 ps
Charge per ps of phase error, lag / lead       0.1032 / 0.1104 fC/ps
Reference spur at 4.0 GHz                      -83.1 dBc
Hold leakage                                   0.011 nA
Icp spread over seeds 1 and 2                  24.4% σ
lockdet false / missed flags                   0 / 0
Preset from 0 V, common-mode error at 1 µs     2.18 mV
Preset from 0.2 V held, differential at 1 µs   1.02 mV
=============================================  =====================

At ss the hold leakage is 0.29 nA at 125 °C and the charge per ps is 0.0827
and 0.0919 fC/ps. At ff the bench's operating point fails. The bench costs
about 95 CPU-minutes a corner, so it is not yet part of the sign-off
(section 8).

4.4 Filter
~~~~~~~~~~

Each side holds R1 1.2 kΩ, C1 100 pF, C2 1.6 pF, R3 6 kΩ and C3 0.3 pF, every
value scaled by its corner.

4.5 V-to-I and ring
~~~~~~~~~~~~~~~~~~~

The V-to-I is a degenerated pair in weak inversion with a 55 µA floor current,
mirrored into the starving devices of the ring. Each ring stage holds two
starved inverters at l = 40 nm, a cross-coupled latch and a bank of 5.2, 6.1,
14.1 and 32 fF on each output over a 12 fF fixed capacitor, every delay device
repeated four times. Every phase has its own INVx1 tap, and run low holds the
ring in the state it stops in.

The ring bench (clewlock/ringbench.py, ``make ring``) runs the ring with the
V-to-I, the real bias block and the top's tap loads at five static control
points a band. At tt without its mismatch seeds it gives three adjacent bands
over every frequency from 2.0 to 4.0 GHz, a fine range of at least 1.42,
3.29 GHz/V in band 2 near 4.0 GHz, division by two at the top band
(5.09 GHz) and 4.93° of quadrature error before mismatch, because div2 loads
ph0 alone (schematic, 36 CPU-minutes). The loop bench's tuning run gives
3.50 GHz/V in band 2 (schematic). The plot
doc/img/ring_tuning_tt.png shows every band (``make tuning``, schematic). At
ss band 0 spans only 3.18 to 3.61 GHz, so 4.0 GHz is out of reach, and at ff
the gain is about 9 GHz/V. A redesign with 2 fF of fixed capacitance reached
4.35 GHz in band 1 at ss and covered the range with three adjacent bands
there, but doubled KVCO at tt and left it near 14 GHz/V at ff. It is recorded
in the design failures and is not part of this design.

4.6 Dividers
~~~~~~~~~~~~

The divide-by-2 is a TSPC flop with its state fed back (15 devices), and the
counter is four TSPC flops with kit gates. The divide-by-2 divides correctly
from 1 to 25 GHz at tt, ss and ff (div2_toggle), far above the ring's top band.
The counter gives exactly M cycles for every M from 4 to 8 (counter_modulus,
tt).

4.7 Output gate and buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate passes the enable through three clocked latches before a NAND with
the clock, so the gated clock changes only between whole pulses. The buffer is
two stages of repeated 2-fin units into 20 fF. The table gives their figures
from outbuf_drive and outgate_gating at 4 GHz (schematic).

===================================  ============  ============  ============
Figure                               tt            ss            ff
===================================  ============  ============  ============
Shortest output pulse (% of period)  49.85         49.85         49.78
Delay clk to out, rise / fall (ps)   26.2 / 27.2   36.5 / 37.1   19.5 / 20.6
Output rise / fall 10-90% (ps)       20.4 / 19.7   31.0 / 27.7   14.1 / 14.4
Output duty cycle (%)                50.09         49.89         50.16
Power a phase (µW)                   53.3          47.9          60.1
===================================  ============  ============  ============

With 15 mV sigma on every device, 24 copies of gate and buffer at tt (seed 1)
gave a delay sigma of 0.29 ps a path, 0.59° for the spacing of two phases at
4.0 GHz (a deck of its own, schematic). These runs drive the enable from a kit
inverter. The pulse row with the co-simulated logic is later work.

5. Logic
--------

clewlock_ctrl (rtl/) is synthesisable SystemVerilog with two clock domains.
The registers, the sequencer and the standby controller run on ref_clk. The
band-search count runs on the divided clock, with its window started through a
synchroniser and its result returned by a toggle handshake. The
loss-of-reference detector, the DN hold and standby while the reference is
lost run on the falling divided edge. Lock is 16 reference cycles in a row
with no slip flag, counted only with the loop closed, and it falls after four
flagged cycles, on ref_lost (asynchronously), on standby, on preset and on a
change of M. The search starts at band 2(8 - M) + 1 and ends when the count
is nearest 64. cal_fail is set when the best band is still more than 8
counts from 64.

The logic bench (``signoff`` bench logic, clewlock/logicbench.py) runs the
RTL through Verilator in ngspice's d_cosim around the behavioural top
(section 6) at tt, in 15 cases and 254 checks. The Icarus reset test checks
253 outputs after reset. The table gives its figures (model).

=================================================  ======
Figure                                             Value
=================================================  ======
Failed checks                                      0
Cases with a reference outside every band flagged  2
Unknown outputs after reset                        0
Periods from the last reference edge to gating     6.62
Lock after 1 µs of standby                         152 ns
Lock after 200 ns without the reference            274 ns
=================================================  ======

The standby figure is a logic bench case with no hold leakage, not the
specification's relock run.

6. Model
--------

The behavioural top (model/clewlock_model.spice) has the analog top's ports.
Its ring is a Verilog-A oscillator with 16 band curves whose phase is held on
a node integrated with ddt, frozen while run is low. The divider copies the
counter gate for gate in XSPICE, the detector and lockdet are XSPICE, and the
pump is controlled sources with hold, leakage and preset into the real lpf
netlist. At tt it runs about 270 ns of model time a CPU second with the
outputs at the divided rate. The model bench (``make model``) measures the
blocks at its corner and fits the model, but its relock run slows to a crawl
near 5 µs, so relock after standby has no figure yet.

7. Loop
-------

7.1 Loop gain
~~~~~~~~~~~~~

The loop is type II and fourth order. The loop bench computes the loop gain
from the measured KVCO and the measured charge per ps of phase error at its
corner, with the filter's exact network and the detector's half-period
sampling delay (clewlock/loopgain.py).

7.2 Lock
~~~~~~~~

The loop bench (clewlock/loopbench.py) measures the ring's tuning with static
control runs, the charge per ps of phase error and τ with a short detector and
pump run, and then makes two runs in place of one settling run on the whole
deck, because of the cost in section 8. Every run starts from an operating
point, or from uic with every node preset from one, supplies included, and
the bench prints ibias_cp, gate_p, gate_n and vcm before the step and fails
when one is more than 10 mV off its operating value.

The ten-cycle run has the whole IP on transistors, preset from a held run of
the top and the pump's own operating point at the lock point, with the
reference leading the first divided edge by 20 ps. It must start within 0.05%
of 4.0 GHz and 30 ps of phase, count 16 ring cycles in each of ten divided
cycles, and correct with the right sign in more than half of them with no
wrong one. The settling run has the detector, pump, bias, filter and V-to-I on
transistors and the oscillator and divider behavioural, fitted at the corner,
and steps the reference by 100 ps. It must settle within 1 ps for 10 cycles,
at a final error inside the static phase error limit.

The table gives the loop bench's figures at tt.

=============================  =====================  ===============================
Figure                         Value                  Run
=============================  =====================  ===============================
Band and control for 4.0 GHz   2, +4.12 mV            static and held runs, schematic
KVCO at 4.0 GHz                3.50 GHz/V             tuning run, schematic
Charge per ps, lag / lead      0.1039 / 0.1082 fC/ps  pump gain run, schematic
Reset on-time τ                75.3 ps                pump gain run, schematic
fc and phase margin            8.69 MHz, 62.5°        loop-gain formula (model)
Start: frequency, phase error  -0.0362%, +25.0 ps     ten-cycle run, schematic
Ring cycles per divided cycle  16 in all ten           ten-cycle run, schematic
Cycles judged, wrong signs     8, 0                   ten-cycle run, schematic
Power locked at 4.0 GHz        1.76 mW                ten-cycle run, schematic
Settling of 100 ps to 1 ps     405 ns                 settling run, see 7.2
Phase error after settling     0.30 ps                settling run, see 7.2
Model settling to 1 ps         321 ns                 model
Model agreement                45.9%                  model against the settling run
Locked                         1                      both runs
=============================  =====================  ===============================

The settling time of the first loop (361 ns) is withdrawn, because that run
started with the bias starved. The plot doc/img/lock_transient.png shows the
settling run's phase error and control (``make loop``, schematic detector,
pump, filter and V-to-I with a behavioural oscillator and divider).

loop.agreement_pct is the largest difference, cycle by cycle from the first
stepped edge, between the model's and the transistors' phase error after the
100 ps step, each taken less its mean over the four locked cycles before the
step, as a share of the step.

8. Simulation cost
------------------

CPU times are of one thread, from the loop bench in ``signoff run`` at tt,
and the last row is the wall time of the whole ``signoff run`` on 8 jobs in
CI's clean clone. The loop bench at tt sets that time, because its runs follow
one another, so two cores need about the same.

====================================  ========
Run                                   Time
====================================  ========
Block measurements and model          11.8 min
Ten-cycle run on the whole deck       19.2 min
Settling run                          33.9 min
Loop bench at tt in all               64.9 min
Projected settling on the whole deck  238 min
signoff run, 8 jobs, wall time        71.0 min
====================================  ========

The pump bench (about 95 CPU-minutes a corner) and the ring bench (about
80 CPU-minutes at ss) are run by hand and are not part of the sign-off until
they fit CI's time on two cores.

9. Open work
------------

Every open row is in signoff/pending with its reason. The slow and fast
corners of the loop, the ring's range, the pump's mismatch over 20 seeds, the
relock run of the model, the gate bench with the co-simulated logic, the noise
budget and the logic's flow are later work. Random jitter will be an estimate
from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis.
