.. =============================================================================
.. failures.rst  design failures met, with cause and fix
.. =============================================================================

Design failures
===============

Each failure met while the first loop was built is listed with its cause and
its fix. Limits that stay unmet are listed with their attempts in section 3.

1. Blocks
---------

1.1 Pump and bias
~~~~~~~~~~~~~~~~~

- The first current measurement showed the PMOS sources at 58 to 80 µA. With
  6 to 10 ns pulses the output moved by Icp·R1 and left the window. The bench
  now uses 500 ps pulses and takes the differential charge.
- Icp came out at 96 µA, because the PMOS reference diode sat at Vsd = Vsg
  while the slice sources sit near 0.13 V. The reference became a copy of the
  source and its saturated switch, and its resistor was trimmed from 28 kΩ to
  27 kΩ.
- The low level of the PMOS switch drive walked about 3.6 mV per locked cycle,
  because the drivers return gate charge into a 5 µA ladder. The ladder now
  carries 20 µA with 2 pF of decoupling.
- The five-transistor amplifiers had systematic offsets (CMFB 10 mV, buffer
  5 mV) from unequal drain voltages on their mirrors. The buffer got equal
  current density and the CMFB now drives the PMOS sources. The common-mode
  error is 0.4 mV. The replica amplifier keeps about 6.7 mV of offset.
- A bench showed up to 25% mismatch that was not there. Its common-mode preset
  was off the CMFB's equilibrium, so the CMFB current settled during the
  measurement. The preset is now at the equilibrium.
- An NMOS enable pass device could not pass vdd in hold, so the sources would
  have stayed partly on. It is now a PMOS pass device driven by the inverted
  enable.
- cp_slice lost its last ports, because xschem folds a long top .subckt line
  onto a commented continuation that the wire-load step did not read. The
  port names were shortened and the wire-load step now joins the continuation.
- The bias operating point at ff with en low did not converge. The bench sets
  a 10 GΩ shunt on every node (rshunt).

1.2 Ring and V-to-I
~~~~~~~~~~~~~~~~~~~

- PMOS instances named P… failed with "Unable to find definition of model",
  because OSDI devices must start with N. Every device is named N….
- The first ring ran self-loaded near 9 GHz at 0.1 mW, and a 20 fF load took
  it below 2.5 GHz. The devices were doubled and repeated four times, and a
  12 fF fixed capacitor was put on each output.
- The first V-to-I had a fine range of 1.10, because its 140 µA floor swamped
  the pair current. A 6-fin master, a 55 µA floor and a 1.75× copy raised it to
  1.45.
- With 2 kΩ degeneration the pair steered fully inside ±0.2 V, and with 30 µA
  tails the tail devices fell into triode. The input pair now runs in weak
  inversion on 32 fins with 16-fin tails at 20 µA and 4 kΩ a side between the
  sources.
- The ring saturated at the top of the window (starve_n near 0.53 V). A larger
  master centres starve_n near 0.48 V.

1.3 Detector and dividers
~~~~~~~~~~~~~~~~~~~~~~~~~

- The detector's reset on-time was 128 ps with four small inverters, because
  the loaded flop's reset-to-QN delay is 43 to 55 ps and a weak NOR drove both
  reset pins. The flops now have D tied low and are cleared through SETN, and
  the reset path is a NAND2x1, three INVx2 and a NOR2x1p5 (74 ps at tt).
- The operating point of the counter bench (a dynamic TSPC node) and of the
  detector and divide-by-2 benches at ff did not converge. The benches set a
  10 GΩ shunt on every node.
- The divide-by-2 read 0.96 of its input at 1 GHz, because its first edge came
  at the release of reset. If rstb is released while clk is high, q toggles at
  once. The counter must still be in restart when rstb is released.

1.4 Output gate and buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~

- The first output buffer had a 29.8 ps rise against a 24.2 ps fall and a 49.2%
  duty cycle, from the weaker PMOS. It now has 12 pull-up and 10 pull-down
  output units behind a 3-unit first stage (20.4 and 19.7 ps, 50.1%).
- The first gate sampled on the falling clock edge with two latches. At the
  worst enable time its internal enable settled 36 ps before the rising edge. A
  third latch, sampling on the rising edge, raised the margin to 102 to 114 ps.
- The gating bench did not find an operating point at ff with ten latch chains
  at -40 °C. It starts from uic and leaves the first 0.8 ns out of its measures.

1.5 Behavioural model
~~~~~~~~~~~~~~~~~~~~~

- OpenVAF stopped on ceil ("intrinsic llvm.ceil.f64 not found"). The model
  uses floor.
- The phase integrator had no DC solution, and the ss run hung in gmin
  stepping. The node is tied to zero at time zero only.
- ngspice crashed when the oscillator's full-rate output was switched by an if
  in a DC solve with .ic. The output is scaled by ring_on instead.
- The model pump lost about 0.6 ps of charge a cycle, because the XSPICE DAC
  puts a time point at the start of each ramp and not at its end. A step guard
  holds the step to 0.5 ps while up or dn is moving.
- PWL times written with 7 digits lost 0.1 to 1 ps on long runs. They are
  written with 13.

2. Loop bench
-------------

- The settling run (transistor detector and pump, behavioural oscillator)
  did not find an operating point while the divided output started high. The
  detector's flops with one clock input held high and the reset loop gave no
  solution. The oscillator now starts with its divided output low, a quarter
  of a divided period before its first rising edge, which meets the first
  reference edge.
- With the final pump the settling run's operating point failed again after
  14 minutes of gmin and source stepping. The run now starts from uic, with
  the filter preset and every node of the bias, pump and V-to-I set from an
  operating point found with the filter nodes held by sources. Without those
  presets the bias loop took about 100 ns to start from zero, because VCM
  settles through a 50 ns filter and the reference amplifier slews its 0.5 pF
  compensation from 2.4 µA.
- With the start phase written as a .param in the oscillator's model card, the
  operating point failed. It is written as a number.
- With a maximum time step of 10 ps or more, the kit's inverters failed to
  converge on their edges beside the fast oscillator source (timestep too
  small). The settling run holds the step to 5 ps.
- The ring tuning runs at a 1 ps step took about 9 s of CPU a nanosecond. At a
  2.5 ps step the frequency moved by 0.05% and the CPU time halved, so the ring
  and whole-deck runs use 2.5 ps.
- The tuning run's ring gave no cycle when the bias block's enable rose
  together with run at 0.2 ns. The bias block takes about 100 ns to start from
  its enable (see below). The loop bench holds the bias enabled from time
  zero, and the bias start-up is an open item for standby.
- The whole transistor deck found no operating point while the pump ran and
  the detector was not cleared, because the detector's flops and reset loop
  have no single DC state. Started from uic instead, the ring did not start
  within 8 ns, because the V-to-I restarts slowly from standby and the bias
  started from zero. The deck now starts held, as after a standby exit: the
  detector cleared, the pump held, the counter in restart and the ring in its
  standby state. It then finds its operating point, and the ring runs at
  4.02 GHz within 1 ns of run rising.

2.1 Loop bench repairs
~~~~~~~~~~~~~~~~~~~~~~

- The 80 ns "dead time" after the phase step was the bench. The settling run
  started from uic with vdd at 0 V, and the supply step lifted the bias gate
  to 1.05 V through its 0.5 pF pole capacitor, so the pump had no current for
  about 100 ns. Every run now starts from an operating point or presets every
  node from one, supplies included, and the bench checks the bias nodes
  before the step. The 361 ns settling figure is withdrawn.
- The settling run stopped with "timestep too small" in the reference
  inverters at 20 and 10 ps maximum steps, so 5 ps stays. The held and whole
  decks failed at 5 ps and run at 2.5 ps.
- The pump gain run's operating point went to NaN with the detector not
  cleared, because the flops have no single operating point. The detector is
  cleared through the operating point.
- The whole deck's operating point with the pump running found no answer in
  10 minutes. The deck is preset from a held run of the top and the pump's own
  operating point.
- KLU ran 1.75 times faster than the default solver with edges equal within
  0.2 fs, but failed operating points that the default solver found. It is
  used only in the preset runs.
- The ten-cycle run's first phase error was +41.7 ps against the 30 ps start
  limit, because the whole deck's first divided edge came about 22 ps after
  the held run's. Putting the held deck's control on the filter, as in the
  top, left it at 41.8 ps. The reference now follows the measured lag of
  21.8 ps, and the start was 25.0 ps off in signoff run.
- The model's phase-step response and the transistors' differed by 45.3% of
  the step at tt. The settling run was still about 43 ps off before the step,
  left from its start, and the response was taken from that pre-step mean.

2.2 Pump, preset and lock detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- A lock detector built from 35 kit cells needed source stepping for its
  operating point (about 2.5 minutes) and stopped with timestep too small at
  21 ns. It was replaced by a design on the project's own devices.
- The lock detector's first reset pulse, three 1-fin inverter delays, was too
  short, so its verdicts stuck high. The stages are now 60 nm long. Its
  latches were bistable at the operating point, and clear now forces them.
- Mismatch seeds started with uic from the nominal operating point let gate_p
  drift 25 mV during the measured cycles. Each case starts from its own
  operating point.
- .option seed placed after the header's own seed was ignored, so two seeds
  gave identical results. The seed goes first, and the bench fails when two
  seeds agree.
- Hold leakage read 1.5 ns after hold entry gave 49 nA of settling current. It
  is read at the held operating point (0.011 nA at tt).

2.3 Logic and model
~~~~~~~~~~~~~~~~~~~

- Runs of the logic around the behavioural top stalled a few ns after a
  reference edge, 2.8 to 4 µs into the run, with trap integration. The logic
  decks use gear integration.
- With DN taken through a two-flop synchroniser the pump held one divided
  period late on reference loss, and the ring ran 1.6% slow. DN is sampled on
  the first falling divided edge, a half-cycle path from the edge that sets
  it.
- A channel change from 4.0 to 2.0 GHz took seven search steps from the kept
  band. The search starts from the channel's band.
- vlnggen names its library after a .v source, so with .sv sources alone it
  writes .so. The Makefile renames it.
- The model's relock run held its step near 1 ps, because the edge guard took
  the reference slope with ddt and trap integration left it ringing, and a
  10 ps decay of the starving node in standby rang too. A plain step bound and
  the restart time constant in both directions fixed both. A third slowdown
  between 4.90 and 5.05 µs is not found yet.
- The model's held filter had no DC path and its operating point failed.
  1 GΩ from each side to VCM moves the control by about 1 µV in 10 µs.

2.4 Ring, pump and loop at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The ring bench with an ideal bias current hid the corner spread. It runs
  the real bias block and the top's tap loads, from uic at the held standby
  point found at the corner from a typical guess, because the ff operating
  point stops with timestep too small.
- The first V-to-I of the redesign gave about 7 GHz/V at tt and 14 GHz/V at
  ff. 7.5 kΩ of degeneration a side and a 2.25x signal copy brought KVCO at
  4.0 GHz to 4.74 GHz/V at tt, 2.51 to 3.16 GHz/V at ss and 4.89 GHz/V at ff.
- Mismatch seeds ran from 2.3 to 5.2 GHz at the nominal lock point at tt, so
  each seed is tuned to 4.0 GHz with its own band and control. Seed 2 at tt
  ran 30% fast at the lock point but 60% fast at the window edge, and a band
  picked from a scale read at the edge was far too slow; after 7 runs it
  ended at 4.31 GHz and the bench failed. The scale is now read where the
  seed was run, and seed 2 tunes in two runs.
- The pump bench cost about 95 CPU-minutes a corner. Shorter seeded runs
  brought it to 11 to 21 CPU-minutes, and its ff operating point converges
  with a 1 GΩ node shunt, retried at 100 MΩ where it still fails.
- The loop bench's held run failed its operating point with the new ring. The
  filter is held by sources for the operating point, and the run goes on from
  uic with the listing, with nodesets on the reference chain.
- The whole deck's 21.8 ps lag behind the held run came from a listing taken
  with the filter near 0.04 V. With the settling run started at the lock
  control the lag and the reference shift that followed it are gone.

- The model bench's ring run at ff stopped with timestep too small at the
  2.5 ps step and was run again at 1 ps, but it printed the first run's
  ngspice failure, and signoff voids a run that prints one, so
  relock_after_standby had no figure at ff. ff runs at 1 ps from the start,
  and a run that stops is not run again; ``signoff sim`` then gave 134.0 ns
  at ff.
- The ring bench's check for a ring that does not oscillate counted the taps'
  edges from the start of a level, where the single edge of release falls,
  so a latched seed was run again longer and at ff two latched seeds ran the
  bench past its time limit. It counts from the end of settling. A seed that
  latches or that no band tunes to 4.0 GHz is counted and named, and the
  other seeds and the band ranges are still reported.
- The loop bench's tuning run at ff failed its transient operating point with
  run low (timestep too small at xbias.enb) even at a 1 ps step. It starts
  from uic at the ring bench's held standby point, as the ring and model
  benches do, at 1 ps at ff; a band-8 run at ff then went through (322 CPU-s,
  by hand).
- At ff the loop bench's held deck found no operating point (timestep too
  small at ref_clk after every stepping method). Its point is now found with
  the typical models, with a 100 Mohm shunt on every node because the
  typical point itself failed at some controls, and scaled to the corner's
  supply as nodesets. The ff point then converged, but the held run from it
  stops with timestep too small at 3.0 ns, where the counter leaves restart.
  Runs of that deck by hand showed that any source breakpoint at 3.0 to
  3.2 ns stops it (a dummy source's too, and with gear, KLU off, itl4=100,
  a larger gmin or abstol), while a release at 2.9 ns or none goes through.
  The cause is not found. At ff the logic's run, clear and restart edges are
  now tanh edges of about 18 ps in behavioural sources, which set no
  breakpoint, and the held run, the whole deck and the settling run went
  through (by hand).
- The model's pump carried the static up and down currents, while the loop
  gain already used the measured charge per ps of phase error. The model
  bench now measures the charge per ps with all eight slices on, lag and
  lead, with the loop bench's detector-and-pump run, and the model's pump
  carries it (about 25 CPU-s more at tt).
- Seed 18 stayed latched at tt after standby release. Its stage 1 stopped
  half-way (0.08 and 0.56 V), because its starve gates sat at 0.33 V against
  0.46 V without mismatch: the bias block gave the V-to-I too little current,
  and the rail-fed latch beat the starved drive. Two fixes were tried and
  neither landed (section 3, band_coverage and quadrature_error).

2.5 Leaf sheets
~~~~~~~~~~~~~~~

- The output-gate benches started from uic with every node at 0 V. They start
  from an operating point, which converges at ff with rshunt.

2.6 Sign-off cost and the bench decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The clean-clone CI run of an earlier version took 114.7 minutes against
  CI's 120, and a later version with more work in its benches did not finish
  within the 120 minutes. Cause: ``signoff run`` starts the bench runs in the
  order of the rows, one core each, so the loop bench at ff (about 78
  CPU-minutes) started only after the first pump run had ended and set the
  rows' part, and the CMFB fault reran the whole 20-seed pump bench at every
  corner (21 minutes at ff) after the rows. Fix: the CMFB fault now fails the
  project's row static_phase_error_window on the short pumpedge bench (the
  nominal pump at zero control and at both window edges, 74 CPU-seconds at
  tt), and the loop bench runs its ten-cycle run and its settling run side by
  side, each with its own CPU time taken from its own process. Each bench's
  time limit is at least twice its CPU at its slowest corner.
- benches/bias_dc.sp stopped running when the pump got its preset port,
  because its pump instance lacked the port. The instance now carries it,
  and ``make benches`` runs every deck in benches/ at one corner and names
  those that fail.

2.7 Repairs of the corner review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Stale DN through a pump hold. With reference edges missing for less than
  the loss-of-reference timeout, the pump was held but the PFD was not
  cleared. The DN that it kept paired the returning reference edges with
  earlier divided edges, and the phase error ran to about 1.7 ns while locked
  stayed high. Every pump hold now also clears the PFD, and the sequencer's
  hold is released on entry to S_CLOSE, half a cycle before the clear, so the
  first pulse after a hold comes from a fresh pair of edges.
- Pulses off phase after a missing reference edge. With the PFD cleared, the
  2 ns of DN current that flows before the DN hold engages still moved the
  ring by up to 466 ps, and seven output pulses left while locked was high.
  The DN hold now gates the output at once through flops set asynchronously,
  as ref_lost does, and clears locked, so release needs a fresh 16-cycle
  qualification. A single missing reference edge therefore gates the output
  for about 100 ns.
- Standby at the lock edge. A standby request reached the sequencer through
  a two-flop synchroniser, and a request just before the edge that declared
  lock left the output gate open for two cycles. gate_en now falls while the
  raw standby pin or the CTRL standby bit is set.
- Cosim output bits above 31. ngspice's Verilator shim tests each output bit
  with an int shifted by the bit index, so bits 31 and above read wrong. The
  output vector is 32 bits, cal_fail is read as STATUS bit 2, and the logic
  bench keeps the register address on STATUS between accesses.
- The pump bench ran all eight slices, where the loop enables the count that
  its KVCO gives. With the loop's band and slice count (6 at tt) the worst
  static phase error over the seeds rose from 15.31 to 22.29 ps at tt, inside
  the 25 ps limit with little to spare, because the spread is set by the
  bias mirrors (CR-5). In band 3 with 5 slices, seed 11 stopped with
  timestep too small at the reference input; the same deck ran with a
  100 MΩ shunt or with gear, and the bench now runs such a deck again with
  the 100 MΩ shunt.

- Search restarted for ever in a band gap. A gap between band 1 (top
  3.96 GHz) and band 0 (bottom 4.04 GHz) restarted the search every 1.76 µs
  with no cal_fail, because the lock timer ran only after a first lock and a
  window edge always started a new search. The timer now runs from every
  closing of the loop, and a failed lock tries the other band of the crossing
  once, then one new search, then sets cal_fail.
- Reachable reference refused. A reference that band 0 reaches at +0.193 V
  was refused from its count at zero control, because the 8-count limit lay
  inside the band's own fine range. An end band is now refused from its count
  only beyond the widest fine range of any corner (a count below 47 or above
  98), and nearer than that the loop is closed on it.
- One failure, two actions. A missed lock tried the other band in the band
  search, while a loss of lock ran a search from preset that picked the same
  band again, and nothing cleared the failure count, so drift to one window
  edge and then the other gated the output for good. One failed-lock rule now
  covers every closing, its count clears when locked rises, and drift to a
  window edge while locked starts a new search that is not counted.
- Window comparator in acquisition. A comparator on the filter's output
  fired in every acquisition, because the pump current through R1 lifts the
  output far past the window edge. The logic bench's comparator senses the
  C1 nodes.

- The R1 fault crashed the model bench. With the failed-lock rule, the
  loop with R1 a decade low (10.96° of phase margin) never locked before
  standby, and the model bench stopped on that, so the sign-off counted no
  catch. The bench now prints locked_before_standby and goes on to the
  relock figure, so the row fails on a figure.

- Ten-cycle run against the model. The ten-cycle record at tt of the loop
  bench (the clean-clone run's design, run by hand) was set against the
  model started at its measured error and frequency (+25.65 ps, -0.019%),
  with the KVCO and charge per ps of that corner's datasheet column. The
  transistors went from 25.65 to 0.91 ps in ten cycles and the model from
  26.0 to 6.6 ps, a largest difference of 5.7 ps against the 6.1 ps that
  the judgement of architecture section 9 allows, and 22% of the start
  error against the 20% of model_agreement. The model at 20 times the gain
  rang from +26 to -32 and +40 ps and would be judged unlocked. The
  transistor loop falls faster than its measured gain gives, because the
  ring is still recovering from its restart in these cycles (CR-9), so the
  ten-cycle judgement waits for the held start that settles first.

2.8 Attempts kept out of this version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four repairs of the corner review were built and run, each on its own, and
kept out of this version because each moved a row that is met here.

- One mirror step for Icp and a resistor-free reference (CR-5, CR-16). The
  bias amplifier drove the slices' PMOS gate directly across 32 reference
  units, each slice source became four 2-fin units, and the V-to-I and a new
  lock-detector current came from PMOS units held at a fixed share of the
  supply. Over 20 seeds the Icp spread fell from 34 to 46% σ to 5.41, 4.22
  and 6.64% σ at tt, ss and ff, and the worst static phase error from 22.29,
  16.18 and 21.74 ps to 9.74, 10.11 and 7.36 ps (pump bench, by hand). The
  V-to-I current no longer followed res_scale (10.10 and 10.30 µA at 0.8 and
  1.2). But the reference ran about 10% above the resistor reference at ss,
  and band coverage there fell to 1 (ring bench ranges), a share of 0.55 of
  the supply in place of 0.515 mended ss and cut ff to 1 band, the pumpedge
  deck's operating point no longer converged at ff with eight slices, and the
  model bench's bias restart stopped with timestep too small at the bias
  enable at tt. Next: a V-to-I with a wider range, so that the floor can
  move without losing a band, and the enable's edge softened.
- Class-B common-mode return (CR-1, DR-20). Drivers that balance the P and
  N switch timing cut the nominal common-mode charge from +0.90, +1.34 and
  +0.45 fC to -0.08, +0.15 and -0.16 fC at tt, ss and ff, and a return of
  degenerated current units gave a common-mode margin of 7.33, 5.14 and
  about 7.5 with 0.29 to 0.36 µS a side at tt and ss (pump bench, by hand);
  the common mode drifted 9.8 mV in 5 µs from the worst seed at tt. But the
  worst static phase error over the seeds rose to 24.98, 23.17 and 28.91 ps
  at tt, ss and ff, the ff return's conductance was 1.36 µS a side, and the
  worst seeds were those with the lowest Icp (18 to 44 µA), so it waits for
  the Icp repair above.
- lockdet with an absolute window (CR-6). A stage starved by the new
  lock-detector current and two symmetric arbiters gave a window of 40.5,
  46.1 and 35.1 ps at tt, ss and ff (a plain deck sweeping the UP-DN offset,
  nominal devices), with no wrong verdict over the nominal run and seeds 1 to
  19 at tt. It needs the resistor-free current above, which gave 1.75 µA at
  slow-cold against 4.06 µA at tt, so the window there would pass 50 ps
  (estimated from the current, not run).
  With its devices ahead of the pump in the netlist every seed's draw of the
  pump's mismatch changed, and the worst static phase error at tt came to
  30.6 ps (seed 9), with the resistor-free reference but the old Icp chain.

- Ring start from the held point and a hold with the V-to-I running (CR-2,
  CR-4, DR-19, DR-23). The ring bench found each run's own held operating
  point and started from it with .ic and no uic, released run through two
  transistor inverters (largest move of any node before release 0.0002 mV),
  and checked the start-up of every seed before tuning: seed 18 at tt and
  seeds 18 and 20 at ff and slow-cold stayed latched, none at ss (ring bench,
  signoff sim). With the V-to-I on, the old hold left s0p at 0.344 V and s0n
  at 0.539 V, so each stage took its starve gates through 32-fin
  transmission gates that open only with run, and the ring restarted in 260,
  263 and 246 ps at tt, ss and ff. Coverage stayed 4, 2 and 4 bands, with 1
  band at fast-hot-low. But the gates raised KVCO at ff from 5.02 to 5.25
  GHz/V, so the loop's rule enabled 5 slices there, and the pump bench's worst
  static phase error at ff came to 25.39 ps (pump bench by hand); and the
  loop bench's held operating point at tt no longer converged directly (it
  did from the typical guess, and the loop locked at ss with 8.93% of model
  agreement, signoff sim). The model took that restart delay and relocked in
  251.7, 159.7 and 259.7 ns at tt, ss and ff (signoff sim). The ring bench
  took 1140, 1188 and 2272 CPU-s and its crossings 1662. Next: the hold with
  less series resistance in the starve path, and the static phase error's
  margin from the Icp repair above.

2.9 Second attempts kept out of this version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two more repairs were built on their own and run at the corners, and both
were kept out because each breaks a row that is met here.

- One mirror step for Icp, second attempt (CR-5, CR-2). The bias amplifier
  drove the slice sources' gates across 96 repeated reference units, each
  slice source was made of 2-fin units, the V-to-I current kept the resistor
  reference but went through degenerated repeated units in place of the
  single NPC, NND and NNV, and the amplifier's tail went to 20 µA so that the
  pump's operating point converged at ff. Over 20 seeds the Icp spread was
  4.10, 3.27 and 4.91% σ and the worst static phase error 8.33, 7.54 and
  6.35 ps at tt, ss and ff, with spurs of -77.5, -86.8 and -72.2 dBc; the
  window edges gave 2.82, 3.87 and 1.95 ps, coverage stayed 5, 2 and 5 bands,
  the model relocked in 143.7 and 139.7 ns at tt and ss with 58.8 and 62.8°
  of phase margin, and no ring seed stayed latched at tt or ss (signoff sim
  on each bench). Seeds 11, 17 and 19 at tt and 11 and 17 at ss then reached
  no band for 4.0 GHz inside the window, and at ff seeds 11 and 17 did not
  oscillate and seed 19 reached no band, so the quadrature figure over the
  running seeds was 7.76, 7.14 and 7.17 deg worst; the ring bench took 1332,
  1092 and 2676 CPU-s. But the loop bench's ten-cycle run no longer started in
  lock, with a first phase error of +98.6 ps at tt and +132.3 ps at ss
  against 30 ps, so loop.locked fell to 0 there, and at ff the loop bench's
  settling deck and the model bench's bias restart deck stopped in their
  transient operating points. The pump bench
  also took 939, 884 and 1552 CPU-s, against 465, 534 and 746. The cause of
  the start error is not settled; the whole deck starts from uic with the
  bias devices' charges unset, and the bias now holds many more devices, so
  the uic kick (CR-9) is the first suspect. Next: land it with the loop
  bench's start from the held run's own last time point below.
- Loop bench starts and the ten-cycle judgement (CR-8, CR-9, CR-15). Every
  output of the held and whole decks was given its next stage (div_out, slip
  and dn_out an INVx1 input and the wire load), every deck started from an
  operating point with its preset nodes clamped by .ic, the ten-cycle run
  went on from the held run's last time point with every node kept, the
  held run was checked by its last two divided cycles, and the ten cycles
  were judged against the model started at the measured error and
  frequency. At tt and ss the held runs ended 0.0003% and 0.017% off
  4.0 GHz, drifting -0.00008% and -0.0018%, and the ten cycles went from
  19.04 to -4.14 ps and from 18.67 to -8.79 ps (by hand, old bias). Against
  the model started at the same error and frequency the largest difference
  was 3.45 ps at tt (18.1%, within 4.81 ps) but 8.71 ps at ss (46.7%,
  against 4.73 ps), so loop.locked and loop.agreement_pct would fail at ss.
  The loaded outputs let the tuning runs take 2.5 ps at ff, but the held
  deck at ff still stopped with timestep too small at 2.5 ps near the
  detector's reference flop and ref_clk, and at 1 ps its first held run
  stopped at 13.0 ns (xring.xdiv3.fb), so that version does not run at ff.
  The bench took 2439 and 2150 CPU-s at tt and ss, against 1609 and 1698,
  because of the held runs and about 5 minutes of gmin stepping in the
  whole deck's operating point. Next: the frequency the model starts from
  (+0.040% from the ring before the first reference edge against +0.017%
  over the held run's last two cycles at ss), and the ff held run.

2.10 Third attempts kept out of this version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The repairs below were built side by side in one round, each in its own
working copy, with the bias merged into the others where it was ready. None
reached a state that holds every met row at every corner, so this version
keeps its circuits and takes only the eight slices of RR-2 (section 2.11).

- Bias and Icp, third attempt (CR-5, CR-16). The bias amplifier became 32
  repeated units a side (N1 and N2, 4-fin NMOS at 20 nm; loads NP1 and NP2,
  2-fin PMOS at 40 nm) with a 20 µA tail (RT 20k, NTD and NT 4 fins). Its
  output drove ibias_cp as a gate voltage straight to the slices, over a
  reference of 192 units (NR, 1-fin PMOS at 80 nm) in series with 48 switch
  copies (NRS, 8-fin PMOS at 20 nm, gate at 0.32 vdd from a split VCM
  divider of 7.2k and 12.8k) and RR of 1.10k. Every slice source became
  eight 1-fin units at 80 nm. cp.spice lost its reference diodes, and every
  one of its devices carries mismatch. The V-to-I current came from its own
  divider (68k and 32k, 0.32 vdd) on 17 NMOS units of 4 fins at 20 nm, each
  degenerated by a 1-fin NMOS at 500 nm. At tt the pump bench gave an Icp
  spread of 3.05% σ over 20 seeds with 7.86 ps of static phase error and
  -78.3 dBc (signoff sim, 1575 CPU-s); an earlier step with 96 units of 2
  fins at 40 nm gave 6.27% σ. pumpedge gave 2.91 and 4.00 ps at tt and ss,
  and at ff its operating point stopped with timestep too small at a kit
  inverter of the reference input. The V-to-I current was 10.18, 10.99 and
  10.26 µA at tt, ss and ff but 2.02 µA at slow-cold and 19.95 µA at
  fast-hot-low (DC runs), because the units' threshold shifts cancel only
  along the corners, and over the corners and crossings no MOS-only unit
  swept did better than a spread of about 3.0 in I/(C·vdd), against 2.3 for
  the resistor reference. It also moved the ring's bands (below). The bias
  restart at ff did not settle within 16 ns, and a node rose 64 to 70 mV
  above the supply. Kept out: the pumpedge operating point at ff, the pump
  bench's CPU (1575 against 465 CPU-s), the crossings and the ring's gain.
  Next: a V-to-I current that tracks the capacitor corner, the
  operating point at ff, and the slow seeds' time step.
- Loop bench starts and judgement, second attempt (CR-8, CR-9). Every deck
  of the loop and model benches started from an operating point with its
  preset nodes clamped by .ic and no uic, lockdet's nodes taken from a deck
  of its own (without it the whole deck's operating point was singular at
  lockdet's wu1 and md5, and gmin stepping ran over 10 minutes). The held
  part and the ten cycles were one ngspice run driven from a control block:
  stops at each divided edge until the last two divided cycles lay within
  0.05% of 4.0 GHz and drifted under 0.01%, then the reference and the
  detector's release placed by alter, and a resume. ngspice ignores a
  change of integration method on resume, so both parts ran with trap. With
  eight slices and the old bias the held part settled at its first check at
  tt and ss (-0.0052% and -0.0035%, drift 0.0007% and 0.0062%), and the ten
  cycles started +18.24 and +17.44 ps off with the bias at its operating
  point. Judged against the model started at that error and frequency the
  largest difference was 6.43 ps at tt against 4.65 ps and 12.17 ps at ss
  against 4.49 ps, so both corners were judged unlocked. The cause is the
  model's pump: it takes the difference of the lag and lead charge per ps
  (-4% at tt, -6.6% at ss) as a current mismatch, which leaves it a static
  offset of +2.4 and +7.9 ps, while the transistors cross zero and reach
  about -4 ps. With that mismatch at zero the difference fell to 2.94 ps at
  tt (within 4.65) and 4.63 ps at ss (against 4.49). The bench also took 31
  and 34 CPU-minutes for its blocks and whole deck alone. ff was not run.
  Kept out: lock at tt and ss. Next: a model pump whose lag and lead gains
  and static offset are fitted apart.
- Ring start-up and hold, second attempt (CR-2, CR-4, RR-3, DR-23). Each
  stage's latch was fed through its own starve devices at a quarter of the
  drive's fins (Np11 and Np12, four 5-fin PMOS at 40 nm; Nn19 and Nn20, four
  4-fin NMOS at 40 nm). Each of the eight holds became four 8-fin devices at
  20 nm, strong enough against stage 0 with the V-to-I running, with nothing
  in series with the starve path; the held state put s0n high, and the run
  inverter went to 8 fins. The ring bench found each run's own held point,
  started from it with .ic on the stage nodes and .nodeset on the rest, and
  released run through two transistor inverters (largest move of a stage
  node before release 0.0007 mV); each seed was judged on its last three
  periods within 0.3%, each taken over two ring cycles because the tap
  dividers make alternate cycles differ by 0.32%. With the old bias and a
  V-to-I floor of 2.5 times its bias (Np5a and Np5b 5 fins) the bands
  covered 5, 2 and 3 at tt, ss and ff, and at tt no seed latched, all seeds
  tuned, the ring restarted in 22.8 ps, and the quadrature error was
  3.13° σ and 11.48° worst (seed 19), in 1687 CPU-s (signoff sim). With the
  third bias attempt ss fell to 1 band, and a floor of 1.5 times restored 2
  but raised KVCO to 5.74, 2.49 and 8.6 GHz/V at tt, ss and ff, because the
  V-to-I's gain still follows its 7.5 kΩ degeneration while its current no
  longer does. ss and ff were not run with seeds. Kept out: KVCO at ff, the
  seed runs at ss and ff, and the bench's CPU. Next: degeneration that
  tracks the reference, and the counter kept in restart through the first
  divided-by-2 edge after release.
- Class-B common-mode return, second attempt (CR-1, DR-20). Each of the
  four driver inverters got a 4-fin pull-up and a 3-fin pull-down at 20 nm
  (from 2 and 2), which cut the pulses' common-mode charge to -0.09,
  +0.11 and -0.23 fC a side at tt, ss and ff (+0.94 fC at tt before; 3 and 2
  fins gave -0.36 fC). cp_cmfb sensed the buffered dummy nodes through
  100k resistors into a 4-fin NMOS error pair with a 1-fin tail on the
  amplifier bias and 2-fin PMOS diode loads, and a rectifier (2-fin
  devices) drove a source half (eight 1-fin PMOS diodes at 80 nm, each with
  800k from vdd, copied 1:1 by eight units into each output) and a sink
  half built the same way from NMOS; hold ties the two halves' gates to the
  rails, and 20meg bleeds give the halves a standing current, without which
  the operating point at ff stopped. By hand the return delivered 2.36,
  1.91 and 3.06 µA a side at tt, ss and ff with 0.16, 0.09 and 0.19 µS a
  side, and a branch spread of 48 to 71 nA σ at 200 nA (125 nA with four
  units of 200k). pumpedge gave 2.14, 2.56 and 1.44 ps at tt, ss and ff
  (signoff sim), and the CMFB fault copy still failed it with 39.52 ps.
  The pump bench at tt (six slices, before the eight of this version) gave
  a common-mode margin of 4.58 and 24.46 ps of static phase error (seed 1),
  after 31.05 ps before the bias attempt's mismatch on the pump parent
  reshuffled the draws, and the worst seed's return capacity was 0.53 µA
  against twice its 516 nA. The 5 µs common-mode run was stopped after 54
  CPU-minutes with no figure, and ss and ff were not run. Kept out: no
  margin on the static phase error at tt, no run at ss and ff. Next:
  degenerated rectifier mirrors, and the Icp repair.

2.11 Eight slices at 4.0 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop and pump benches enabled round(8 × 3.5 / KVCO) slices, a count
that nothing in the product sets, because the PUMP register resets to all
ones (RR-2). Both benches were changed to run all eight slices at 4.0 GHz;
the pump bench keeps them, and the loop bench went back to its own count
(section 2.13). With eight
slices the loop bench's detector and pump gain deck at ff found no operating
point: gmin and source stepping failed, and the transient's first point
stopped at the reference input (ref_clk). The same deck converged with a
1 Gohm shunt on every node after dynamic gmin stepping, in 116 CPU-s, so a
gain run whose operating point fails is now run again with that shunt, as
the pump bench does with its own runs. The held outputs are sources, so the
shunt does not enter the measured charge.

Mismatch on the pump parent's own devices (CR-5) was tried with the eight
slices and the old bias: every device of cp.spice, the eight 1-fin
reference diodes and the switch copy among them, carried delvtrand. The
pump bench's worst static phase error rose from 16.01 and 16.29 ps to 31.71
and 32.79 ps at tt and ff (signoff sim, 20 seeds; ss not run). The
reference diodes set every slice's current at once, and each is a 1-fin
device, under the matching unit; the worst seeds were not traced device by
device. It
is kept out with the one-step mirror that removes those diodes (section
2.10).

2.12 Fourth attempts kept out of this version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This version keeps the loop bench of section 2.11 and adds one repair: the
settling run's operating point at ff, which failed with eight slices
(timestep too small at ref_clk) as the gain run's did, is run again with the
same 1 Gohm node shunt. The loop bench at ff then ran through, but judged
the loop unlocked (section 2.13). The attempts below were built in working copies and
run with ``signoff sim`` one bench at one corner; none held every met row at
every corner, so they are kept out.

- Loop bench starts and judgement, third attempt (CR-8, CR-9). The second
  attempt of section 2.10 was taken up with four changes. (1) The model's
  pump got its lag and lead gains and its charge at zero phase error fitted
  apart: the gain run's charges are fitted as a line through the zero-offset
  cycles as well, and the model pump carries an offset source, a behavioural
  current of qoff/ton while both UP and DN are high (model/pump.spice,
  Boff), with qoff the measured charge at zero error less (lag − lead)·τ.
  (2) The gain and settling decks drive the detector through the top's own
  paths: the reference through two 2x inverters that also drive lockdet, the
  divided clock through an inverter, the counter's 1x output and 2x buffer
  with the div_out inverters, and DN through the dn_out inverters, each net
  with its wire load. (3) The settling run's oscillator reads the V-to-I's
  output at the starve gate, with its curve against that node fitted from the
  band's tuning record at the corner. (4) The settling decks, like the gain
  run, are run again with the shunt when their operating point fails.
  With change (1) alone (tt and ss): the held part settled at its second
  check (-0.0052% and -0.0035% off 4.0 GHz), the ten cycles started +18.24
  and +17.44 ps off and counted 16 in every cycle, and the largest
  difference from the model was 2.30 ps against 4.65 ps allowed at tt and
  3.63 ps against 4.49 ps at ss, so both were judged locked, but at ss that
  difference was 20.79% of the start error, and loop.agreement_pct, the
  larger of the two comparisons, would miss its 20% limit there. The
  difference is an equilibrium offset: the whole deck settles toward about
  -4 ps (-3.95 ps after ten cycles at tt), while the gain run crossed zero
  charge at about -0.8 ps. With the top's paths it crosses at -1.27 ps at tt
  and -1.76 ps at ss. With all four changes at ss the bench ran through:
  locked, the ten cycles 3.25 ps from the model against 4.49 ps (18.65% of
  the start error), and the settling run, whose oscillator now follows the
  V-to-I, settled to -4.39 ps as the whole deck does, with 19.55% agreement
  and 301.1 ns of settling; the bench took 4498 CPU-s (whole deck 2473,
  settling run 1215) against 2100. So the transistor decks that run the
  filter free agree with each other, and the gain run, whose outputs are held
  at vcm, does not. The free filter's common mode rose from 0.5 to 1.9 mV
  above vcm over the ss settling run, but the gain run at ss with its held
  outputs 1.9 and 5 mV above vcm moved the crossing by only 0.004 and
  0.010 ps (-1.756, -1.760 and -1.765 ps, runs by hand on the bench's deck),
  so the common mode is not the cause. With the top's paths two decks
  stopped: at ff the gain run's operating point failed even with the shunt
  (trouble at ref_clk), and went through with lockdet's nodes clamped at its
  cleared point by .ic (5.7 CPU-minutes by hand); at tt the settling run
  stopped at 175.1 ns with timestep too small at ref_clk, and at 271.1 ns with
  two kit 2x inverters driving ref_clk in place of the 50 Ω source
  resistance. A first settling run with the V-to-I-driven oscillator turned
  its divided clock over by half a cycle, because the curve against starve_n
  has an intercept of -26 GHz at 0 V and the behavioural model scales its
  edge sharpness with f0; the curve is now taken about the operating point's
  starve voltage (f0 at the target, 21.4 and 14.6 GHz/V at tt and ss). At
  ff the bench's blocks alone took 1422 CPU-s.
  Kept out: the settling run at tt, the agreement at ss (inside 20% by 0.45
  points) and the CPU. Next: the gain run with its outputs free on the
  filter's capacitors, so that the pulses' own ripple enters the charge, and
  the device that stops the tt settling run.
- The held and ten-cycle deck at ff with a 2.5 ps step (CR-15). It stops at
  4.7832 ns, on the first divided edge after the counter's restart, with a
  step of 3e-24 s and trouble reported at ref_clk. With 20 fF on ref_clk it
  stops at the same time and node, and with two kit 2x inverters driving
  ref_clk in place of the 50 Ω source resistance it stops at the same time
  with the trouble inside the top's second reference inverter
  (xip.xrefb.n_m0_d). So the stiff 50 Ω node is not the cause; the device
  that stops it was not found. At 1 ps the deck runs, at about 2.5 times the
  CPU.
- Ring start-up and hold, third attempt (CR-2, CR-4, RR-3, DR-23). The
  second attempt of section 2.10 (latch through its own starve devices at a
  quarter of the drive's fins, holds of four 8-fin devices, V-to-I floor 2.5
  times its bias, starts from each run's own held point with a real run
  edge, settled periods over two ring cycles), with the old bias, run at
  every corner (signoff sim of the ring bench): no seed latched and every
  seed reached a band at tt and ss; 5 and 2 adjacent bands; restart delay
  22.83 and 21.39 ps; quadrature 3.13° σ and 11.48° worst at tt and 2.88° σ
  and 9.86° worst at ss; 2796 and 2678 CPU-s against a budget of 600.
  At ff no seed latched, every seed reached a band, 3 bands covered, the
  restart delay was 22.49 ps and the quadrature error 3.89° σ and 17.98°
  worst, in 6032 CPU-s.
  Kept out: the bench's CPU, four to five times its budget, which would take
  the CI run past its time. Next: fewer reruns of seeds whose last periods
  have not yet agreed (a longer first run), and the quadrature runs' length.
  A cost round at tt followed, with every check, seed and band kept. The
  base run, sampled run by run, took 1425 CPU-s on a lighter machine than the
  2796 above, and 65% of it went to the seeds' quadrature runs and reruns,
  18% to the start-up runs and about 3% to the 76 operating points. Three
  changes cut the simulated ring time from 156.7 to 131.7 ns: a run stays
  open in ngspice and a short or unsettled run is resumed instead of rerun,
  a tuning run that has settled more than 4% from 4.0 GHz stops there,
  because it can never be a seed's last run, and a start-up run passes once a
  tap rises within a quarter period of its settling, with the full check kept
  for a seed whose taps do not move. The bench then took 1231 and 1273 CPU-s
  in two runs, against 600, with the same bands, gain, bias figures, 0
  latched seeds and 11.48° worst quadrature; seeds whose early runs stop
  sooner end up to 1.5 mV and 0.14% away, inside the 0.3% settled check. A
  5 ps step stopped the start-up and quadrature decks at release_in, and KLU
  gave no gain. ss and ff were not rerun, so the round is kept out with the
  rest of this attempt.

2.13 Eight slices in the loop bench at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With all eight slices and both shunt retries, ``signoff sim`` of the loop
bench at ff ran through and missed lock_typical and lock_corners (locked 0).
Band 8 at 5.02 GHz/V gave fc 13.14 MHz and 59.43° of margin. The ten-cycle
run started -0.023% off 4.0 GHz and +25.23 ps off, counted 16 ring cycles in
every divided cycle, and its errors were +25.20, +19.45, +12.86, +7.77,
+4.04, +1.45, -0.36, -1.56, -2.33 and -2.80 ps, with the control's move of
the right sign in all ten. Only five cycles lay beyond the 3 ps at which a
cycle is judged, and the rule wants more than half of ten, so the run was not
taken as lock. The settling run settled in 201.1 ns to +0.42 ps with 1.62%
agreement, and the loop bench took 3435 CPU-s (blocks 683, ten-cycle run
2029, settling run 717) against its 35 CPU-minutes.

Cause: with eight slices at ff the loop crosses over at 13.14 MHz against
10.02 MHz with the six that the bench's own count gives, so the error falls
under 3 ps by the sixth cycle. The loop is not at fault. The count and sign
rule cannot judge a fast loop, which is the CR-8 finding, and the start error cannot be made
larger inside the start's 30 ps. Fix: the judgement against the model started
at the measured error and frequency (signoff/pending, cr8_ten_cycle_judgement).
Until it lands, the loop bench goes back to round(8 × 3.5 / KVCO) slices
(signoff/pending, rr2_loop_bench_slices), and the pump bench keeps all eight.

That judgement was applied by hand to the same run's waveforms, with the
model pump's zero-charge offset of the third attempt (section 2.12) fitted
from the run's own gain deck (lag 0.1381 and lead 0.1418 fC/ps, 0.201 fC of
offset charge). Started at +25.23 ps and -0.023%, the model's ten cycles came
within 2.44 ps of the transistors' against 6.05 ps allowed (0.2 of the start
error plus 1 ps), 9.66% of the start error, and the error after ten cycles
was -3.01 ps against half the start error, 12.62 ps. So the judgement of the
plan would take this run as lock.

The same judgement was applied by hand to the tt and ss runs of this
version's clean-clone ``signoff run`` (six slices at tt and eight at ss, by
the bench's count). At tt the largest difference was 1.09 ps against 6.13 ps
(4.24%). At ss it was 6.38 ps against 6.33 ps (23.96%), a miss, like the
second attempt's miss at ss (section 2.9). The cause is the start frequency
that the model is given. It is taken from the ring's cycles in the 2 ns before
the first reference edge, +0.034% at ss. The model's ten cycles move by about
1.8 ps for every 0.01% of start frequency, and started at exactly 4.0 GHz the
model came within 1.25 ps of the transistors at ss (4.69%) and within 1.23 ps
at ff. A sweep of the model's start from -0.03% to +0.03% in 0.01% steps fit
best near 0% at ss, -0.01% at ff and -0.02% at tt, against the measured
+0.034%, -0.023% and -0.019%.

Two things bias the measured figure. The ring's period alternates from one
cycle to the next, 249.5 and 250.4 ps at ss, 249.7 and 250.5 ps at tt and
ff, which points to the divide-by-two stage loading alternate ring edges
(not traced further), and the 2 ns window holds seven periods, four short
and three long. Taken over the last
six periods, a whole number of pairs, the start comes to +0.008%, -0.040%
and -0.042% at ss, tt (six slices) and ff (eight slices), and the model
then came within 2.14, 3.96 and 4.29 ps (8.0%, 15.5% and 17.0% of the start error), every one inside the
judgement. The ring is also not settled after the preset start. At ss,
with the control steady at -43.5 mV, its frequency over 1 ns windows moved
from +0.047% to -0.052% between 1.5 and 4.5 ns. So the start frequency must
be taken over whole pairs of ring periods, from a held run that has settled
as the plan has it (two divided cycles within 0.05% of 4.0 GHz and drifting
under 0.01%). These are comparisons by hand on the runs' waveforms; the
bench was not changed. The eight slices and this judgement restore each
other's rows, so they are to be built and judged together, with the start
taken over whole pairs of periods, and run at tt, ss and ff. That was not
done in this version, and tt with eight slices has no run under the new
judgement yet.

2.14 The ten-cycle deck's step at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ten-cycle run at ff keeps its 1 ps maximum step, because the stop at
2.5 ps was traced by hand on the deck with all eight slices of section 2.13
and no device was found that a repair could name. The deck was the bench's
own at ff (band 8,
control 25.9 mV, first divided edge at 4.761 ns, stop at 45.06 ns), written
once and run by hand with one thread. The table lists each run with its
CPU, taken from its own process.

=============================================  ======  ===========  ===============  =====
Deck                                           Step    Stopped at   Node named       CPU-s
=============================================  ======  ===========  ===============  =====
As the bench writes it                         1 ps    ran through                   2044
As the bench writes it                         2.5 ps  20.7566 ns   xip.xring.s0n    451
0.15 fF on div_out and dn_out                  2.5 ps  20.7566 ns   ref_clk          484
lockdet removed                                2.5 ps  11.7766 ns   ref_clk          272
Guard of 1 ps around every reference edge      2.5 ps  16.2863 ns   ref_clk          553
Guard of 1 ps while the counter switches       2.5 ps  8.2973 ns    ref_clk          200
Both guards                                    2.5 ps  16.2853 ns   ref_clk          507
Gear in place of trap (diagnosis only)         2.5 ps  0.7774 ns    ref_clk          24
Counter guard, itl4 100, to 8.40 ns            2.5 ps  ran through                   225
As the bench writes it, itl4 100               2.5 ps  20.7566 ns   xip.xring.s0n    433
As the bench writes it, itl4 40                2.5 ps  20.7566 ns   xip.xring.s0n    419
=============================================  ======  ===========  ===============  =====

The node in the message does not point at the device. ngspice names the
first node, in its own node order, whose Newton update is out of tolerance
(NIconvTest), so the name moves whenever the deck changes. That would also
explain ref_clk and xip.xrefb.n_m0_d on the other branch (section 2.12).

The stops at 20.7566 and 11.7766 ns were saved node by node. Both came after
2.5 ps steps, with a last accepted step of 0.02 ps, after which the step was
cut to 3e-24 s. At 20.7566 ns the fifth divided edge had just risen, 24 ps
after its reference edge. The fastest nodes were div_out (an INVx1 output
with no load, 0.33 V/ps), lockdet's latch node fa, the counter's gates and
the detector's flops, and the kit INVx2 input network behind ref_clk
alternated by 0.3 mV from step to step, which is trap's ringing on nodes of
a few aF behind the 50 Ω source. At 11.7766 ns, with no reference edge near,
the counter was changing its count and the fastest nodes were in its kit
gates, the output gates and the ring's dummy dividers. Loading div_out and
dn_out, the top's only unloaded gate outputs, left the stop where it was.
Removing lockdet or adding either guard moved it rather than removing it.
The counter guard held a third of the steps at 1 ps, and the deck still
stopped just after two 1 ps steps. At 8.2973 ns, saved over its last 50 ps,
the fastest nodes were again in the counter, its ge node (AO21x1 xge) and
the AND2x2 xnd that ge drives, as at 11.7766 ns. So the stops cluster where
the counter's kit gates switch after a count, but they are not one edge.
Earlier edges of the same kind go through, and where the deck stops depends
on where its steps fall. The 1 ps deck ran through with the ten cycles of
section 2.13.

Raising ngspice's limit of Newton iterations a time point (itl4) from 10 to
100 took the counter-guard deck past its stop at 8.2973 ns, but the deck as
the bench writes it stopped at 20.7566 ns with itl4 at 40 and at 100 as it
did at 10, so the limit is not the repair either. Next: the 20.7566 ns stop
with each of the counter's switching kit gates (xge, xnd, xn0 to xn2, xtc,
xeq0 to xeq2) replaced in turn by transistors with their wire loads.

2.15 The common mode in lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the loop was locked, nothing held the filter's common mode at VCM. The
nominal pump with all eight slices and its outputs held at VCM delivered
+2.29, +2.81 and +1.45 fC of common-mode charge a cycle at tt, ss and ff
(ring bench with --ranges, at +0.2 V), and the return of two 6 MΩ resistors
from one driven node could give back under 0.1 µA. The common mode therefore
rose until the pump's own output conductances balanced the charge, 145.7,
212.6 and 148.5 mV above VCM at +0.2, 0 and -0.2 V at tt, 127.0 to 196.4 mV
at ss and 123.6 to 182.3 mV at ff. There the V-to-I lost gain, and the
fewest adjacent bands over 2.0 to 4.0 GHz fell from 5, 2 and 5 about VCM to
2, 0 and 0, with 3.57 to 3.64 GHz in no band at ss and 2.0 to 2.13 GHz in
no band at ff. Every bench had preset the common mode to VCM for under
0.5 µs, and the ring bench drove vp and vn about VCM, so none saw it. The
ring bench now finds the common mode at which the nominal pump's net charge
a cycle is zero at each control point and takes the band edges about it
(row band_coverage_lock_cm).

The return was rebuilt as a low-current class-B transconductor. Three
forms were built and run by hand on the idle pump with its outputs held (DC
sweeps of the common mode) before the one kept.

- Offset currents in the amplifier's loads. The error pair (4 fins at
  20 nm, 5-fin tail) fed PMOS diodes (two 4-fin devices at 80 nm) each in
  parallel with a PMOS source at 0.6 of the tail (two 2-fin devices at
  40 nm), so a diode conducted only beyond its share. The source diode was
  mirrored into four 1-fin units at 80 nm a side, the sink diode folded
  through a PMOS and an NMOS diode into four NMOS units a side. The dead
  band ran from -37 to +23 mV at tt, because the pair is in moderate
  inversion there, and beyond it the return gave 26 µS a side. With 15 mV
  on each device, the two offset currents add to less than the tail for
  some seeds (about one in four, estimated from their spread), so both
  halves would stand on. Kept out.
- A five-transistor amplifier into two stacked diodes a side, with no
  degeneration (eight 1-fin units at 80 nm a side, gain 2). The transfer
  was continuous, 53 µS a side at tt, but over seeds 1 to 6 at tt the two
  sides differed by 25 to 37% of the return's current (0.44 µA at 1.18 µA,
  seed 2). Kept out.
- The same split with each unit degenerated by 600 kΩ and the lower diodes
  (two fins at 80 nm) by 300 kΩ, kept. Its pump deck at ff lost its
  operating point: at seed 10 it failed for every one of seven filter
  presets 0.3 mV apart, where the resistor return found all seven. The
  nodes o, mn and mp float in the gap at -40 °C. Keepers of 2 MΩ from o to
  VCM and 5 MΩ from mn and mp to their rails found all seven. The 2 MΩ
  keeper alone found none, and the 5 MΩ keepers with 20 MΩ on o found
  four. With the keepers, the sides of 12 seeds at tt differed by at most
  172 nA at the return's full current.
- The kept split with its amplifier's pair as one 4-fin device a side and
  one 2-fin load at 40 nm a side put the return's zero from -41.8 to
  +66.3 mV about VCM over seeds 1 to 12 at tt (DC sweeps, pump idle), so a
  seed's common mode in lock could still sit where the V-to-I loses gain.
  Four 4-fin units a side in the pair and 1-fin loads at 160 nm, above
  threshold, put it from -18.7 to +35.5 mV (15.0 mV σ), but their drains
  then sit 0.1 V apart, and the nominal zero moved to +3.2 and +7.5 mV at
  tt and ss. The ring bench found the common mode in lock 19.0 mV above VCM
  at ss, where the band ranges of this version leave about 12 mV before
  2.06 GHz falls to one band. Kept out. The four pair units with two 2-fin
  loads at 40 nm a side are kept: zero at -1.3 and -2.6 mV at tt and ss,
  and from -24.7 to +42.5 mV (22.4 mV σ) over the 12 seeds.

The ring bench first found the balance from levels stepped in one run,
each with one settling cycle. With the class-B return that put the common
mode in lock 24 mV above VCM at ss and left one band near 2.07 GHz, and a
run started at one level from its operating point disagreed with the same
level reached by steps by up to 7 fC a cycle. The return and the replica
servos move for tens of nanoseconds after a step of the held outputs. Steps
rising from VCM gave 11.6 mV, four settling cycles 8.0 mV, and separate runs
from their own operating points 6.8 mV (at -0.2 V, single-pair amplifier).
The bench now takes every charge from a run of its own and closes on the
zero by false position, in 407 to 571 CPU-s a corner.

With the class-B return the loop bench at ss judged its ten-cycle run not
in lock: the ring started +0.063% off 4.0 GHz against 0.05%, from a held
run at +0.013% (signoff sim). The start frequency was taken over the seven
ring periods before the first reference edge, which alternate between
249.5 and 250.3 ps because div2 loads ph0, so the short period counted four
times against three. Over the last six periods the same run gives
+0.037%. The bench now takes the start frequency over whole pairs of
periods.

The pump deck's operating point at ff is fragile with either return: the
pumpedge deck without a guess failed for three of seven presets 0.3 mV
apart with the resistor return and one of seven with the kept one. The
pump bench's operating points now run again with the retry shunt of its
lock runs, as the pumpedge deck at ff did in this version.

2.16 The range at fast, hot, high supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 0.735 V and 125 °C (passives at 0.8) band 15, the slowest, ran from
2.239 to 2.980 GHz and band 14 from 2.375 GHz, so 2.0 to 2.24 GHz lay in no
band, and at ff, 0.665 V, 125 °C one band held 2.0 GHz (band edges about
VCM at all twelve crossings of 0.665 and 0.735 V with -40 and 125 °C, by
hand with the ring bench's own functions). The corners and the two
crossings run by hand (slow-cold, fast-hot at low supply) never took the
fast transistors hot at high supply. The rows band_coverage_crossings and
channel_2ghz_crossings now take every crossing.

Cause. The V-to-I's range narrows hot. DC sweeps of the bias block and the
V-to-I gave the ring's master current at -0.2, 0 and +0.2 V as 63.6, 101.1
and 129.3 µA at ff, 0.735 V, -40 °C (2.03 from end to end) but 79.7, 107.7
and 129.4 µA at 125 °C (1.62); over the twelve crossings the ratio was 1.62
to 1.70 hot and 2.03 to 2.35 cold. The ring then turned 1.62 into a fine
range of 1.33 hot, where at -40 °C 2.03 gave 1.93 to 1.98. The bank's
slowest band sat where the cold crossings needed it, so hot it no longer
reached 2.0 GHz, and every hot crossing kept only two adjacent bands over
2.0 to 4.0 GHz, with the bands' ranges within 0.5 to 3.0% of losing one.

Attempts, each judged on the band edges at the crossings. Where a form was
not simulated whole, its ranges were scaled from the measured ones: each
band's period taken as its capacitance times a/I + b, with a and b fitted
to the band's two measured edges and the V-to-I's DC currents at the same
crossing, and the capacitance from the bank's weights with about 25, 32
and 40 fF of other node capacitance (in bank units) at ss, tt and ff. The
scaling met the simulated ranges of the form built whole within 4%.

- The bank alone (scaled, not simulated). Any four weights that put band
  14 below 2.0 GHz at ff, 0.735 V, 125 °C took two bands' capacitance
  ratio to 1.36 at ss, above the hot fine range of 1.32, so the slow, hot
  crossings lost their second band. Not built.
- The V-to-I alone (DC, scaled). A floor of 2 x 5 fins with a copy of
  2 x 11 fins moved band 14 at ff, 0.735 V, 125 °C only to about
  2.24 GHz, and 6 kΩ a side with 2 x 5 and 2 x 10 fins to about 2.08 GHz
  with the gain at mid-window 40% up at tt. Not built alone.
- A copy of both sides (DC only): two 10-fin PMOS copies of dn at 40 nm
  into an 8-fin NMOS diode and an 8-fin NMOS sink from starve_n, 15 kΩ a
  side, a floor of 2 x 14 fins, a copy of 2 x 10 fins and a 2-fin standby
  pull-down on the new diode, so that only the difference of the pair's
  currents reaches the ring. The range still
  narrowed hot, 3.38 at -40 °C against 2.20 at 125 °C (ff, 0.735 V), so
  the narrowing does not come from the single-sided copy. Kept out.
- Half of each stage's latch (one of the two repeated pairs of Np9, Nn9,
  Np10 and Nn10), bands 0 and 15 at ff, 0.735 V at both ends of the
  temperature range and at ss, 0.665 V, 125 °C: every band edge ran 8 to
  41% faster and band 15's hot fine range fell from 1.34 to 1.27. Kept out.
- A floor of 2 x 4 fins, a copy of 2 x 12 fins and a bank of 5.2, 8, 18
  and 42 fF (band edges at ss, 0.735 V, 125 °C by hand): the ranges there
  could shrink 6.0% before a frequency fell to one band, against 3.75%
  for the form built whole, but the V-to-I's gain at mid-window rose 35% at tt
  (DC) against 23%. Kept out for the phase margin.

Attempt 1, the form built whole and at first kept out: the V-to-I's floor
at 2 x 5 fins (2.5 times its bias, from 2 x 7 and 3.5) and its copy at
2 x 11 fins (2.75 times the pair's current, from 2 x 9 and 2.25), and a
bank of 5.2, 9, 18 and 45 fF (from 5.2, 6.1, 14.1 and 32) with switches of
5, 9, 18 and 45 fins (from 5, 6, 14 and 32). With it the band edges about VCM at the twelve
crossings (by hand) gave at least 2 adjacent bands and at least 3 bands
holding 2.0 GHz everywhere: band 14 at ff, 0.735 V, 125 °C from 1.782 GHz
and band 1 at ss, 0.665 V, 125 °C up to 4.458 GHz, a hot fine range of 1.43
to 1.47, and ranges that could shrink 3.25% (ss, 0.665 V, 125 °C) before a
frequency fell to one band. The ring bench at tt, ss and ff gave 5, 2 and
8 adjacent bands about the common mode in lock (3.0 to 5.7 mV above VCM),
and by hand at ff, 0.735 V, 125 °C 3 adjacent bands there (4.9 to 5.2 mV
below VCM); for 4.0 GHz it found band 3 at 5.60 GHz/V at tt and band 1 at
3.50 GHz/V at ss. The model bench gave 55.2°, 60.3° and 56.9° of phase
margin at tt, ss and ff and a relock of 143.7 ns at tt. The loop bench
locked at tt (5 slices for 5.78 GHz/V), but at ss, where the gain at
4.0 GHz rose from 2.51 to 3.50 GHz/V in the ring bench (3.73 GHz/V in the
loop bench's own fit) and the bench's rule round(8 x 3.5 / KVCO) kept all
8 slices, the loop's gain came to 1.065 times its plan, and the ten-cycle
run judged a wrong sign: its errors fell 23.85, 21.38, 16.93, 11.92, 7.34,
3.43 and 0.54 ps, and across the sixth pulse (3.43 ps, above the 3 ps judging
threshold) the control moved -0.010 mV, where the filter's relaxation from
the earlier pulses outweighed the pulse. The settling run settled to
-0.41 ps in 293 ns. At tt the same trajectory put its sixth error at 1.75 ps,
below the threshold. So lock_corners, met before, failed at ss, and the form
was kept out.

Attempt 2, in this version: the same form with one repair of the loop
bench, built and judged together. The bench read a pulse's move as the
control's change from 0.2 ns before the reference edge to 1.0 ns after it,
and the control then still falls as C2 and C3 give the earlier pulses'
charge to C1 (R1 C2 about 1.9 ns and R3 C3 about 1.8 ns at tt, against the
1.2 ns window), so near zero error the earlier pulses outweighed the
judged one. The bench now reads each pulse's move from the charge it leaves
on the filter, C1 v(z) + C2 v(cp) + C3 v(vp) a side, differential, over
C1 + C2 + C3: only the pump changes that sum. The judging threshold of
3 ps, the count of more than half and the rule of no wrong cycle are as
before. On the ss run of this version (signoff sim) the ten errors were
23.85, 21.38, 16.93, 11.92, 7.34, 3.43, 0.54, -1.58, -3.03 and -3.98 ps,
and the moves read from the charge +0.0372, +0.0339, +0.0280, +0.0210,
+0.0145, +0.0088, +0.0044, +0.0010, -0.0013 and -0.0029 mV, where the
control's change gave +0.5431, +0.3822, +0.2193, +0.1070, +0.0354,
-0.0103, -0.0344, -0.0469, -0.0518 and -0.0515 mV. The charge changes sign
between -1.58 and -3.03 ps, near the nominal pump's static phase error at
ss (-1.49 ps, pump bench). It judged 8 cycles with none
wrong and locked (settled to -0.41 ps in 293.1 ns, agreement 8.49%, 8
slices at 3.73 GHz/V, ratio 1.065). By hand the loop bench locked at tt
(band 3, 5.78 GHz/V, 5 slices, 7 judged, 0 wrong, settled to +0.02 ps in
277.1 ns) and at ff (band 7, 6.12 GHz/V, 5 slices, 7 judged, 0 wrong,
settled to +0.26 ps in 221.1 ns). The rows band_coverage_crossings and
channel_2ghz_crossings gave 2 to 8 and 3 to 13 over the twelve crossings
(signoff sim), met. The judgement by sign, read from the charge, is still
not the judgement against the model (signoff/pending,
cr8_ten_cycle_judgement).

The model bench's fit of the 4.0 GHz band stops at the first band within
80 mV of mid-window. With that form at ff, started from band 4, it stopped
at band 4 at -79.4 mV, where the V-to-I's cold low side gives 11.1 GHz/V,
and the phase margin came to 40.7°; started from band 7, where the loop
bench's search found 4.0 GHz at +32.5 mV, it gave 6.00 GHz/V and 56.9°.
The start bands of the model, loop and pump benches follow the bank, so
they move with it.

2.17 The ring in the wake, and the static phase error's mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The datasheet and the README stated two things that the circuit does not
bear out.

The ring's hold in the wake. On standby exit the logic restarts the bias
and the V-to-I at once and keeps run low for the 8 reference cycles of the
wake. The documents said that the ring stays held through the wake and
starts in phase with the reference at the release. With run low and the
V-to-I running the holds lose to the starved drive, and the ring runs at
about its full frequency at tt, ss and ff; div2 is held by run, so the
counter gets no clock and keeps the count at which it stopped. This comes
from runs of the ring with the V-to-I on and run low that are not among the
project's benches; they were not rerun in this version. Cause: the ring's
hold on run was sized to beat its latches with the V-to-I off, and no bench
ran the wake on transistors. The model holds its ring still through the
wake and restarts it 30 ps after run rises, so the model bench's relock
(143.7, 147.7 and 143.7 ns at tt, ss and ff) is for a held ring. A fitted
model in which the ring runs through the wake and the counter keeps its
count gave 224, 268 and 212 ns at tt, ss and ff, worst of M = 5 and 8 and
four exit phases, against 140 ns at tt with the ring held, inside the
400 ns limit; it is not a bench of the project and was not rerun here. Fix:
none built yet. The datasheet (sections 4.5, 5 and 6), the README and the
design review (RR-10) now say that the ring runs, and signoff/pending keeps
it (dr19_dr23_ring_hold).

The static phase error's mismatch. The datasheet said that the static phase
error meets its limit at every corner, and the README gave its figure with
no condition. The specification's mismatch is 15 mV σ on every device, but
the signed-off pump bench puts it on the leaf cells alone. With delvtrand
on every device of cp.spice as well, section 2.11 gave 31.71 and 32.79 ps
at tt and ff against 25 ps. Cause: the condition of the bench was left out
of the figure. Fix: the datasheet and the README give the condition, and
signoff/pending lists the row as unmet beside cr5_parent_mismatch, under
the project's key static_phase_error_every_device. Under the row's own key
(clewlock:spec:static_phase_error) the clean-clone CI run failed, because
signoff judges the bench with mismatch on the leaf cells, whose row passes,
and refuses a pending row with nothing failing under it.

3. Limits not met
-----------------

No limit has had three recorded attempts yet. The attempts so far are listed
below with what was tried and the figure it gave.

- lock_typical is met again at tt with the stricter judgement (signoff run):
  the ten-cycle run started 25.0 ps off, counted 16 in all ten cycles and
  corrected with the right sign in the 8 cycles judged. Two earlier tries of
  this bench at tt started 41.7 and 41.8 ps off, because the whole deck's
  first divided edge comes 21.8 ps after the held run's. The reference then
  followed that lag; the lag is gone with the settling run started at the lock
  control (section 2.4).
- lock_corners. Attempt 1 (first loop): ss reached no 4.0 GHz band and the
  ff whole deck stopped. Attempt 2 (signoff run): at ss no band reached
  4.0 GHz, and at ff the tuning run stopped with timestep too small at the
  bias enable. Attempt 3 (the redesigned ring, by hand): ss reaches 4.0 GHz in
  bands 0 to 2, the loop bench at ss judged no lock only because its start
  was 32.0 ps off against 30 ps (aimed at 25 ps; now aimed at 20 ps), and at
  ff the tuning run still stops at xbias.enb even at a 1 ps step. Attempt 4
  (tuning run from the standby point, held point from a typical guess, by
  hand at ff): the tuning run and the held operating point go through, and
  the held run stops at its first source breakpoint after 2.9 ns (section
  2.4). Attempt 5 (smooth control edges at ff, loop bench by hand at ss and
  ff): locked 1 at ss and ff, met, with 76 CPU-minutes at ff.
- band_coverage and quadrature_error. Attempt 1 (ring bench, by hand): the
  fixed capacitor went from 12 to 5 fF and the V-to-I floor to 3.5 times its
  bias, and band 1 reached only 3.76 GHz at ss. Attempt 2: 2 fF of fixed
  capacitance, and bands 0 and 1 reached 5.25 and 4.35 GHz at ss, but KVCO
  doubled. Attempt 3 (this design): the same ring with 7.5 kΩ of
  degeneration a side in the V-to-I and dummy tap loads gives 5, 2 and 5
  adjacent bands at tt, ss and ff and 0.58° of quadrature error at tt before
  mismatch; its 20 tuned seeds ran at tt in signoff sim, and ss and ff come
  with the sign-off. In the signoff run seed 18 latched at tt, seeds 18 and
  20 at ff, and seed 2 at ss found no band for 4.0 GHz, so no quadrature
  figure came. Attempt 4 (ring bench by hand at tt, ss and ff): the latch fed
  from its own starve devices, a quarter of the drive's fins, so the drive
  beats it at any current. No seed latched, but the ring ran faster at low
  current, ff band 15 bottomed at 2.20 GHz and no band reached 2.0 GHz there;
  a V-to-I floor of 2.5 in place of 3.5 times its bias brought ff back to 3
  adjacent bands (tt 5, ss 2). The quadrature error over the seeds was 3.14°
  σ and 9.79° worst at tt and 2.59° σ and 7.67° worst at ss, and seeds 18 and
  20 reached no band for 4.0 GHz (seed 18 1.44 GHz at +0.2 V in band 4 at
  tt). Attempt 5 (ring bench by hand at tt, the rail-fed latch): every
  matching device of the bias block repeated four times. No seed latched and
  seed 18 tuned, but seed 19 reached no band (its tuning gain fell to about
  1 GHz/V, band 7 4.21 to 4.26 GHz over 53 mV), the error was 3.11° σ and
  10.4° worst over 19 seeds, and the band ranges at ss gave only 1 adjacent
  band. Both were taken back. The spread of about 3° σ comes from the stage
  and tap devices whatever the latch, so the worst of 20 seeds lies near
  three σ, above 6°; more repeats in the stages and taps are the next
  attempt. Attempt 6 (the ring of attempt 4 with the old bias, the holds of
  section 2.10 and starts from each run's own held point, signoff sim at
  every corner): no seed latched and every seed tuned, and the error was
  11.48°, 9.86° and 17.98° worst and 3.13°, 2.88° and 3.89° σ at tt, ss and
  ff, but the bench took four to ten times its CPU budget, so it is kept out
  (section 2.12). Best: no figure; 9.79° over the running seeds at tt
  (attempt 4).
- static_phase_error and reference_spur. Attempt 1 (pump bench, by hand):
  6.10 ps over two seeds at tt, -83.1 dBc. Attempt 2 (signoff sim over 20
  seeds): 15.31, 16.18 and 15.51 ps and -68.0, -82.1 and -58.2 dBc at tt, ss
  and ff, met. Both put mismatch on the leaf cells alone, as the pump bench
  still does (17.57, 18.23 and 19.22 ps on this version, signoff sim).
  Attempt 3 (section 2.11, mismatch on every device as specified, eight
  slices, signoff sim over 20 seeds): 31.71 and 32.79 ps at tt and ff, ss
  not run, unmet (section 2.17). Best with mismatch on every device:
  31.71 ps at tt.
- relock_after_standby. Attempt 1 (model bench, by hand at tt): the relock run
  slowed to a crawl near 5 µs. Attempt 2 (gear integration, signoff sim):
  122, 162 and 134 ns at tt, ss and ff, met; in the signoff run ff was voided
  by the printed retry (section 2.4), and with ff at 1 ps from the start
  ``signoff sim`` gave 134.0 ns there, met. Attempt 3 (the model's pump on
  the measured charge per ps, signoff sim at each corner): 302, 242 and
  130 ns, met, with the cause of the longer relock at tt and ss not traced.
  This version, with the ring released with the counter over eight exit
  phases: 143.7, 147.7 and 143.7 ns (signoff sim), met. Every one of these
  is for a ring held through the wake, which the transistor ring is not
  (section 2.17).
- model_agreement. Attempt 1 (loop bench at tt): 45.3%, and 45.9% in signoff
  run, from the settling run's start error. Attempt 2 (settling run started at
  the lock control, by hand): 4.67% at tt and 9.03% at ss; no figure at ff.
  Attempt 3 (the ff loop bench running, by hand): 4.72%, 9.06% and 1.98% at
  tt, ss and ff, met.
- The C1 fault (C1 a decade low) is not caught: the relock run gave 258, 270
  and 134 ns at tt, ss and ff by hand, inside 400 ns, because the relock
  starts with band and held charge kept and C1's change acts mostly on
  settling after that. With the model's pump on the charge per ps it gave
  258, 258 and 154 ns (model bench by hand on the patched copy), against 302,
  242 and 130 ns without the fault.
- The detector's reset on-time is inside the planned 55 to 110 ps at every
  corner, with 0.09 ps to spare at ff.
- Icp spread: 24.4% σ over two seeds at tt against 5%, and 40.9, 33.9 and
  46.3% σ over 20 seeds at tt, ss and ff (pump bench, signoff sim). The bias
  block's single-device mirrors set most of it.
- band_coverage_crossings and channel_2ghz_crossings. Attempt 1 (section
  2.16): a wider V-to-I range and a longer bank gave at least 2 adjacent
  bands and 3 bands at 2.0 GHz at every crossing by hand, but the loop bench
  at ss judged a wrong sign, so it was kept out. Attempt 2 (section 2.16):
  the same form with the loop bench reading each pulse's move from the
  filter's charge: 2 to 8 adjacent bands and 3 to 13 bands at 2.0 GHz over
  the twelve crossings (signoff sim), met, and the loop locked at tt, ss
  and ff.
