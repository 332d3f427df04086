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

The pump follows the fully-differential replica-matched structure of "Design and noise analysis of a fully-differential charge pump for phase-locked loops" (section 2). Its steering pairs never turn off, buffers hold the dummy nodes at the output level, a replica leg in every slice is servoed so that down current equals up current, floating-source dummies cancel the switches' overlap charge, complementary-switch drivers keep the switches in saturation, and the common-mode feedback senses the buffered dummy nodes through resistors and returns through two matched resistors from one driven node.

## Results

The table gives the figures of the loop bench and the logic bench in `signoff run` at the typical corner (tt, 0.70 V, 25 °C). Each names its run and says whether it comes from the schematic or the model. Nothing is extracted from a layout, because no analog block of this design is drawn. The datasheet (doc/datasheet.rst) has the rest, with the block benches.

| Figure | Value | Run | Source |
|---|---|---|---|
| Band and control for 4.0 GHz | 2, +4.12 mV | loop bench, static and held runs | schematic |
| KVCO at 4.0 GHz | 3.50 GHz/V | loop bench, tuning run | schematic |
| Charge per ps, lag / lead | 0.1039 / 0.1082 fC/ps | loop bench, pump gain run | schematic |
| Reset on-time τ | 75.3 ps | loop bench, pump gain run | schematic |
| fc and phase margin | 8.69 MHz, 62.5° | loop bench, loop-gain formula (model) | loop-gain formula (model) |
| Start: frequency, phase error | -0.0362%, +25.0 ps | loop bench, ten-cycle run | schematic |
| Ring cycles per divided cycle | 16 in all ten divided cycles | loop bench, ten-cycle run | schematic |
| Cycles judged, wrong signs | 8, 0 | loop bench, ten-cycle run | schematic |
| Power locked at 4.0 GHz | 1.76 mW | loop bench, ten-cycle run | schematic |
| Settling of 100 ps to 1 ps | 405 ns | loop bench, settling run | schematic detector, pump, filter and V-to-I, behavioural oscillator and divider |
| Phase error after settling | 0.30 ps | loop bench, settling run | schematic detector, pump, filter and V-to-I, behavioural oscillator and divider |
| Model settling to 1 ps | 321 ns | loop bench, behavioural loop | model |
| Model agreement (loop.agreement_pct) | 45.9% | loop bench, model against the settling run | model and schematic; the row is open |
| Locked (lock_typical) | 1 | loop bench, ten-cycle and settling runs | schematic (settling with behavioural oscillator and divider) |
| Logic bench failures, calibration failures flagged, unknowns after reset | 0, 2, 0 | logic bench | model (RTL in d_cosim around the behavioural top) |

Every other row of the specification is open and is listed in signoff/pending with its reason and its best figure.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. `signoff run signoff/clewlock.toml` runs the benches at the typical, slow and fast corners and holds every figure to the specification's limits in signoff/clewlock.limits.toml. Only SIGNOFF PASS, its last line, is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN.

Other tools the project needs, all present on the machine: ngspice 45 (with OSDI, XSPICE and d_cosim), xschem, OpenVAF, Verilator and Icarus Verilog, Python 3.11 with numpy, scipy, matplotlib, docutils and pytest (installed by .ci/run from requirements.txt), and the ASAP7 kit under $PDK_ROOT.

## Use

Two commands on a fresh machine, from the project's root:

```
make loop     # the typical closed loop: prints its lock figures, writes doc/img/lock_transient.png
make test     # builds everything, runs pytest and signoff run on every configuration, prints signoff/pending
```

`make loop` takes about an hour of one core. `make test` is what CI runs (`bash .ci/run` installs the Python packages first). Other targets: `make logic` (the logic bench), `make pump CORNER=tt` (the pump bench), `make model CORNER=tt` (the model bench), `make tuning` (the ring's tuning curves at one corner) and `make bench BENCH=pfd_phase CORNER=ss` (one block bench at one corner).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | Leaf cells, one hand-drawn xschem schematic a folder |
| sym/ | xschem symbols of the devices and of the kit cells used |
| spice/ | Hand-written parents: cp, ring, counter and the top, clewlock |
| model/ | Behavioural top and blocks: Verilog-A oscillators, XSPICE detector, lock detector and divider, controlled-source pump |
| rtl/ | The logic clewlock_ctrl, SystemVerilog |
| benches/ | Block testbenches, plain ngspice decks |
| clewlock/ | Runner, measurements, loop gain, behavioural loop, the loop, pump, model and logic benches, plots |
| tools/ | Wire-load and mismatch step of the netlist build |
| signoff/ | Sign-off configuration, the specification's limits, the pending list |
| tests/ | pytest tests, the logic's reset test (tests/logic) and the planted faults (tests/faults) |
| doc/ | Datasheet, design review, design failures, plots |
