# clewlock behavioural model

## 1. Model top

clewlock_model (clewlock_model.spice) is a behavioural twin of the analog top, spice/clewlock.spice, with the same port list in the same order. A deck includes the lpf netlist (build/netlist/lpf.spice) and clewlock_model.spice, and loads ring_model.osdi and stepguard.osdi, which `make osdi` builds and clewlock/sim.py's .spiceinit loads. The filter is the real lpf netlist. Every other block is behavioural, as listed below.

| Block | Model |
|---|---|
| Ring and V-to-I | Verilog-A ring_model (ring_model.va). The phase is a node integrated with ddt. The band is read from band0 to band3 and sets f = f0 + kvco·vd + k2·vd² with vd = vp - vn |
| Standby and bias restart | The ring runs while run and bias_en are both high. When either falls the phase freezes. When both rise, the starving current ramps as 1 - exp(-t/restart_tau) |
| div2 and counter | XSPICE flops and gates, gate for gate as spice/counter.spice, with div2 held in reset while run is low. m2..m0 carry M - 1 and N = 2M. restart clears the count synchronously and holds div_out low |
| PFD | XSPICE tri-state detector. UP and DN are ton wide in lock. pfd_clear resets both flops |
| lockdet | XSPICE. A window runs from one falling ref_clk edge to the next. Its verdict is 1 if UP or DN stayed high longer than ton + window, or if either pulse was missing, and it is shown on slip from the next rising ref_clk edge for one reference period. slip is 1 while pfd_clear is high |
| Pump | Controlled sources of icp_up and icp_dn for eight slices, scaled by the slices enabled on en0 to en7. A common-mode return of 0.5 µA a side holds the outputs at vcm |
| Hold | hold (or bias_en low) stops the pump and opens the common-mode return. The held filter then moves only by ileak |
| Preset | preset ties each pump output to vcm through rpreset |
| Output gate | Each of gate_en0 to gate_en3 passes a latch that is open only while its phase is low, so clk0 to clk270 carry whole pulses only |
| dn_out, slip, div_out | XSPICE outputs through 10 ps bridges |

## 2. Parameters

The subcircuit's parameters are listed below with their defaults. The band curves default to a geometric set (band 2 reaches 4.0 GHz near vd = +44 mV). The model bench replaces them with the measured curves of the corner.

| Parameter | Default | Meaning |
|---|---|---|
| f0_b, kvco_b, k2_b (b = 0 to 15) | 4.60 GHz · 0.915^b, 0.875·f0_b /V, 0 | Tuning curve of band b |
| restart_tau | 3 ns | Time constant of the starving-current ramp after run rises |
| outdiv | 1 | Rate of clk0 to clk270. 1 gives the ring's own quadrature taps. N gives quadrature of the divided ring phase, a quarter divided period apart |
| icp_up, icp_dn | 100 µA | Pump current of all eight slices, up and down |
| ileak | 0 | Held filter leakage, positive from the n side into the p side |
| vcm | 0.35 V | Common-mode level, set to the bias block's VCM at the corner |
| rpreset | 1 kΩ | Preset switch and buffer resistance |
| ton | 70 ps | Reset on-time of the PFD |
| window | 40 ps | lockdet window W |

## 3. Output rate

clk0 to clk270 run at the ring rate by default. The model bench's standby run sets outdiv = N, so the outputs there carry the divided phase, because the gate outputs then do not limit the time step. Only the time of the locked flag is taken from that run. The divider and detector always run from the full-rate ring.

## 4. Speed

The model top was run locked at 4.0 GHz at tt for 1 µs, with the gates open. The results are given below as model time per CPU second of one thread.

| outdiv | Time points | Model time per CPU second |
|---|---|---|
| 1 | 195 k | 74 ns/s |
| 16 | 69 k | 225 ns/s |

While the ring is stopped, the step is limited by the transient's maximum step and the reference edges only.
