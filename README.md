# rouse-ladder

rouse-ladder is an 8-bit R-2R voltage DAC with a three-stage buffer on SKY130. It sets the decision threshold of a limiting amplifier and the offset-cancellation level of a TIA in an optical-link receive path. Adaptation loops rewrite the code every few hundred nanoseconds, and the output drives 10 to 30 pF of routing and decoupling, so the buffer settles a full-scale step into 20 pF within 150 ns and stays stable over that load range.

The buffer is a reversed nested Miller (RNMC) amplifier. Cm1 runs from the output to the first-stage output V1. Cm2 runs from V1 to the output X of a flipped voltage follower (FVF) that copies the second-stage output V2, which breaks the forward path through Cm2 and moves the right-half-plane zero of plain RNMC out of the way. A feedforward device from V1 to the output makes the last stage push-pull.

```
 B7..B0 --> ladder --VLAD--> stage1 --V1--+--> stage2 --V2--+--> stage3 --+--> VOUT -- 10..30 pF
 VREFH -->  (R-2R,           (LVT PMOS    |    (NMOS CS,    |    (CS +     |
 VREFL -->   nfet switches,   pair, folded |     PMOS load)  |    mirror,   |
             break-before-    cascode)     |                 v    push-pull)|
             make drivers)       ^         +--- Cm2 <--X--- fvf             |
                                 |         +--- Cm1 <-----------------------+
                                 |         +--------------> feedforward ----+
                                 +----------------- VOUT (unity-gain feedback)
 IBIAS (10 uA) --> bias --VBN, VBP--> current sources and cascodes
```

## Results

All figures come from one run of each configuration at commit 46b2bd1, made by `.ci/run` on a clean clone: `signoff run signoff/rouse_ladder.toml` over the five corners of the specification with 50 fixed-seed mismatch samples at tt, `signoff run signoff/buffer.toml` and `signoff run signoff/headroom.toml`. The buffer core is drawn and every bench that holds it simulates its extraction (capacitance only). The ladder and its drivers are schematic with estimated wire loads. signoff calls a figure "met on the schematic" whenever any block of the run is schematic, so the View column below says which parts were extracted. The last lines were `SIGNOFF PASS` for `rouse_ladder`, `buffer` and `headroom`. The figures of the rows that the earlier run at 88bb4f0 also had are unchanged.

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| Loop unity-gain frequency, 20 pF, code 128 | at least 15 MHz | 18.8 MHz | ss_hot | extracted buffer, schematic ladder |
| Phase margin, 10 to 30 pF, code 128 | at least 55 deg | 64.3 deg | ff_cold, 30 pF | extracted buffer, schematic ladder |
| Phase margin at codes 0 and 255, 10 and 30 pF | at least 55 deg | 63.7 deg | ff_cold, 30 pF, code 0 | extracted buffer, schematic ladder |
| FVF peaking up to 10 x UGF, 20 pF | at most 3 dB | 2.19 dB | ff_cold, code 255 | extracted buffer, schematic ladder |
| Open-loop DC gain at 0.3 V | at least 75 dB | 116.1 dB | ff_hot | extracted buffer |
| Open-loop DC gain at 0.3 V, buffer alone | at least 75 dB | 116.1 dB | ss_hot | extracted buffer (`buffer` configuration) |
| Settling, code 0 to 255, 20 pF, 1 LSB | at most 150 ns | 54.7 ns | ss_hot | extracted buffer, schematic ladder |
| Settling, code 255 to 0, 20 pF, 1 LSB | at most 150 ns | 54.1 ns | ss_cold | extracted buffer, schematic ladder |
| Settling within 100 ns, both steps (stretch) | at most 100 ns | 54.7 ns | ss_hot | extracted buffer, schematic ladder |
| INL after endpoint fit | at most 1 LSB | 0.233 LSB | ff_hot | extracted buffer, schematic ladder |
| DNL, mean plus 3 sigma over 50 samples | at most 0.9 LSB | 0.490 LSB | tt | extracted buffer, schematic ladder |
| Offset at code 128, mean plus and minus 3 sigma (stretch) | within 10 mV | 8.63 mV | tt | extracted buffer, schematic ladder |
| Function error, code sequence into 20 pF, typical | at most 2 LSB | 0.203 LSB | tt | extracted buffer, schematic ladder |
| Function error, code sequence into 20 pF | at most 4 LSB | 0.257 LSB | ff_hot | extracted buffer, schematic ladder |
| Power from 1.8 V at code 128 | at most 2.1 mW | 1.38 mW | tt | extracted buffer, schematic ladder |
| Model against transistors, rising settling time, 20 pF | within 15 % | -2.9 % | ss_cold | Verilog-A model against extracted buffer, schematic ladder |
| Model against transistors, falling settling time, 20 pF | within 15 % | -14.6 % (+13.3 % at ss_hot) | ff_cold | Verilog-A model against extracted buffer, schematic ladder |

The open-loop bench holds the buffer alone, and the DAC's configuration lists the buffer with its layout, so its `dc_gain` row also runs on the extraction. The specification asks for that row on the schematic. The same bench on the schematic (`signoff sim signoff/rouse_ladder.toml open_loop --schematic` at 88bb4f0) gives 116.1 dB at its worst corner (ss_hot), the same to 0.1 dB, since the extraction adds only capacitance. In the run of `signoff/buffer.toml` at 46b2bd1 the buffer has zero DRC violations in KLayout and Magic, an LVS match (31 devices, 6 ports) and an area of 17,668 um2 (305 x 58 um). Its extracted wiring capacitance is 1,235 fF (the run at e4105ea in the buffer layout notes, whose layout script is unchanged since).

The project's own rows, from the same runs:

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| Vds - Vdsat of the tail at codes 0 and 255 | at least 50 mV | 111 mV | ss_cold, code 255 | schematic |
| Vds - Vdsat of the input pair | at least 50 mV | 342 mV | ff_hot, code 0 | schematic |
| Input pair at code 0, fast corners at 1.62 V | at least 50 mV | 297 mV | ff_hot | schematic |
| Vds - Vdsat of the fold mirror | at least 50 mV | 77 mV | ff_cold, code 0 | schematic |
| Vds - Vdsat of the fold cascodes | at least 50 mV | 207 mV | ff_hot, code 255 | schematic |
| Vds - Vdsat of the FVF follower and shunt | at least 0 mV | 47 mV (shunt) | ss_hot, code 0 | schematic |
| Vds - Vdsat of the feedforward device at code 255 | at least 50 mV | 347 mV | ss_hot | schematic |
| FVF gain from V2 to X at low frequency | at least -0.5 dB | -0.128 dB | ff_hot, code 255 | extracted buffer, schematic ladder |
| Settling, code 0 to 255, 10 and 30 pF | at most 150 ns | 56.2 ns | ss_hot, 10 pF | extracted buffer, schematic ladder |
| Settling, code 255 to 0, 10 and 30 pF | at most 150 ns | 77.6 ns | ff_hot, 30 pF | extracted buffer, schematic ladder |
| Overshoot after either full-scale step, 10 and 30 pF (stretch) | at most 4 LSB | 36.6 LSB, missed | ff_cold, 30 pF | extracted buffer, schematic ladder |
| Settling, code 255 to 0, fast corners at 1.62 V | at most 150 ns | 49.7 ns | ff_cold | extracted buffer, schematic ladder |
| INL at ff_hot and 1.62 V | at most 1 LSB | 0.243 LSB | ff_hot | extracted buffer, schematic ladder |
| Output error after a supply ramp | at most 2 LSB | 0.083 LSB | ss_cold | extracted buffer, schematic ladder |
| Peak reference current on code steps | at most 20 mA | 14.0 mA | ff_cold | schematic ladder |
| Reference charge per code step | at most 3 pC | 2.68 pC | ss_hot | schematic ladder |
| Highest voltage both switch gates of a bit reach together | at most 200 mV | 12 mV | ff_hot | schematic ladder |
| Mid-scale carry glitch, 127 to 128 and back, 10 and 30 pF | at most 2 LSB | 0.69 LSB | ff_hot, 30 pF | extracted buffer, schematic ladder |
| Carry glitch of bits 6 and 5, 10 and 30 pF | at most 2 LSB | 0.84 LSB | ss_cold, bit 5, 30 pF | extracted buffer, schematic ladder |
| Mid-scale carry glitch, ff_hot at 1.62 V | at most 2 LSB | 0.93 LSB | ff_hot, 30 pF | extracted buffer, schematic ladder |
| INL with 50 Ohm references (stretch, expected to miss) | at most 1 LSB | 2.55 LSB, missed | ff_hot | extracted buffer, schematic ladder |

The model bench fits the Verilog-A model to the transistors at each corner and steps both. The rising edges agree within 3 %. The falling edges differ more, because the transistors fall through a large-signal event (the fold cascode cuts off) that the model leaves out, so the model is 14.6 % early at ff_cold and 13.3 % late at ss_hot. The datasheet gives the model's equations, fitted parameters and the long record that it makes.

The three planted faults of `signoff/rouse_ladder.toml` were caught in the same run: Cm1 with one of its two plates (schematic and layout alike) by `phase_margin` (25.1 deg at ff_cold, 30 pF) and by `model_up` (the model's fit moves with the loop and misses by 70.9 % at ff_cold), and the 2R leg of bit 2 drawn as one unit by `inl` (2.09 LSB at ff_hot). The missing via of the layout fault in `signoff/buffer.toml` was caught by LVS.

The headroom rows read each device's Vdsat by its schematic name, which the extraction renumbers, so they run on the schematic in `signoff/headroom.toml`. The overshoot misses at 30 pF because a large falling step takes the fold cascode and the FVF follower out of their linear range, and the drawn fold nodes add to it (the design notes give both). The crossing corners, run outside CI, are in `doc/crossings.rst`.

## Running it

The project needs ngspice 45, Tcl 8.6, GNU make, Magic, netgen and KLayout (the layout, its DRC and LVS), OpenVAF (the behavioural model), the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, the tested sign-off tool that judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The PDK, `signoff`, OpenVAF, Magic, netgen and KLayout come with the machine. On a fresh machine that has them, from the project's root:

```
sudo apt-get install -y make tcl ngspice imagemagick && make main   # full-scale steps of the whole DAC at tt into 20 pF, waveform in build/main/settle_tt.png
.ci/run                                                             # installs what the tests use, then runs make test as CI does
```

On 8 cores a clean clone of commit 46b2bd1 passed `.ci/run` in 450 s with an empty HOME, nearly all of it the sign-off runs, of which the planted faults took 121 s. `make test` checks that the generated files match their generators, builds the layout and the model, runs the tcltest suite and runs `signoff run` on each configuration in `signoff/`. `make main` and `make plots` (the datasheet's plots) draw with ImageMagick's `magick`. `make layout-plot` draws `doc/buffer_layout.png` with `$PYTHON_EXE`'s `klayout` module. `make model` compiles the Verilog-A model into `build/model/rouse_ladder.osdi` for the generic x86-64 CPU. `make long-record` steps the model through 10,000 codes (results in the datasheet), and `make model-defaults` refits the default card `model/rouse_ladder_tt.model` at tt. `make crossings` runs the shortest bench of each block at the crossing corners that the supply, temperature and passive ranges allow, outside CI, with its output under `build/crossings` and `build/crossings_headroom` (results in `doc/crossings.rst`).

## Layout of the project

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: `ladder`, `bias`, `stage1`, `stage2`, `fvf`, `stage3`, joined by `buffer` and `rouse_ladder` |
| `model/` | the Verilog-A model of the whole DAC, the model bench that fits it to the transistors at each corner (`bench.tcl`, `fit.tcl`, decks in `decks/`), the long record and the generated default card at tt |
| `layout/` | the Magic script that draws the buffer core (`make layout`, into `build/layout/`) |
| `benches/` | ngspice testbenches, one per bench of the configurations in `signoff/` and `analysis/` |
| `meas/` | INL, DNL, offset, settling, overshoot, carry-glitch and function-error measurements in Tcl |
| `tests/` | tcltest cases of the measurements and the model's fits; their inputs are in `tests/cases/`, written by `make_cases.tcl`, and the planted faults (two in circuits, one in the layout) are patches in `tests/faults/` |
| `scripts/` | the datasheet's plots drawn from sign-off run folders (ImageMagick), and the layout picture (KLayout's Python module) |
| `signoff/` | sign-off configurations (`rouse_ladder.toml` for the DAC with its model bench and two planted circuit faults, `buffer.toml` for the drawn buffer with its DRC, LVS and planted layout fault, `headroom.toml` for the headroom rows on the schematic), the specification's locked limits and the pending list |
| `analysis/` | configurations of benches that have no row, kept out of `signoff/` so that CI does not run them: supply rejection of the whole DAC (`psrr.toml`) and the buffer's operating point by schematic device name (`operating_point.toml`) |
| `crossings/` | configurations of the crossing corners (the DAC and its headroom), kept out of `signoff/` so that CI does not run them |
| `doc/` | datasheet, design review table, design notes and the buffer's layout |
