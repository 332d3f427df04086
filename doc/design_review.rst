.. =============================================================================
.. design_review.rst  design review findings and their coverage
.. =============================================================================

Design review
=============

The block plan was reviewed before design work by reviewers who had no part
in it and were given only the requirements and the plan. They worked concrete
cases through it by hand and reported faults that they could show. The plan
was fixed and no requirement was eased. The findings are listed below with the
test or run that covers each. Where that run comes with later work, the table
says so.

1. Review of the plan
---------------------

The table gives each finding, its failing case, its severity, the fix that is
now in the design, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - C3 nearly as large as C2 put the real poles at 20.8 and 167 MHz. With
       the half-period sampling delay the margin was 42° at tt and 35.5° at
       ss, and a 100 ps phase step overshot by 28 to 43%.
     - Risks lock at every corner, model agreement and relock.
     - C3 far below C2 (R1 1.2 kΩ, C1 100 pF, C2 1.6 pF, R3 6 kΩ, C3 0.3 pF
       with the V-to-I input). Icp comes from a resistor reference, so Icp·R1
       holds over the resistor corner.
     - The loop bench prints fc and phase margin from the measured KVCO and
       Icp at its corner (fc_mhz, phase_margin_deg), and its phase-step run.
   * - DR-2
     - Lock on four 64-cycle count windows could release the output no
       earlier than 1.02 µs after standby exit, against 400 ns.
     - Blocks relock after standby.
     - Lock is qualified on phase (UP and DN narrower than τ + 20 ps for 16
       cycles). Count windows serve band search and loss of lock.
     - The model bench's relock run (model.relock_ns) with the logic in
       d_cosim, and the logic bench's standby cases.
   * - DR-3
     - The CMFB returned its branch mismatch into the held filter (25 to 30 mV
       at 2.5σ in 10 µs), and the PFD's UP flop stayed set through standby and
       gave a 4 ns kick at exit.
     - Blocks relock after standby.
     - In hold the slice sources are off, series switches isolate the filter
       and the CMFB return is opened. The PFD is cleared through standby.
     - The pump bench's hold-leakage run over its mismatch seeds
       (pump.hold_leak_na), which the model bench measures again and feeds to
       its relock run.
   * - DR-4
     - One replica leg a side set the NMOS bias of all eight slices, so its
       mismatch did not average (worst of 20 seeds about 38 ps).
     - Blocks static phase error.
     - A replica leg in every slice and τ of 60 to 80 ps.
     - The pump bench's static phase error over 20 fixed seeds
       (pump.static_phase_error_ps).
   * - DR-5
     - With equal capacitance steps the top two steps make 1.40, above a fine
       range of 1.30, so at ss the 3.5 GHz channel sat in one band only.
     - Blocks band coverage.
     - A fine range of 1.45 at every corner, or redundant bank weights near
       0.29, 0.34, 0.79 and 1.79 × C0 with a fine range of 1.35.
     - The ring bench's coverage from the real steps (ring.bands_covering)
       in the sign-off at every corner: 5, 2 and 5 adjacent bands at tt, ss
       and ff before the sign-off run (signoff sim at tt, by hand at ss and
       ff).
   * - DR-6
     - A 90° spacing spans two half-stage delays, so σ is 1.22 times the stage
       σ, and the output path and the divider tap add more.
     - Blocks quadrature error.
     - Every delay device repeated, repeated output stages, and the same tap
       load on every phase.
     - The output path's mismatch run (24 copies, 0.59° σ a spacing at tt),
       and the ring bench's quadrature over 20 tuned seeds
       (ring.quadrature_error_deg) in the sign-off at every corner.
   * - DR-7
     - A counter on the 250 MHz reference aliases the divided clock, so bands
       20% fast and 20% slow read the same count.
     - Blocks the logic bench and the calibration-failure case.
     - The counters run on the divided clock, with windows synchronised from
       the reference and results returned by handshake.
     - The logic bench's searches from above and from below, and div2_toggle
       (divides up to 25 GHz at every corner). The flow's slack on the divided
       clock is later work.
   * - DR-8
     - After the last reference edge the PFD holds DN and the ring slows, so
       seven divided cycles last 8.35 reference periods. The 4-cycle rule
       also raised loss of reference during a search with a low reference.
     - Blocks gating after reference loss.
     - The pump holds at the first divided edge that finds DN still set. The
       4-cycle threshold applies only while locked, 64 cycles while searching.
     - The logic bench's reference-loss cases and its case with a reference
       outside every band. The gate bench's gating_periods is later work.

2. Second review and review of the changed plan
-----------------------------------------------

A second review of the plan, by reading only, found five more faults, and the
plan that carried their fixes was reviewed once more. The table gives the ten
findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - With 22 ps of static phase error, which the specification accepts,
       UP or DN is τ + 22 ps wide, so a τ + 20 ps rule never locks. Logic
       clocked at 1 to 4 ns cannot time 20 ps, and τ moves from 55 to 110 ps
       over the corners.
     - Blocks relock and every use of locked.
     - lockdet, a transistor leaf whose delay devices copy the detector's
       reset path, flags a cycle whose UP or DN outlasts τ + 40 ps. Lock is
       16 unflagged cycles in a row.
     - The pump bench's lockdet runs at every corner and seed (25 ps never
       flagged, 60 ps always, a missing pulse always), and the model's
       lockdet fitted to the measured window.
   * - DR-10
     - At power-up both filter sides sit at 0 V and the held pump cannot
       move them. After a reset from lock the held filter keeps up to 0.2 V
       of differential, and the search picks a band for it.
     - Blocks coverage in use, relock and start-up.
     - Preset switches tie both pump outputs to a buffered VCM before every
       band search and are released with the pump still held.
     - The pump bench's start-up run from discharged capacitors and from a
       held 0.2 V differential, and the logic bench's searches after a reset
       from lock and after a channel change.
   * - DR-11
     - A ring left 12% fast sets DN, and the next divided edge finds DN still
       set, so the reference-loss hold fires with the reference present and
       nothing releases it.
     - Blocks lock in use.
     - The DN hold is armed only while locked and released at the next
       reference edge unless ref_lost has set.
     - The logic bench's case that sweeps the starting phase with a fast
       ring.
   * - DR-12
     - A ring limited at 3.96 GHz counts 63 or 64 in 64 cycles, so it slips
       a cycle every 100 reference cycles while locked stays high, and a
       reference that returns 2 ns out of phase reopens the gate before
       relock.
     - Blocks gating in use.
     - locked falls on ref_lost or after 4 flagged lockdet cycles in a row,
       and release needs a fresh 16-cycle qualification.
     - The logic bench's cases of a ring pinned 1% slow and of a reference
       returning 2 ns out of phase.
   * - DR-13
     - A write of M = 8 while locked at 2.0 GHz leaves the old band, whose
       range ends at 2.9 GHz, and a loss of lock or an interrupted search
       leads nowhere.
     - Blocks the channel plan in use.
     - A change of M gates, holds, presets, restarts the counter and runs the
       search. A loss of lock that lasts 256 cycles, or a window edge, does
       the same, and standby entered mid-search ends in a full start-up.
     - The logic bench's channel change 2.0 to 4.0 GHz and back, and its
       standby entered mid-search.
   * - DR-14
     - In standby the detector is cleared, so no cycle is flagged and locked
       would qualify while the bias ramps at exit.
     - Would measure relock falsely.
     - lockdet also flags a cycle that lacks either pulse, qualification
       counts only with the loop closed, and locked is cleared on standby,
       preset and a change of M.
     - The pump bench's missing-pulse case and the model bench's relock run,
       which checks the phase error when locked rises.
   * - DR-15
     - A register write of standby with M unchanged counted as a channel
       change, and a new M written in standby started a search with the ring
       stopped.
     - Blocks relock after standby.
     - Only a change of M acts, and an M written in standby or during a
       search acts at exit or at the search's end.
     - The logic bench's cases of a standby write with M unchanged and of a
       new M written in standby.
   * - DR-16
     - The counter restarted on the first reference edge after exit while
       the starving current still ramped, losing up to 3.9 ns of phase.
     - Risks relock where fc is lowest.
     - The detector stays cleared and the counter in restart until the bias
       is ready and the ring runs, then the counter restarts on a reference
       edge.
     - The logic bench's standby cases hold the counter in restart for 8
       reference cycles, and the model bench's relock run (122, 162 and
       134 ns at tt, ss and ff, signoff sim) with the bias restart measured
       at 4.32, 5.57 and 2.79 ns.
   * - DR-17
     - A fine range of 1.45 over ±0.2 V is about 1.32 over ±0.15 V, below the
       1.40 that binary steps need.
     - Would block coverage.
     - Coverage is required inside ±0.2 V, and drift after calibration starts
       a new search at a window edge.
     - The ring bench prints the smallest fine range over ±0.2 V
       (ring.fine_range_min): 1.61, 1.32 and 1.92 at tt, ss and ff (signoff
       sim at tt, by hand at ss and ff), with coverage counted inside the
       window.
   * - DR-18
     - When the reference stops, locked is a flop on ref_clk and stays high,
       and a standby requested then has no clock.
     - Blocks gating and relock in use.
     - ref_lost clears locked and gates the output asynchronously, standby
       requested while ref_lost is set runs on the divided clock, and
       standby has priority when the reference returns.
     - The logic bench's cases of reference loss followed by standby and of
       the reference returning with standby requested.

3. Review of the first loop
---------------------------

The first loop that locked at tt was reviewed on its netlists, benches and
waveforms, and its pump, ring and loop benches were run again on separate
decks. The table gives each finding with its fix and the run or test that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - LR-1
     - 13 of 14 leaf sheets were written by a program, with no wires.
     - The sheets are the sources. Every leaf is drawn by hand with wires and
       a reason beside each device or group, and the generator, its test and
       its make target are gone. lockdet was the last to be redrawn, and its
       netlist came out the same as before to the byte.
     - Reading the sheets and comparing each redrawn netlist with the old one
       device by device.
   * - LR-2
     - The settling run started from uic with vdd at 0 V, and the supply step
       lifted the bias gate to 1.05 V, so the pump pumped nothing for about
       100 ns after the step. The 361 ns settling figure was void.
     - Every run starts from an operating point or presets every node,
       supplies included.
     - The loop bench, which prints ibias_cp, gate_p, gate_n and vcm before
       the step and fails when one is off its operating value.
   * - LR-3
     - The bias slewed back for about 100 ns after its enable.
     - A start-up path and slew current.
     - The ring bench's restart run (ring.bias_restart_ns and
       bias_above_supply_mv): 4.96, 7.06 and 3.00 ns at tt, ss and ff and
       9.68 ns at slow-cold, at most 16.4 mV above the supply.
   * - LR-4
     - Hold pulled the replica servo's output to 0 V, so the sinks were
       starved for about 15 cycles after every release.
     - A series switch disconnects the amplifier in hold, and its gate
       capacitor keeps the level.
     - The pump bench's hold-release run, net charge per cycle from the
       first cycle.
   * - LR-5
     - The NMOS-only CMFB return dropped 29 mV at slow-cold.
     - Transmission gates for every mid-rail switch.
     - The pump bench at tt and ss. cp_current at the crossings is not run.
   * - LR-6
     - With the real bias and loads the ring missed 4.0 GHz at ss and
       slow-cold and 2.0 GHz at fast-hot-low.
     - Less fixed capacitance and a V-to-I floor that does not follow the
       resistor corner.
     - The ring bench with the real bias and tap loads, in the sign-off at
       every corner (band edges of all 16 bands), and by hand at slow-cold
       (ring bench --crossing): bands 0 and 1 reach 4.0 GHz at ss and
       slow-cold, bands 14 and 15 reach 2.0 GHz at ff. Fast-hot-low is not
       run.
   * - LR-7
     - div2 on ph0 alone gave 4.7° of quadrature error before mismatch.
     - The same load on all eight taps, with dummy dividers and gates inside
       the ring.
     - The ring bench's quadrature before mismatch (0.58° at tt in signoff
       sim) and over 20 tuned seeds in the sign-off.
   * - LR-8
     - The lock judgement could pass unlocked.
     - The final error is bounded by the static phase error limit, ten counts
       are required, and most cycles must be judged with no wrong sign.
     - Known-answer tests of the judgement (tests/test_loopbench.py).
   * - LR-9
     - A missing ngspice skipped, the model kept weaker copies of the
       measures, and the slip test cut its slip off.
     - A missing tool fails, clewlock.measure is the one measurement module,
       and the slip test holds a real slip.
     - pytest.
   * - LR-10
     - Local nets of the parents carried no wire load.
     - A wire load on every local net of every parent.
     - Reading the netlists of the top, the counter, the pump and the ring.
   * - LR-11
     - VCM was 0.35 V at every corner, and a missing res_scale became 1.0.
     - VCM from the corner's bias, and a missing parameter fails.
     - Tests of the bench's context (tests/test_loopbench.py).
   * - LR-12
     - docutils reported two malformed tables in the datasheet.
     - Valid tables, each figure with its run and source.
     - Building the documents (tests/test_docs.py).
   * - LR-13
     - 2 ns of the whole deck at ff stopped with timestep too small.
     - A 1 ps maximum step, the tuning run from the standby point, the held
       point from a typical-model guess and smooth control edges.
     - The loop bench at ff, by hand: the tuning run, the held run, the
       whole deck and the settling run go through, and the loop locks.
   * - LR-14
     - The CMFB return's branch mismatch set about 10 ps σ of static phase
       error.
     - A return whose branches differ by under 50 nA σ.
     - The pump bench over 20 seeds in the sign-off (15.3, 16.2 and 15.5 ps
       worst at tt, ss and ff in signoff sim), and the CMFB fault in the
       sign-off.
   * - LR-15
     - The mirrors to the slices gave Icp 33% σ.
     - Low gm/Id and repeated instances in the mirrors.
     - The pump bench's Icp spread over its 20 seeds (pump.icp_spread_pct):
       40.9, 33.9 and 46.3% σ at tt, ss and ff (signoff sim), open in
       signoff/pending.
   * - LR-16
     - The ten-cycle run was not in lock (0.51% fast, gate_p recovering,
       phase error walking from +81 to -111 ps).
     - The run starts in lock from a static lock point with the pump's bias
       at its operating value.
     - The loop bench, which prints and checks the starting frequency and
       phase errors (-0.036% and +25.0 ps at tt in signoff run).
   * - LR-17
     - The loop gain used the static Icp, 5 to 12% below the delivered
       charge.
     - The measured charge per ps of phase error at the corner, lag and lead.
     - The loop bench's pump gain run and its fc and phase margin, and the
       model bench, whose model pump carries the same measured charge.

4. Review of the corners and of the plan changed for them
---------------------------------------------------------

A review of the design at every corner (CR-1 to CR-16) and a review of the
plan changed for its findings (DR-19 to DR-23) gave the findings below. The
table gives each with its failing case, the fix, and the run or test that
covers it in this version. Where the fix is not built yet, the table says so
and the item is open in signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 32 30 32

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - CR-1
     - The pump's pulses leave up to 700 nA of common-mode current over the
       seeds, and the resistor return delivers under 100 nA, so the common
       mode would leave the output range about 100 µs after lock. Every
       bench pins the common mode for under 0.5 µs, so none saw it.
     - The systematic charge removed at its source, and a return of at least
       ±1.5 µA a side from high-impedance current outputs.
     - The class-B return of RR-8 is built. The charge removed at its
       source, a pump bench figure of the return's capacity and a long
       common-mode run are not: signoff/pending, cr1_common_mode_return.
   * - CR-2
     - A ring stays latched after its release when the bias chain's
       mismatch starves its V-to-I (seed 18 at tt and ff).
     - The latch fed through its own starve devices, and the bias block's
       single mirrors and the V-to-I's masters repeated with degeneration.
     - Not in this version: signoff/pending, ring_seed_18_dead. A start-up
       check of every seed was built and run (design failures, section 2.8),
       and the latch fed through its own starve devices left no seed latched
       at tt (section 2.10), and none at ss and ff (section 2.12).
   * - CR-3
     - The quadrature spacing spreads 2.5 to 3.4° σ over the seeds.
     - About four times the instances in the starve devices and taps.
     - The ring bench's quadrature over its 20 seeds; the row has five
       recorded attempts and its next one waits until the rest of the
       specification is built (signoff/pending, quadrature_error).
   * - CR-4
     - The ring bench's start drops every operating-point name that holds
       '#', so the devices' inner nodes start at 0 V and the first step is a
       kick.
     - Runs from the held operating point, released by a real run edge.
     - Not in this version: signoff/pending, cr4_ring_start. It was built and
       run with the ring's hold (design failures, sections 2.8, 2.10 and
       2.12).
   * - CR-5
     - The single 5-fin bias mirrors set an Icp spread of 34 to 46% σ; the
       pump parent's own devices carry no mismatch.
     - One mirror step from the bias amplifier to the slices with repeated
       instances, and mismatch on every device of the parents.
     - The pump bench's Icp spread over 20 seeds (pump.icp_spread_pct), open
       in signoff/pending (pump_icp_spread, cr5_parent_mismatch). Two
       one-step mirrors were built and run (design failures, sections 2.8
       and 2.9); the second met the spread at every corner but stopped the
       loop bench's start in lock, and the third (section 2.10) met it at tt
       but found no operating point at ff. Mismatch on the parent alone took
       the worst seed at ff to 32.79 ps (section 2.11).
   * - CR-6
     - lockdet's window is about τ/4 beyond τ, with no absolute term, so a
       25 ps error is flagged at ff.
     - An absolute window near 40 ps from a starved delay and symmetric
       arbiters.
     - The pump bench's lockdet verdicts over its seeds; open in
       signoff/pending (lockdet_window_narrow). A drawn lockdet with an
       absolute window was run by hand (design failures, section 2.8).
   * - CR-7
     - The pump bench enables 8 slices where the loop enables 6 at tt and ff.
     - The pump bench runs the slices that the product enables, as the loop
       bench does.
     - The pump bench, which takes the band that the loop bench chooses and
       enables all eight slices as the logic does (16.01 and 16.29 ps worst
       over 20 seeds at tt and ff, signoff sim). The loop bench keeps its own
       count (RR-2).
   * - CR-8
     - A count of 16 and the sign of the control's move cannot tell lock from
       no lock.
     - The ten cycles judged against the model started at the measured error
       and frequency; the oscillator of the settling run driven by the
       V-to-I's current.
     - Not in this version: signoff/pending, cr8_ten_cycle_judgement. A
       comparison of the tt ten-cycle record with the model is in the design
       failures, section 2.7, and the judgement built and run at tt and ss in
       sections 2.9, 2.10 and 2.12. Applied by hand to this version's runs it
       met at tt and ff and missed at ss, traced to the start frequency,
       taken over an odd number of ring periods that alternate by 0.8 ps and
       before the ring has settled (section 2.13).
   * - CR-9
     - The ten-cycle run starts before the ring has settled, and uic leaves
       the devices' charges unset, so preset nodes jump at the first step.
     - Operating points with .ic and no uic; a held run checked by its
       settled frequency.
     - Not in this version: signoff/pending, cr9_uic_starts. The starts
       built and run at tt and ss are in the design failures, sections 2.9
       and 2.10, and at every corner in section 2.12, with the held deck's
       stop at ff with a 2.5 ps step.
   * - CR-10
     - Relock depends on the reference's phase at wake (434 ns at one phase at
       M = 5).
     - The ring's hold and the counter's restart released together on a
       reference edge, judged over eight wake phases at M = 5 and 8.
     - The model bench's relock runs, one at M = 8 and one at M = 5, each
       leaving standby at eight phases of the reference: worst 143.7, 147.7
       and 143.7 ns at tt, ss and ff (signoff sim of this version, a ring
       held through the wake, RR-10), against 298, 238 and
       126 ns at one phase and M = 8 before. The figure is printed, with its
       false lock flags, even when no lock comes.
   * - CR-11
     - Three missing reference edges while locked slip a cycle, with locked
       and gate_en high.
     - The PFD stays cleared while the pump is held. The DN hold's 2 ns of
       current still moved the ring by up to 466 ps before the pump held, so
       the DN hold also gates the output at once and clears locked.
     - The logic bench's case of three missing reference edges while locked
       (missing_edges), which checks that pfd_clear covers every hold, that
       no output pulse lies more than 60 ps off its locked offset and that
       the loop relocks without a band search.
   * - CR-12
     - A gap between two bands restarts the search for ever; band 0 is
       refused from its count at zero control; a ring stopped after standby
       is never flagged.
     - One failed-lock rule, end bands refused only beyond their fine range,
       wake counted in divided edges.
     - The logic bench's cases band_gap (ends in cal_fail after the other
       band is tried once), band0_inside (locks in band 0 at +0.193 V) and
       band0_outside (cal_fail), and dead_ring, in which a ring that stays
       stopped after standby leads to a full start-up whose search ends in
       cal_fail.
   * - CR-13
     - Standby in the cycle of lock releases 32 output cycles.
     - The standby pin and the CTRL standby bit gate the output at once.
     - The logic bench's case that raises standby 1.5 ns before the edge that
       declares lock (standby_at_lock): locked, which drives the output
       gates, never rises and no output pulse appears before the exit.
   * - CR-14
     - The loop gain read typed filter values, so with C1 a decade low it
       still gave 62°, and the relock's decay does not depend on C1.
     - Filter values from the lpf netlist at the corner in the loop and model
       benches; the model bench prints the phase margin as a row of the
       project's own configuration (phase_margin, at least 50°); R1 a decade
       low as the planted fault; C1 a decade low kept as a listed miss.
     - The phase_margin row (55.25°, 60.32° and 56.85° at tt, ss and ff,
       signoff sim); the R1 fault, with which the loop never
       locks and the model bench prints its 1.5 µs relock bound at every
       corner (signoff sim on the patched copy); tests of the netlist reader
       in tests/test_loopgain.py. C1 stays listed in signoff/pending.
   * - CR-15
     - The sign-off took about 390 CPU-minutes and 114.7 minutes of CI
       against 120; the CMFB fault reran the 20-seed pump bench at three
       corners.
     - Faults on short rows; sub-runs side by side; time limits of twice a
       bench's CPU; the ff step and the ring's per-seed check.
     - The CMFB fault now fails the project's row static_phase_error_window
       on the short pumpedge bench (39.2 ps against 2.83 ps at tt, signoff
       sim); the loop bench's ten-cycle and settling runs run side by side;
       each bench's CPU and the CI run's wall time in the datasheet. The ff
       step and the ring's per-seed check are open (signoff/pending,
       ci_two_core_time). The ff deck's stop at 2.5 ps was traced by hand
       over eleven runs to the counter's kit gates switching after a count,
       with no single device found (design failures, section 2.14), and a
       cost round of the ring bench at tt gave 1231 CPU-s (section 2.12).
   * - CR-16
     - benches/bias_dc.sp no longer ran; d_cosim's output bits 31 and 32
       read wrong; the V-to-I's bias follows the resistor.
     - The deck mended and every deck run by make benches; a 32-bit vector;
       a resistor-free V-to-I current.
     - make benches at tt (every deck ran); the logic bench, whose output
       vector is 32 bits (cal_fail read as a STATUS bit, gate_en dropped
       because locked drives the gates) and which checks reg_rdata whole. The V-to-I current is open (signoff/pending,
       v2i_current_follows_resistor).
   * - DR-19
     - The wake count looks for divided edges from a counter held in restart.
     - The ring held in a fixed state and released with the counter on a
       reference edge; no divided edge within two periods leads to a full
       start-up.
     - The logic bench's cases wake_release (run and restart on the same
       rising reference edge, first divided edge one period later) and
       dead_ring. The transistor ring's hold against the running V-to-I
       fails (RR-10; signoff/pending, dr19_dr23_ring_hold).
   * - DR-20
     - A resistor return strong enough for CR-1 leaks charge between the
       sides: 46 ps at the window edge.
     - A return of high-impedance current outputs, under 0.75 µS a side.
     - The class-B return of RR-8, about 0.1 µS a side (DC sweeps by
       hand). The static phase error at both window edges is the pumpedge
       bench's row static_phase_error_window.
   * - DR-21
     - The band search and loss of lock answered one failure with two
       actions, and nothing cleared the failure count.
     - One failed-lock rule for every closing, cleared at lock.
     - The logic bench's cases drift_hot and drift_cold (a locked loop driven
       past each window edge searches again, relocks and sets no cal_fail),
       and the cal_fail cases above.
   * - DR-22
     - The loop bench needs about 38 CPU-minutes a corner against 25.
     - The held start judged by its settled frequency; the loop bench
       budgeted at 35 a corner.
     - The loop bench's CPU at each corner in the datasheet; open in
       signoff/pending (loop_bench_cpu).
   * - DR-23
     - A counter restart sampled on its own clock cannot be aligned finer
       than T/M.
     - The ring held with its current flowing and released in phase with
       the reference together with the counter.
     - The logic's release and the model's held ring and counter, judged by
       the model bench's relock over eight exit phases at M = 5 and 8. The
       transistor ring's hold against the running V-to-I fails (RR-10), and
       the measured restart delay is open (signoff/pending,
       dr19_dr23_ring_hold).

5. Review of the corner repairs and of the plan changed for them
----------------------------------------------------------------

A review of the design after three landings of the corner repairs (RR-1 to
RR-7) and a review of the plan changed for its findings (DR-24 to DR-26) gave
the findings below. The table gives each with its failing case, the fix, and
the run or test that covers it in this version. Where the fix is not built
yet, the table names its key in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 32 30 32

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - RR-1
     - Standby on the result edge of a count leaves band_valid set, so the
       exit wakes into a band that the search would not choose.
     - band_valid set only where the search ends.
     - Not in this version: signoff/pending, rr1_band_valid_result_edge.
   * - RR-2
     - The loop and pump benches enabled round(8 × 3.5 / KVCO) slices, a
       count that the product never sets.
     - Every bench runs the slices that the logic enables, all eight at
       4.0 GHz.
     - The pump bench at every corner with all eight slices (signoff sim,
       datasheet section 4.3). The loop bench with all eight ran at tt, ss
       and ff (signoff sim), but at ff its ten-cycle run judged five of ten
       cycles where more than half must be judged, so it keeps its own count:
       signoff/pending, rr2_loop_bench_slices (design failures, section
       2.13).
   * - RR-3
     - Quadrature was taken before a seed had settled (6.8% off at
       slow-cold).
     - Each seed judged on its last periods agreeing, from the held point
       with a real run edge.
     - Not in this version: signoff/pending, cr4_ring_start. Built and run
       at tt (design failures, section 2.10) and at every corner (section
       2.12).
   * - RR-4
     - The range is not centred over the corners: one band from 2.0 to
       2.1 GHz at fast-hot-low, no band for 4.0 GHz for one seed at
       slow-cold.
     - A V-to-I current free of the resistor corner, repeated bias mirrors,
       and the end channels inside ±0.15 V of their chosen band.
     - Not in this version: signoff/pending, rr4_range_centred. A
       resistor-free current was built and run (design failures, section
       2.10).
   * - RR-5
     - The 2.0 GHz channel does not lock at ff with eight slices (39.0° of
       phase margin).
     - M slices at channel M, a 64-cycle rule at the window edge, every band
       in use measured by the model bench.
     - Not in this version: signoff/pending, rr5_channels.
   * - RR-6
     - No block senses the window edge in the analog top.
     - wincmp on the C1 nodes.
     - Not in this version: signoff/pending, window_edge_comparator.
   * - RR-7
     - The committed tuning plot shows an earlier ring.
     - Plots redrawn from the version they describe.
     - Not in this version: signoff/pending, rr7_tuning_plot.
   * - DR-24
     - Relock at four slices takes about 419 ns with a 5 mV droop.
     - Droop budgeted at four slices, relock judged at M = 4, 5 and 8.
     - Not in this version: signoff/pending, rr5_channels.
   * - DR-25
     - A 16-cycle rule at the window edge ends a closing that would lock.
     - 64 reference cycles at the edge before a closing ends.
     - Not in this version: signoff/pending, rr5_channels.
   * - DR-26
     - Both end bands inside ±0.15 V cannot be met with the redundant bank.
     - Both end bands inside ±0.2 V, the chosen band inside ±0.15 V.
     - Not in this version: signoff/pending, rr4_range_centred.
   * - RR-8
     - In lock the common mode sat 0.1 to 0.2 V above VCM, leaving no two
       adjacent bands at ss and ff.
     - A class-B transconductor return of about 1.5 µA a side.
     - The ring bench's row band_coverage_lock_cm.
   * - RR-9
     - At ff, 0.735 V, 125 °C no band reaches 2.0 GHz: the V-to-I's range
       narrows hot.
     - A wider V-to-I range and a longer bank.
     - Rows band_coverage_crossings and channel_2ghz_crossings at twelve
       crossings; the loop bench judges each pulse by the filter's charge.
   * - RR-10
     - With the V-to-I on and run low the transistor ring runs through the
       wake; the counter keeps its count.
     - Not built.
     - Open (signoff/pending, dr19_dr23_ring_hold); the relock figures are
       for a held ring.
