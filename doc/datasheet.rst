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
     - High releases the ring; low holds div2 in reset, and holds the ring in a fixed state only while the V-to-I is off
   * - v2i_en
     - input
     - High runs the V-to-I, so the starving current flows before the ring's release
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
     - High clears the counter to its start state on each clock; with no clock it keeps its count
   * - en0 to en7, bias_en
     - input
     - Pump slice enables and bias enable
   * - gate_en0 to gate_en3
     - input
     - Output gate enables, one a phase, synchronised inside each gate, driven from locked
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
between 35 and 40 ps (schematic). The model bench measures the window beyond
τ with the real detector at each corner: 18.9 ps at tt, 27.0 ps at ss and
13.9 ps at ff (signoff sim of the model bench, schematic), below the planned
40 ps. In the pump bench at ff lockdet flagged 24 of 42 cycles with 25 ps of
error (signoff sim of the pump bench). This is an open finding
(signoff/pending, lockdet_window_narrow).

4.3 Charge pump and bias
~~~~~~~~~~~~~~~~~~~~~~~~

The pump holds eight 12.5 µA slices, each with its own replica leg, two
drivers, two dummy-node buffers, two replica amplifiers, the CMFB and the hold
and preset switches. Hold switches the slice sources off through their
enables, disconnects the replica amplifiers' outputs so that their gate
capacitors keep the servo level, isolates the filter through transmission
gates and opens the CMFB return. Preset ties both outputs to a copy of VCM
through transmission gates. The bias block derives the pump current from VCM
over a resistor, so Icp·R1 holds over the resistor corner.

The CMFB senses the buffered dummy nodes through 100 kΩ resistors, and a
subthreshold NMOS pair of four 4-fin units a side, with a mirror load of two
2-fin units a side, compares their mean with VCM. The pair's output current
drives two stacked diodes on each side, the sink half's to ground and the
source half's to the supply. Cold, the two stacks need more than the supply
to conduct together, so one half carries the current and the amplifier's
output crosses the gap between them with its own gain. At 125 °C both
stacks conduct near the crossing (0.05 and 0.09 µA at ss), so the return
runs in class AB there. Each lower diode is
mirrored into eight units a side, 1 fin at 80 nm over 600 kΩ, which source
into or sink from the pump outputs on the pump side of the isolation. Hold
ties the mirror gates to their rails, which opens the return. Keepers of
2 MΩ on the amplifier's output and 5 MΩ on the mirror gates hold those nodes
where the gap leaves them floating at -40 °C.

The table gives the return's figures from DC sweeps of the idle pump with
its outputs held, by hand, and the common mode in lock from the ring bench
(section 4.5). Full error is 0.1 to 0.14 V.

=============================================  ==========  ==========  ==========
Figure                                         tt          ss          ff
=============================================  ==========  ==========  ==========
Zero of the return about VCM (mV)              -1.3        -2.6        -1.6
Sourced at full error (µA a side)              1.14        1.03        1.44
Sunk at full error (µA a side)                 1.79        1.50        2.36
Common mode in lock above VCM (mV)             4.5 to 5.1  5.2 to 5.7  3.0 to 3.6
=============================================  ==========  ==========  ==========

Over seeds 1 to 12 at tt the return's zero lies from -24.7 to +42.5 mV
about VCM (22.4 mV σ), and the two sides of a seed differ by at most 144 nA
at any current. The output conductance is about 0.1 µS a side at tt.

The pump bench (``signoff`` bench pump, clewlock/pumpbench.py) drives the
transistor detector, lockdet, pump, bias and filter from kit inverters. It
tunes the ring to 4.0 GHz in the band that the loop bench chooses and enables
all eight slices, as the logic does at 4.0 GHz. It runs the nominal pump, the
window edge and 20 fixed mismatch seeds (1 to 20) with 15 mV sigma of
delvtrand on every device of the leaf cells. The devices of the pump parent
itself carry none yet (signoff/pending, cr5_parent_mismatch). The filter
starts at VCM, where the return of each seed delivers the current that its
offset sets, up to its full current, so each seed's error holds the side
mismatch of that current. The table gives its figures from ``signoff sim`` of
this version at each corner (schematic), run beside other benches.

=================================================  ========  ========  ========
Figure                                             tt        ss        ff
=================================================  ========  ========  ========
Band, KVCO at 4.0 GHz (GHz/V)                      3, 5.66   1, 3.71   7, 6.11
Slices on                                          8         8         8
Static phase error, worst over seeds (ps)          17.57     18.23     19.22
Static phase error, nominal (ps)                   -1.18     -1.49     -0.30
Static phase error, σ over seeds (ps)              7.54      8.19      7.43
Charge per ps, lag (fC/ps)                         0.1035    0.0864    0.1361
Charge per ps, lead (fC/ps)                        0.1098    0.0920    0.1384
Icp mean (µA)                                      97.5      81.3      126.7
Icp spread over seeds (% σ)                        40.9      34.0      46.1
Reference spur at 4.0 GHz, worst over seeds (dBc)  -67.3     -73.7     -61.6
lockdet cycles wrong, 25 ps / 60 ps / missing      0/0/0     0/0/0     24/0/0
CPU time (s)                                       729       686       1233
=================================================  ========  ========  ========

With mismatch on the leaf cells alone the static phase error and the
reference spur meet their limits at every corner. With mismatch on every
device, as specified, the static phase error is 31.71 and 32.79 ps at tt and
ff, which misses its limit (signoff/pending,
static_phase_error_every_device). Those two figures are the worst
of seeds 1 to 20 from ``signoff sim`` of the pump bench with delvtrand on
every device of cp.spice as well, on an earlier version with eight slices
(schematic; ss not run; design failures, section 2.11). The Icp spread misses
its 5% budget (signoff/pending, pump_icp_spread), because the bias block's
single-device mirrors set most of it. The error at four slices (2.0 GHz) is
not run yet (signoff/pending, rr5_channels).

The pumpedge bench (``signoff`` bench pumpedge, ``clewlock.pumpbench
--edges``) runs the nominal pump with all eight slices at zero control and at
both window edges, with no ring and no seeds. It holds the project's row
static_phase_error_window (at most 25 ps), on which the CMFB fault is
planted, because a fault reruns its bench at every corner. The table gives
its figures from ``signoff sim`` of this version at each corner (schematic).

=============================================  ========  ========  ========
Figure                                         tt        ss        ff
=============================================  ========  ========  ========
Static phase error at zero control (ps)        -1.18     -1.49     -0.62
Static phase error at +0.2 V (ps)              0.00      0.71      0.23
Static phase error at -0.2 V (ps)              -2.37     -3.65     -1.46
CPU time (s)                                   92        75        103
=============================================  ========  ========  ========

With the CMFB sense moved onto the filter nodes (the fault patch) the same
bench gave 38.73 ps at tt (the pumpedge bench by hand on a patched copy of
the version before this one's V-to-I and bank).

4.4 Filter
~~~~~~~~~~

Each side holds R1 1.2 kΩ, C1 100 pF, C2 1.6 pF, R3 6 kΩ and C3 0.3 pF, every
value scaled by its corner.

4.5 V-to-I and ring
~~~~~~~~~~~~~~~~~~~

The V-to-I is a degenerated pair with 7.5 kΩ a side and a signal copy of
2.75 times its pair current, over a floor of 2.5 times its bias, mirrored
into the starving devices of the ring. Each ring stage holds two starved
inverters, a cross-coupled latch, a fixed 2 fF and a bank of 5.2, 9, 18
and 45 fF on each output. Every phase has its own tap of two repeated
inverters, and every tap carries the same load: the real div2 and output
gates on the used taps and dummy copies on the others. Run low holds the ring
only while the V-to-I is off. With the V-to-I running, as through the wake,
the ring runs (signoff/pending, dr19_dr23_ring_hold).

The ring bench (``signoff`` bench ring, clewlock/ringbench.py) runs the ring
with the V-to-I, the real bias block and the top's tap loads, from uic at the
held standby point. It steps every band to both window edges in two runs,
finds the gain at 4.0 GHz, and tunes each of 20 mismatch seeds to 4.0 GHz
with its own band and control before it takes the quadrature at clk0 to
clk270 through outgate, outbuf and 20 fF. The table gives its figures from
``signoff sim signoff/clewlock.toml ring`` of this version at tt, ss and ff
(schematic), run beside other benches, and slow-cold (ss, 0.665 V, -40 °C)
from the ringrange bench's band ranges (``signoff sim``).

===================================  ==========  ==========  ==========  ==========
Figure                               tt          ss          ff          slow-cold
===================================  ==========  ==========  ==========  ==========
Fewest adjacent bands, 2 to 4 GHz    5           2           8           3
Band 0 top (GHz)                     7.13        5.39        8.82        6.32
Band 15 bottom (GHz)                 0.86        0.71        1.07        0.36
Fine range, smallest                 1.93        1.46        2.49        3.07
Band and control for 4.0 GHz         3, -11 mV   1, -22 mV   6, -20 mV   not run
KVCO at 4.0 GHz (GHz/V)              5.60        3.50        7.72        not run
Quadrature error before mismatch     0.56°       0.69°       0.53°       not run
Seeds latched after release          18          none        18, 20      not run
Seeds with no band for 4.0 GHz       20          18          none        not run
Spacing σ, running seeds             2.47°       2.01°       3.37°       not run
Worst spacing, running seeds         7.66°       5.66°       13.51°      not run
Bias restart to 63% (ns)             4.92        6.94        2.98        9.64
CPU time (s)                         1581        1708        3596        558
===================================  ==========  ==========  ==========  ==========

Bands 0 and 1 reach 4.0 GHz at ss, and bands 14 and 15 reach 2.0 GHz at ff,
inside the ±0.2 V window. Seed 18 stays latched after standby release at tt
and ff, and seed 20 at ff: the ring does not oscillate in the band for
4.0 GHz (band 3 at -11 mV at tt, band 6 at -20 mV at ff). Seed 20 at tt
and seed 18 at ss end the bench's band search with no band for 4.0 GHz, at
2.45 GHz in band 3 and 2.05 GHz in band 1 at +0.2 V. In an earlier run of the latch at tt (a rerun
of seed 18 with the stage nodes recorded, by hand, on the bank before this
version's) its stage 1 stopped half-way, at 0.08 and 0.56 V, with its starve
gates at 0.33 V against 0.46 V without mismatch: the bias block's
single-device mirrors gave its V-to-I too little current, and the rail-fed
latch beat the starved drive. The bench counts such seeds and reports the
band ranges and the other seeds, so it gives no quadrature error over the
seeds. Over the running seeds the worst spacing is 13.51° at ff, far above
the 6° limit. The design changes tried against it are in the design
failures, section 3, and the row is open in signoff/pending.

The ring bench also takes the band edges where the loop holds its control
in lock. For each control point of +0.2, 0 and -0.2 V it finds the common
mode at which the nominal pump, with all eight slices and its outputs held,
leaves no net charge a cycle, each charge from a run of its own held at one
common mode from its operating point. It then steps every band to both
window edges again with vp and vn about those common modes, and holds the
project's row band_coverage_lock_cm (at least 2 bands). The table gives the
figures of the same ``signoff sim`` runs of the ring bench (schematic).

=============================================  ==========  ==========  ==========
Figure                                         tt          ss          ff
=============================================  ==========  ==========  ==========
Common mode in lock above VCM (mV)             4.5 to 5.1  5.2 to 5.7  3.0 to 3.6
Fewest adjacent bands at that common mode      5           2           8
Bands that hold 2.0 GHz                        8           4           9
Bands that hold 2.5 GHz                        6           3           12
Bands that hold 3.0 GHz                        6           2           12
Bands that hold 3.5 GHz                        6           2           10
Bands that hold 4.0 GHz                        5           2           8
CPU time of this step (s)                      335         373         511
=============================================  ==========  ==========  ==========

The ring bench also takes the band edges about VCM alone at every crossing
of 0.665 and 0.735 V with -40 and 125 °C, with each corner's transistors and
passives (``signoff`` bench ringrange, ``clewlock.ringbench --bands``), and
holds the project's rows band_coverage_crossings and channel_2ghz_crossings,
at least 2 bands each. The table gives the figures of ``signoff sim
signoff/clewlock.toml ringrange`` of this version at every corner and
crossing (schematic), run eight at once with other benches beside them. Hot,
the V-to-I's current from one end of the window to the other grows less
than cold (design failures, section 2.16), so the fine range is 1.42 to 1.48 hot against 2.49 to 3.09 cold,
and the bank's slowest bands are placed so that the fast, hot crossings
still reach 2.0 GHz (band 14 from 1.79 GHz at ff, 0.735 V, 125 °C) and the
slow, hot ones 4.0 GHz (band 1 up to 4.46 GHz at ss, 0.665 V, 125 °C). The
fine range is the smallest over the sixteen bands.

=======  ==========  ==========  ==============  ================  ====================  ====================  ================  ==========  =======
Process  Supply (V)  Temp. (°C)  Adjacent bands  Bands at 2.0 GHz  Band 15 bottom (GHz)  Band 14 bottom (GHz)  Band 1 top (GHz)  Fine range  CPU (s)
=======  ==========  ==========  ==============  ================  ====================  ====================  ================  ==========  =======
tt       0.665       -40         5               11                0.518                 0.547                 6.183             3.09        432
tt       0.665       125         3               3                 1.016                 1.075                 5.349             1.47        181
tt       0.735       -40         6               12                0.727                 0.765                 6.810             2.53        429
tt       0.735       125         2               5                 1.186                 1.253                 5.905             1.43        189
ss       0.665       -40         3               7                 0.364                 0.386                 5.206             3.07        558
ss       0.665       125         2               4                 0.712                 0.753                 4.458             1.46        226
ss       0.735       -40         4               7                 0.504                 0.534                 5.872             2.58        495
ss       0.735       125         2               3                 0.838                 0.888                 5.036             1.42        233
ff       0.665       -40         8               13                0.768                 0.807                 7.179             3.06        872
ff       0.665       125         3               7                 1.475                 1.550                 6.218             1.48        277
ff       0.735       -40         8               10                1.074                 1.123                 7.883             2.49        262
ff       0.735       125         3               4                 1.707                 1.790                 6.842             1.43        269
=======  ==========  ==========  ==============  ================  ====================  ====================  ================  ==========  =======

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
flagged cycles, on ref_lost and on the DN hold (both asynchronously), on
standby, on preset and on a change of M. Every pump hold also clears the PFD,
so the first pulse after a hold comes from a fresh pair of edges. locked
drives the output gates, and the standby pin and the CTRL standby bit clear it
at once, without waiting for their synchroniser. The search starts at band
2(8 - M) + 1 and ends when the count is nearest 64. An end band (0 or 15) is
refused from its count alone only when the count is below 47 or above 98,
beyond the widest fine range of any corner, and nearer than that the loop is
closed on it.

One failed-lock rule covers every closing of the loop. If locked does not
rise within 256 reference cycles, or the control reaches a window edge before
lock, the other band of the search's last crossing is tried once, then the
search runs once more from preset, and a third failure sets cal_fail and
keeps the output gated. The count clears when locked rises. A locked loop
whose control reaches a window edge, or whose lock is lost for 256 cycles,
searches again from preset, and that is not counted.

In standby the ring is held in its fixed state, the counter is in restart and
the bias and the V-to-I are off. On exit the bias and the V-to-I restart at
once (v2i_en follows bias_en). After the wake time of 8 reference cycles,
run rises and restart falls on the same rising reference edge. The ring runs
through the wake, so its phase at the release, and the counter's first
divided edge, are not fixed (signoff/pending, dr19_dr23_ring_hold). The
pump hold is released on that edge and the PFD clear half a cycle later, so
the first divided edge pairs with the next reference edge. A ring that gives no divided edge within two reference
cycles of its release leads to a full start-up, which is not counted as a
failed lock.

The logic bench (``signoff`` bench logic, clewlock/logicbench.py) runs the
RTL through Verilator in ngspice's d_cosim around the behavioural top
(section 6) at tt, in 24 cases and 413 checks. Its output vector is 32 bits,
and reg_rdata is checked whole. The bench drives window_edge from the C1
nodes at ±0.2 V, because the pump current through R1 lifts the filter's
output past the edge in every acquisition. Its cases include three reference
edges missing while locked (no output pulse more than 60 ps off its locked
offset, relock without a band search), standby raised 1.5 ns before the edge
that declares lock (locked never rises), a gap between bands 1 and 0 (the
other band tried once, then cal_fail), references just inside and just
outside band 0's reach, drift past each window edge while locked, the wake
(run and restart released on the same rising reference edge, the first
divided edge one period later) and a ring that stays stopped after standby
(a full start-up whose search ends in cal_fail). The cases of missing edges,
of standby without the reference and of the stopped ring run at the end of
the sequence run, which saves each its own start-up. The Icarus reset test
checks every output for unknown bits at 253 instants around two resets. The
table gives its figures from ``signoff sim`` of this version (model), which
took 306 CPU-seconds on a machine shared with other runs. The previous
version took 378 there, run by hand.

=================================================  ======
Figure                                             Value
=================================================  ======
Failed checks                                      0
Cases with a reference outside every band flagged  2
Unknown outputs after reset                        0
Periods from the last reference edge to gating     1.52
Lock after 1 µs of standby                         124 ns
Lock after 200 ns without the reference            274 ns
=================================================  ======

The standby figure is a logic bench case with no hold leakage, not the
specification's relock run.

6. Model
--------

The behavioural top (model/clewlock_model.spice) has the analog top's ports.
Its ring is a Verilog-A oscillator with 16 band curves whose phase is held on
a node integrated with ddt. While run is low the ring stands at a fixed phase,
whatever phase it stopped at, and it gives its first edge a restart delay
after run rises (30 ps, planned). The divider copies the counter gate for gate
in XSPICE, and while the ring is held the counter sits with div high in the
state before its rising edge, so its first rising edge after the release comes
N ring cycles after the ring's first edge. On transistors the ring is not
held through the wake and the counter keeps its count, so this part of the
model does not follow the circuit. The detector and lockdet are
XSPICE, and the pump is controlled sources with hold, leakage and preset into
the real lpf netlist. At tt it runs about 270 ns of model time a CPU second
with the outputs at the divided rate.

The model bench (``signoff`` bench model, clewlock/modelbench.py) measures the
blocks at its corner through the sign-off's netlists: the ring's tuning in the
chosen band, the static Icp and its mismatch, the charge per ps of phase error
(lag and lead) with all eight slices on, τ and lockdet's window, the hold
leakage and the bias restart. The model's pump carries the charge per ps, lag
for up and lead for down, in place of the static currents. From the measured
KVCO and charge per ps, with the filter's values read from the lpf netlist at
the corner and the detector's half-period delay, it prints the loop's
crossover and phase margin, which the project's row phase_margin holds to at
least 50°. The bench fits the model and runs it with clewlock_ctrl in d_cosim,
once at M = 8 and once at M = 5. Each run locks, enters standby for 10 µs and
then leaves it at eight phases of the reference, (k + 1/2)/8 of a period after
a rising edge, with 600 ns of relock and 300 ns of standby again between
exits. Only the first exit follows the whole 10 µs, and the held state at the
others differs from it by the filter's leakage droop alone, under 0.01 mV over
10 µs at every corner. Each relock is timed from standby exit to lock: the
locked flag high with the phase error inside lockdet's window for the 16
cycles before it. A flag that rises with the error outside the window is
counted as a false flag, and where no lock comes within 600 ns of an exit the
bench takes that bound. The figure is the worst of the sixteen exits, printed
with its M and phase. The relock runs use gear integration, because with trap
the step fell to 2e-21 s near 5 µs. The table gives its figures from ``signoff
sim`` of this version at each corner (schematic blocks, model relock runs).

=======================================  ======  ======  ======
Figure                                   tt      ss      ff
=======================================  ======  ======  ======
Band for 4.0 GHz                         3       1       7
KVCO fitted (GHz/V)                      5.56    3.48    6.00
Static Icp, up (µA)                      104.2   82.5    137.4
Charge per ps, lag (fC/ps)               0.1049  0.0849  0.1381
Charge per ps, lead (fC/ps)              0.1093  0.0908  0.1417
Reset on-time τ (ps)                     78.4    106.9   59.8
lockdet window beyond τ (ps)             18.9    27.0    13.9
Bias restart to 63% (ns)                 4.32    5.57    2.79
Crossover (MHz)                          13.56   8.41    15.58
Phase margin (degrees)                   55.25   60.32   56.85
False lock flags                         0       0       0
Relock, worst of 16 exits (ns)           143.7   147.7   143.7
Worst exit's M                           5       8       5
Worst exit's phase (degrees)             22.5    22.5    22.5
CPU time (s)                             304     317     417
=======================================  ======  ======  ======

Relock after standby meets its 400 ns limit at every corner, at every exit
phase and at both M. These figures are for a ring held through the wake,
which the transistor ring is not (signoff/pending, dr19_dr23_ring_hold).
The ring is released on the same reference edge for every exit phase of one
period, so a later exit only shortens the wait for that edge, and the relock
falls by 0.5 ns from each phase to the next. The first
divided edge comes about 50 ps after its reference edge at div_out (51 ps at
tt and 48 ps at ff), the ring's restart delay and the bridges, against 0.4 to
1.2 ns early before the wake in phase with the reference. The model runs all
eight slices, as the PUMP register holds them after reset, as the pump
bench does. With R1 a decade low (the R1 fault patch) the
phase margin falls to 10.96°, 11.24° and 7.99° at tt, ss and ff, the logic's
failed-lock rule ends in cal_fail, and the loop never locks, so the bench
prints its window as the relock and the fault fails relock_after_standby (600
ns at tt, ``signoff sim`` on a patched copy of the version before this one's
V-to-I and bank; ss and ff not rerun). With C1 a decade low the relock gave
175.7, 183.7 and 199.7 ns at tt, ss and ff (``signoff sim`` on a patched copy
of that version), inside the limit, because the relock's decay does not depend on C1, so that fault is a
listed miss in signoff/pending.

7. Loop
-------

7.1 Loop gain
~~~~~~~~~~~~~

The loop is type II and fourth order. The loop bench computes the loop gain
from the measured KVCO and the measured charge per ps of phase error at its
corner, with the filter's exact network and the detector's half-period
sampling delay (clewlock/loopgain.py). The filter's values are read from the
lpf netlist at the corner's res_scale and cap_scale, and both sides must
agree.

7.2 Lock
~~~~~~~~

The loop bench (clewlock/loopbench.py) measures the ring's tuning with static
control runs, the charge per ps of phase error and τ with a short detector and
pump run, and then makes two runs in place of one settling run on the whole
deck, because of the cost in section 8. The two runs are independent and run
side by side, each with its own CPU time. Every run starts from an operating
point, or from uic with every node preset from one, supplies included, and
the bench prints ibias_cp, gate_p, gate_n and vcm before the step and fails
when one is more than 10 mV off its operating value.

The ten-cycle run has the whole IP on transistors, preset from a held run of
the top and the pump's own operating point at the lock point, with the
reference leading the first divided edge by 20 ps. It must start within 0.05%
of 4.0 GHz, taken over whole pairs of ring periods because the divider on
ph0 makes alternate periods differ, and 30 ps of phase, count 16 ring
cycles in each of ten divided
cycles, and correct with the right sign in more than half of them with no
wrong one. A cycle is judged when its error exceeds 3 ps, and its correction
is the move that its pulse leaves on the control once the filter has
settled: the change of the filter's charge, C1 v(z) + C2 v(cp) + C3 v(vp) a
side, differential, over C1 + C2 + C3, from 0.2 ns before the reference edge
to 1.0 ns after it. Only the pump changes that charge, so the filter's own
relaxation from earlier pulses does not enter it. The settling run has the detector, pump, bias, filter and V-to-I on
transistors and the oscillator and divider behavioural, fitted at the corner,
and steps the reference by 100 ps. It must settle within 1 ps for 10 cycles,
at a final error inside the static phase error limit.

The loop bench picks the number of slices from the measured KVCO, round(8 ×
3.5 / KVCO) between 1 and 8, so that the loop gain stays near its design
value. This is a count of the bench's own, not the logic's, which enables all
eight at 4.0 GHz (signoff/pending, rr2_loop_bench_slices). The table gives
the loop bench's figures at tt from the bench run by hand on this version
(``python3 -m clewlock.loopbench --corner tt``), beside other benches.

=============================  =====================  ===============================
Figure                         Value                  Run
=============================  =====================  ===============================
Band for 4.0 GHz               3                      static runs, schematic
KVCO at 4.0 GHz                5.78 GHz/V             tuning run, schematic
Slices on                      5                      from KVCO
fc and phase margin            9.07 MHz, 62.1°        loop-gain formula (model)
Start: frequency, phase error  -0.016%, +22.9 ps      ten-cycle run, schematic
Ring cycles per divided cycle  16 in all ten           ten-cycle run, schematic
Cycles judged, wrong signs     7, 0                   ten-cycle run, schematic
Power locked at 4.0 GHz        1.69 mW                ten-cycle run, schematic
Settling of 100 ps to 1 ps     277.1 ns               settling run, see 7.2
Phase error after settling     +0.02 ps               settling run, see 7.2
Model settling to 1 ps         317.1 ns               model
Model agreement                4.60%                  model against the settling run
Locked                         1                      both runs
=============================  =====================  ===============================

The slow corner comes from ``signoff sim`` of this version and the fast one
from the bench run by hand on it, beside other benches. At ff
the tuning run starts from the
ring bench's standby point, the held deck's operating point is found from a
guess with the typical models, and the logic's run, clear and restart edges
are smooth sources, because a source breakpoint near 3 ns stopped the held
run (design failures, section 2.4). The detector and pump gain run and the
settling run's operating point are run again with a 1 Gohm node shunt when
their operating point fails, as they did at ff with eight slices (design
failures, sections 2.11 and 2.12).

=============================  ======================  ======================
Figure                         ss                      ff
=============================  ======================  ======================
Band, KVCO at 4.0 GHz          1, 3.73 GHz/V           7, 6.12 GHz/V
Slices on, fc, phase margin    8, 8.98 MHz, 59.2°      5, 10.19 MHz, 61.7°
Start: frequency, phase error  +0.030%, +23.9 ps       -0.029%, +23.7 ps
Cycles judged, wrong signs     8, 0                    7, 0
Power locked at 4.0 GHz        1.34 mW                 2.42 mW
Settling of 100 ps to 1 ps     293.1 ns                221.1 ns
Phase error after settling     -0.41 ps                +0.26 ps
Model agreement                8.49%                   2.14%
Locked                         1                       1
CPU time                       31.0 minutes            61.6 minutes
=============================  ======================  ======================

The plot doc/img/lock_transient.png is from the settling run at tt of a
run by hand of an earlier version, whose bias nodes the bench checked
before the step; it is not remade for this version's V-to-I and bank.

loop.agreement_pct is the largest difference, cycle by cycle from the first
stepped edge, between the model's and the transistors' phase error after the
100 ps step, each taken less its mean over the four locked cycles before the
step, as a share of the step.

8. Simulation cost
------------------

CPU times are of one thread, taken from each ngspice process as it ends. The
table gives each bench's CPU at each corner, in CPU-seconds, from the runs of
this version named in sections 4 to 7: ``signoff sim`` of the ring,
ringrange, pump, pumpedge and model benches at every corner and of the loop
bench at ss, and the loop bench by hand at tt and ff, with up to ten runs at
once on this machine's 8 cores. The logic figure is from the clean-clone
``signoff run`` of the version before this one's V-to-I and bank, whose
logic bench is unchanged. The loop bench's ten-cycle and settling runs go
side by side, and the ring, ringrange and pump benches run two ngspice runs
at a time. The ringrange figure is the sum of its four crossings at the
corner.

=========================  ======  ======  ======
Bench                      tt      ss      ff
=========================  ======  ======  ======
loop                       1712    1861    3694
loop, blocks               326     481     659
loop, ten-cycle run        894     873     2167
loop, settling run         481     498     860
ring                       1581    1708    3596
ringrange, four crossings  1231    1512    1680
pump                       729     686     1233
pumpedge                   92      75      103
model                      304     317     417
logic (no corners)         380
=========================  ======  ======  ======

Each fault reruns its bench at every corner. In the clean-clone ``signoff
run`` of the version before this one's V-to-I and bank the R1 and C1 faults
took 1040 and 1110 CPU-seconds of the model bench over the three corners,
the CMFB fault 257 of the pumpedge bench and the loss-of-reference fault
311 of the logic bench; they were not run on this version before its
clean-clone run. With those, benches and faults add up to about 427
CPU-minutes, so a machine with two cores would need over three and a half
hours, past CI's 120 minutes; this is open in signoff/pending
(ci_two_core_time), as is the loop bench at ff against its 35 CPU-minutes
(loop_bench_cpu). On this machine's 8 cores the clean-clone CI run of the
version before this one, whose circuits and benches this one keeps, took
80.8 minutes of wall time. In earlier
clean-clone runs a bench's CPU moved by up to about 20% from one run to the
next on this machine.

9. Open work
------------

Every open row is in signoff/pending with its reason. The gate bench with the
co-simulated logic, the noise budget and the logic's flow are later work. Random jitter will be an estimate from simulated sensitivities and
device noise, because ngspice has no periodic noise analysis.
