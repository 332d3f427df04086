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

3. Limits not met
-----------------

No limit has had three recorded attempts yet. The corners are open work, and
the figures that miss there are listed below for the next attempt.

- At ss the ring cannot reach 4.0 GHz (band 0 spans 3.18 to 3.61 GHz) and its
  fine range is about 1.14. At ff its gain is about 9 GHz/V against 3.7 GHz/V at
  tt. The cause is that the starving devices lose control at 125 °C, where the
  inverter devices limit the current, while at -40 °C the ring sits in its
  steep region. The resistor and capacitor corners move the gain the same way.
  The proposed fix is starving devices that dominate the stage current, a
  lower fixed capacitance with a wider bank, and a V-to-I gain that tracks the
  capacitor corner.
- In the loop bench at ff the whole deck stops at 1.9 ns with "timestep too
  small". At ss the bench stops at the band search, since no band reaches
  4.0 GHz.
- After a 100 ps reference step at tt the control barely moved for about
  80 ns before the loop corrected (settling run, 361 ns to settle within
  1 ps). The behavioural loop responds at once. The cause in the pump is not
  analysed yet.
- The detector's reset on-time is 104 ps at ss and 55 ps at ff, against 60 to
  80 ps planned at tt.
- Pump up/down match at ±0.2 V differential is +1.37% and -0.70% at tt, and up
  to 3% at ss and ff, against 1% planned.
