# clewlock behavioural model

## 1. Model top

clewlock_model (clewlock_model.spice) is a behavioural twin of the analog top, spice/clewlock.spice, with the same port list in the same order. A deck includes the lpf netlist (build/netlist/lpf.spice) and clewlock_model.spice, and loads ring_model.osdi, stepguard.osdi and edgeguard.osdi, which `make osdi` builds and clewlock/sim.py's .spiceinit loads. The filter is the real lpf netlist. Every other block is behavioural, as listed below.

| Block | Model |
|---|---|
| Ring and V-to-I | Verilog-A ring_model (ring_model.va). The phase is a node integrated with ddt. The band is read from band0 to band3 and sets f = f0 + kvco·vd + k2·vd² with vd = vp - vn |
| Bias and V-to-I restart | The starving current flows while bias_en and v2i_en are both high. It ramps as 1 - exp(-t/restart_tau) when both rise and decays with the same time constant |
| Ring hold | While run is low the ring stands still, its phase pulled to a fixed point restart_delay short of a rising edge, whatever phase it stopped at. When run rises the ring gives that edge after restart_delay, at the frequency of its starving current |
| div2 and counter | XSPICE flops and gates, gate for gate as spice/counter.spice, with div2 held in reset while run is low. m2..m0 carry M - 1 and N = 2M. restart clears the count synchronously and holds div_out low. While run is low the counter is also held, asynchronously, with div_out high and the count from which its next clock raises div_out, so the first rising edge of div_out after the release comes N ring cycles after the ring's first edge |
| PFD | XSPICE tri-state detector. UP and DN are ton wide in lock. pfd_clear resets both flops |
| lockdet | XSPICE. A window runs from one falling ref_clk edge to the next. Its verdict is 1 if UP or DN stayed high longer than ton + window, or if either pulse was missing, and it is shown on slip from the next rising ref_clk edge for one reference period. slip is 1 while pfd_clear is high |
| Pump | Controlled sources of icp_up and icp_dn for eight slices, scaled by the slices enabled on en0 to en7. A common-mode return of 1.5 µA a side with about 100 µS a side, as the transistor return, holds the outputs at vcm |
| Hold | hold (or bias_en low) stops the pump and opens the common-mode return. The held filter then moves only by ileak |
| Preset | preset ties each pump output to vcm through rpreset |
| Output gate | Each of gate_en0 to gate_en3 passes a latch that is open only while its phase is low, so clk0 to clk270 carry whole pulses only |
| dn_out, slip, div_out | XSPICE outputs through 10 ps bridges |

## 2. Parameters

The subcircuit's parameters are listed below with their defaults. The band curves default to a geometric set (band 2 reaches 4.0 GHz near vd = +44 mV). The model bench replaces them with the measured curves of the corner.

| Parameter | Default | Meaning |
|---|---|---|
| f0_b, kvco_b, k2_b (b = 0 to 15) | 4.60 GHz · 0.915^b, 0.875·f0_b /V, 0 | Tuning curve of band b |
| restart_tau | 3 ns | Time constant of the starving-current ramp after bias_en and v2i_en rise |
| restart_delay | 30 ps | Delay from the release of the ring's hold to its first edge |
| outdiv | 1 | Rate of clk0 to clk270. 1 gives the ring's own quadrature taps. N gives quadrature of the divided ring phase, a quarter divided period apart |
| icp_up, icp_dn | 100 µA | Pump current of all eight slices, up and down |
| ileak | 0 | Held filter leakage, positive from the n side into the p side |
| vcm | 0.35 V | Common-mode level, set to the bias block's VCM at the corner |
| rpreset | 1 kΩ | Preset switch and buffer resistance |
| ton | 70 ps | Reset on-time of the PFD |
| window | 40 ps | lockdet window W |

## 3. Output rate

clk0 to clk270 run at the ring rate by default. The model bench's standby run sets outdiv = N, so the outputs there carry the divided phase, because the gate outputs then do not limit the time step. Only the time of the locked flag is taken from that run. The divider and detector always run from the full-rate ring.

## 4. Fit at the corner

The model bench (clewlock/modelbench.py) measures the blocks at its corner and fits the model to them. Each measurement is the shortest run that gives its parameter, as the table shows.

| Parameter | Run | Length |
|---|---|---|
| Band curve f0, kvco, k2 of the chosen band | ring, V-to-I, bias and the top's tap loads from the ring bench's held standby point (uic), control held at zero for 2 ns and then ramped over ±0.12 V | 6.5 ns at a 2.5 ps step (run again at 1 ps where that stops), one band unless the first puts 4.0 GHz more than 80 mV from mid-window |
| restart_tau | sum of the ring's restart from its held state and the V-to-I current's 63% time after the bias enable | the ring run above, and 300 ns of bias and V-to-I at a 1 ps step |
| restart_delay | not measured, because the transistor ring has no hold yet; the planned 30 ps is used | none |
| icp_up, icp_dn | operating points of the pump with its outputs held at the lock point | 3 operating points |
| ton, window | pfd and lockdet from kit inverters, three reference cycles at 1 GHz (aligned, 300 ps late, 300 ps early) | 3.5 ns |
| ileak | held pump at the lock point, worst of seeds 1 to 6 at 15 mV sigma | 6 operating points |

The other 15 bands keep the default curves, scaled by the measured band's offset, so that the band search still ends on the measured band.

lockdet flags UP once its delayed copy rises while DN has not yet switched off the gate. The window is therefore taken as the delay of the UP line less the delay of DN into that gate, and the same for DN, and the narrower side is used. The gate's own switching adds a few ps, so the window is a lower bound, and the relock figure that rests on it is conservative.

## 5. Relock runs

Each relock run starts from reset with the logic in d_cosim (build/cosim, whose outputs follow their clock edges by 1 ps), searches, locks, enters standby at 7 µs and leaves it after 10 µs. It then relocks for 600 ns, enters standby for 300 ns, and leaves again, until it has left standby at eight phases of the reference, (k + 1/2)/8 of a period after a rising edge for k = 0 to 7. One run is made at M = 8 and one at M = 5, whose M is written to CTRL during the first preset. The relock time is taken from each exit to the rise of locked, and the figure is the worst over the sixteen exits. The bench fails a relock when locked rises while any divided edge of the 16 qualifying cycles lies outside the window, and takes the 600 ns window as the figure when locked does not rise at all.

Only the first exit of each run follows the whole 10 µs of standby. The held state at the later exits is the same in everything but the filter's leakage droop, because the logic, the held ring and the counter reach their held state within a few reference cycles, and the bench prints that droop over the 10 µs (standby_drift_mv_m8 and standby_drift_mv_m5).

The run uses gear integration. With trap it stalled at a reference edge: at 1.314 µs with the default curves, at 17.944 µs with the tt fit of the ring before its freeze, and between 4.90 and 5.05 µs with an earlier fit. At the 1.314 µs stall the divided output's ramp began 16 fs before a corner of the reference ramp, the time step fell to its floor of 2e-21 s and stayed there, and the current of the vss source alternated from step to step in multiples of 2^-19 A. That is the trap companion current of the 100 pF filter capacitors at such a step, driven by the last bit of their voltage. With gear the same decks ran through. The model holds no LC or transistor node that gear would damp, only RC networks and the phase integrator, so gear costs it no accuracy.

## 6. Speed

The model top was run locked at 4.0 GHz at tt for 1 µs with the gates open, a pulse reference and a 200 ps maximum step. The results are given below as model time per CPU second of one thread.

| outdiv | Time points | CPU time | Model time per CPU second |
|---|---|---|---|
| 1 | 190 k | 16.1 s | 62 ns/s |
| 16 | 40 k | 3.7 s | 271 ns/s |

While the ring is stopped, the step is limited by the transient's maximum step and the reference edges only. With the logic in d_cosim and the fitted tt parameters, the two relock runs of 23.9 µs each took 166 s of CPU together (signoff sim on a machine shared with other runs), about 290 ns of model time per CPU second.
