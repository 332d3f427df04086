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

1. Findings
-----------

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
     - Later work: the model bench's relock run with the logic in d_cosim, and
       a logic bench case that times lock from standby exit.
   * - DR-3
     - The CMFB returned its branch mismatch into the held filter (25 to 30 mV
       at 2.5σ in 10 µs), and the PFD's UP flop stayed set through standby and
       gave a 4 ns kick at exit.
     - Blocks relock after standby.
     - In hold the slice sources are off, series switches isolate the filter
       and the CMFB return is opened. The PFD is cleared through standby.
     - The pump's hold bench (drift at tt). Later work: the hold-leakage run at
       125 °C over the mismatch seeds and the model's relock run.
   * - DR-4
     - One replica leg a side set the NMOS bias of all eight slices, so its
       mismatch did not average (worst of 20 seeds about 38 ps).
     - Blocks static phase error.
     - A replica leg in every slice and τ of 60 to 80 ps.
     - Later work: the pump bench's static phase error over the mismatch seeds.
   * - DR-5
     - With equal capacitance steps the top two steps make 1.40, above a fine
       range of 1.30, so at ss the 3.5 GHz channel sat in one band only.
     - Blocks band coverage.
     - A fine range of 1.45 at every corner, or redundant bank weights near
       0.29, 0.34, 0.79 and 1.79 × C0 with a fine range of 1.35.
     - The ring's tuning bench at tt. Later work: the ring bench's coverage
       figure at every corner.
   * - DR-6
     - A 90° spacing spans two half-stage delays, so σ is 1.22 times the stage
       σ, and the output path and the divider tap add more.
     - Blocks quadrature error.
     - Every delay device repeated, repeated output stages, and the same tap
       load on every phase.
     - Later work: the ring bench's quadrature over 20 seeds at the gated
       outputs.
   * - DR-7
     - A counter on the 250 MHz reference aliases the divided clock, so bands
       20% fast and 20% slow read the same count.
     - Blocks the logic bench and the calibration-failure case.
     - The counters run on the divided clock, with windows synchronised from
       the reference and results returned by handshake.
     - Later work: the logic bench's band search above and below the target,
       and the flow's slack on the divided clock. The divide-by-2 bench checks
       the division at the top band's frequency now.
   * - DR-8
     - After the last reference edge the PFD holds DN and the ring slows, so
       seven divided cycles last 8.35 reference periods. The 4-cycle rule
       also raised loss of reference during a search with a low reference.
     - Blocks gating after reference loss.
     - The pump holds at the first divided edge that finds DN still set. The
       4-cycle threshold applies only while locked, 64 cycles while searching.
     - Later work: the gate bench's gating_periods at every corner and a logic
       bench case with a reference below every band.
