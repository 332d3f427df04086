# clewlock

clewlock is a 2.0 to 4.0 GHz integer-N clock generator with quadrature phases for the DRAM interface PHY of a mobile SoC. It is a charge-pump PLL on ASAP7 low-threshold FinFETs at 0.70 V ±5%, from -40 to 125 °C, designed pre-layout on the kit's predictive models. A 250 MHz reference drives a tri-state PFD, a fully-differential replica-matched charge pump and a differential third-order passive filter. A differential V-to-I starves a four-stage pseudo-differential ring with a 4-bit capacitor bank, and a TSPC divide-by-2 and a TSPC modulus counter close the loop with N = 8 to 16. A phase-window lock detector on the PFD outputs tells the logic, cycle by cycle, whether the loop is inside its phase window, and the synthesisable logic clewlock_ctrl runs start-up, band search, lock, loss of reference, standby and the registers. The four quadrature phases leave through latch-based glitch-free gates and buffers.

```
            up/dn          vp/vn            istarve       8 phases
 ref_clk -> pfd ----> cp ========> lpf =====> v2i ------> ring ----> outgate -> outbuf -> clk0 clk90 clk180 clk270
             |^        ^                                   |  ^
     lockdet-+|        | slices, hold, preset              |  | band[3:0], run
         |    +-- counter (M = 4..8) <------ div2 <---------+  |
         |          ^                                         |
         +--------> +------------- clewlock_ctrl -------------+  (sequencer, band search, lock, loss of reference, registers, standby)
```

The pump follows the fully-differential replica-matched structure of "Design and noise analysis of a fully-differential charge pump for phase-locked loops" (section 2). Its steering pairs never turn off, buffers hold the dummy nodes at the output level, a replica leg in every slice is servoed so that down current equals up current, floating-source dummies cancel the switches' overlap charge, complementary-switch drivers keep the switches in saturation, and the common-mode feedback senses the buffered dummy nodes through resistors and returns through a low-current class-B transconductor whose outputs are degenerated current units, so that in lock the common mode stays within 6 mV of VCM at every corner.

## Results

The table gives the figures of the benches at the typical corner (tt, 0.70 V, 25 °C), each with its run and whether it comes from the schematic or the model. They come from `signoff sim` of one bench at one corner on this version, except the loop bench's, which come from the same bench run by hand on this version (`python3 -m clewlock.loopbench --corner tt`). The loop bench enables round(8 × 3.5 / KVCO) slices, five at tt, where the product enables eight (signoff/pending, rr2_loop_bench_slices). Nothing is extracted from a layout, because no analog block of this design is drawn. The datasheet (doc/datasheet.rst) has the slow and fast corners and the block benches.

| Figure | Value at tt | Run | Source |
|---|---|---|---|
| Band for 4.0 GHz, KVCO | 3, 5.78 GHz/V | loop bench, tuning run | schematic |
| Slices on, fc and phase margin | 5, 9.07 MHz, 62.1° | loop bench, loop-gain formula | model |
| Start: frequency, phase error | -0.016%, +22.9 ps | loop bench, ten-cycle run | schematic |
| Ring cycles per divided cycle, cycles judged, wrong signs | 16 in all ten, 7, 0 | loop bench, ten-cycle run | schematic |
| Power locked at 4.0 GHz (power) | 1.69 mW | loop bench, ten-cycle run | schematic |
| Settling of 100 ps to 1 ps, final error | 277.1 ns, +0.02 ps | loop bench, settling run | schematic detector, pump, filter and V-to-I, behavioural oscillator and divider |
| Model agreement (model_agreement) | 4.60% | loop bench, model against the settling run | model and schematic |
| Locked (lock_typical) | 1 | loop bench, ten-cycle and settling runs | schematic |
| Static phase error over 20 seeds, 8 slices (static_phase_error) | 17.6 ps with mismatch on the leaf cells only; unmet with mismatch on every device (signoff/pending, static_phase_error_every_device) | pump bench | schematic |
| Static phase error of the nominal pump at zero and both window edges (static_phase_error_window) | 2.37 ps | pumpedge bench | schematic |
| Reference spur (reference_spur) | -67.3 dBc | pump bench | schematic |
| Adjacent bands covering 2 to 4 GHz (band_coverage) | 5 | ring bench | schematic |
| Common mode in lock above VCM, and adjacent bands covering 2 to 4 GHz there (band_coverage_lock_cm) | 4.5 to 5.1 mV, 5 | ring bench | schematic |
| Fewest adjacent bands covering 2 to 4 GHz and fewest bands at 2.0 GHz at the four crossings of 0.665 and 0.735 V with -40 and 125 °C (band_coverage_crossings, channel_2ghz_crossings) | 2, 3 | ringrange bench | schematic |
| Quadrature error before mismatch | 0.56° | ring bench | schematic |
| Phase margin from the measured gains and the lpf netlist (phase_margin) | 55.25° | model bench | schematic blocks, loop-gain formula |
| Relock after 10 µs of standby, worst of eight exit phases at M = 5 and 8 (relock_after_standby) | 143.7 ns (M = 5, 22.5°). These figures are for a ring held through the wake, which the transistor ring is not (signoff/pending, dr19_dr23_ring_hold) | model bench | schematic blocks, model relock runs |
| Logic bench failures, calibration failures flagged, unknowns after reset | 0, 2, 0 | logic bench | model (RTL in d_cosim around the behavioural top) |

Every row still open is listed in signoff/pending with its reason and its best figure.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. `signoff run signoff/clewlock.toml` runs the benches at the typical, slow and fast corners and holds every figure to the specification's limits in signoff/clewlock.limits.toml. Only SIGNOFF PASS, its last line, is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN.

Other tools the project needs, all present on the machine: ngspice 45 (with OSDI, XSPICE and d_cosim), xschem, OpenVAF, Verilator and Icarus Verilog, Python 3.11 with numpy, scipy, matplotlib, docutils and pytest (installed by .ci/run from requirements.txt), and the ASAP7 kit under $PDK_ROOT.

## Use

Two commands on a fresh machine, from the project's root:

```
make loop     # the typical closed loop: prints its lock figures, writes doc/img/lock_transient.png
make test     # builds everything, runs pytest and signoff run on every configuration, prints signoff/pending
```

`make loop` takes about 27 CPU-minutes and 20 minutes of wall time, because its ten-cycle and settling runs go side by side. `make test` is what CI runs (`bash .ci/run` installs the Python packages first). Other targets: `make logic` (the logic bench), `make pump CORNER=tt` (the pump bench), `make pumpedge CORNER=tt` (the nominal pump at zero and both window edges), `make model CORNER=tt` (the model bench), `make tuning` (the ring's tuning curves at one corner) `make bench BENCH=pfd_phase CORNER=ss` (one block bench at one corner) and `make benches CORNER=ss` (every block bench at one corner).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | Leaf cells, one hand-drawn xschem schematic a folder |
| sym/ | xschem symbols of the devices and of the kit cells used |
| spice/ | Hand-written parents: cp, ring, counter and the top, clewlock |
| model/ | Behavioural top and blocks: Verilog-A oscillators, XSPICE detector, lock detector and divider, controlled-source pump |
| rtl/ | The logic clewlock_ctrl, SystemVerilog |
| benches/ | Block testbenches, plain ngspice decks |
| clewlock/ | Runner, measurements, loop gain, behavioural loop, the loop, ring, pump, model and logic benches, plots |
| tools/ | Wire-load and mismatch step of the netlist build |
| signoff/ | Sign-off configuration, the specification's limits, the pending list |
| tests/ | pytest tests, the logic's reset test (tests/logic) and the planted faults (tests/faults) |
| doc/ | Datasheet, design review, design failures, plots |
