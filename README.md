# clewlock

clewlock is a 2.0 to 4.0 GHz integer-N clock generator with quadrature phases for the DRAM interface PHY of a mobile SoC. It is a charge-pump PLL on ASAP7 low-threshold FinFETs at 0.70 V ±5%, from -40 to 125 °C, designed pre-layout on the kit's predictive models. A 250 MHz reference drives a tri-state PFD, a fully-differential replica-matched charge pump and a differential third-order passive filter. A differential V-to-I starves a four-stage pseudo-differential ring with a 4-bit capacitor bank, and a TSPC divide-by-2 and a TSPC modulus counter close the loop with N = 8 to 16. The four quadrature phases leave through latch-based glitch-free gates and buffers.

```
            up/dn          vp/vn            istarve       8 phases
 ref_clk -> pfd ----> cp ========> lpf =====> v2i ------> ring ----> outgate -> outbuf -> clk0 clk90 clk180 clk270
             ^         ^                                   |  ^
             |         | slices, hold                      |  | band[3:0], run
             +-- counter (M = 4..8) <------ div2 <---------+  |
                   ^                                          |
                   +------------- control ports --------------+
```

The pump follows the fully-differential replica-matched structure of "Design and noise analysis of a fully-differential charge pump for phase-locked loops" (section 2). Its steering pairs never turn off, buffers hold the dummy nodes at the output level, a replica leg in every slice is servoed so that down current equals up current, floating-source dummies cancel the switches' overlap charge, complementary-switch drivers keep the switches in saturation, and the common-mode feedback senses the buffered dummy nodes through resistors and returns through a low-current transconductor.

## Results

The table gives the figures of the loop bench in `signoff run` at the typical corner (tt, 0.70 V, 25 °C). Each names its run and says whether it comes from the schematic or the model. Nothing is extracted from a layout, because no analog block of this design is drawn. The datasheet (doc/datasheet.rst) has the rest, with the block benches.

| Figure | Value | Run | Source |
|---|---|---|---|
| Lock at tt (lock_typical) | met (locked = 1) | loop bench, settling run and ten-cycle run | schematic (settling with behavioural oscillator and divider) |
| Settling of a 100 ps phase step to 1 ps | 361 ns | loop bench, settling run | schematic detector, pump, filter and V-to-I, behavioural oscillator |
| Phase error after settling | 0.67 ps | loop bench, settling run | same |
| Ring cycles per divided cycle | 16 in each of 9 cycles | loop bench, ten-cycle run | schematic, whole deck |
| Correction of the right sign | yes, in all 9 cycles judged | loop bench, ten-cycle run | schematic, whole deck |
| Power locked at 4.0 GHz | 1.50 mW | loop bench, ten-cycle run | schematic, whole deck |
| Band and KVCO at 4.0 GHz | band 2, 3.50 GHz/V | loop bench, tuning run | schematic |
| Pump current, up and down | 103.0 and 103.2 µA | loop bench, pump run | schematic |
| Loop bandwidth and phase margin | 8.44 MHz, 62.8° | loop bench, from the measured KVCO and Icp | model (loop-gain formula) |

Every other row of the specification is open and is listed in signoff/pending with its reason. The other corners, the logic, the noise budget, the mismatch runs and standby are later work.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. `signoff run signoff/clewlock.toml` runs the benches at the typical, slow and fast corners and holds every figure to the specification's limits in signoff/clewlock.limits.toml. Only SIGNOFF PASS, its last line, is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN.

Other tools the project needs, all present on the machine: ngspice 45 (with OSDI), xschem, OpenVAF, Python 3.11 with numpy, scipy, matplotlib and pytest (installed by .ci/run from requirements.txt), and the ASAP7 kit under $PDK_ROOT.

## Use

Two commands on a fresh machine, from the project's root:

```
make loop     # the typical closed loop: prints its lock figures, writes doc/img/lock_transient.png
make test     # builds everything, runs pytest and signoff run on every configuration, prints signoff/pending
```

`make loop` takes about 35 minutes of one core. `make test` is what CI runs (`bash .ci/run` installs the Python packages first). Other targets: `make tuning` (the ring's tuning curves at one corner), `make bench BENCH=ring_tune CORNER=ss` (one block bench at one corner), `make schematics` (rewrites the transistor leaf sheets from tools/schematic).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | Leaf cells, one xschem schematic a folder |
| sym/ | xschem symbols of the devices and of the kit cells used |
| spice/ | Hand-written parents: cp, ring, counter and the top, clewlock |
| model/ | Behavioural blocks: Verilog-A oscillator with divider, XSPICE detector and divider, controlled-source pump |
| benches/ | Block testbenches, plain ngspice decks |
| clewlock/ | Runner, measurements, loop gain, behavioural loop, loop bench, plots |
| tools/ | Wire-load step of the netlist build, schematic generator |
| signoff/ | Sign-off configuration, the specification's limits, the pending list |
| tests/ | pytest tests |
| doc/ | Datasheet, design review, design failures, plots |
