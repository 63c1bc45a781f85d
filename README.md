# rouse-ladder

rouse-ladder is an 8-bit R-2R voltage DAC with a three-stage buffer on SKY130. It sets the decision threshold of a limiting amplifier and the offset-cancellation level of a TIA in an optical-link receive path. Adaptation loops rewrite the code every few hundred nanoseconds, and the output drives 10 to 30 pF of routing and decoupling, so the buffer settles a full-scale step into 20 pF within 150 ns and stays stable over that load range. A static pin RANGE selects the output range: 0.1 to 0.5 V (1.5625 mV a step) at RANGE = 0, and 0.1 to 0.9 V (3.125 mV a step) at RANGE = 1, where the buffer has a gain of two.

The buffer is a reversed nested Miller (RNMC) amplifier. Cm1 runs from the output to the first-stage output V1. Cm2 runs from V1 to the output X of a flipped voltage follower (FVF) that copies the second-stage output V2, which breaks the forward path through Cm2 and moves the right-half-plane zero of plain RNMC out of the way. A feedforward device from V1 to the output makes the last stage push-pull. A 0.25 pF capacitor on V2 keeps the inner Miller loop (V1, V2, X and back through Cm2) off the FVF's own resonance, and a catch from VDD to V2, gated by the FVF's node Y, holds V2 up on a large falling step.

At RANGE = 1 the pair's feedback input takes the tap of a divider from VOUT to VREFL (two equal halves of res_high_po, about 19 kOhm each, with a MIM across the upper half so that the tap adds no pole) in place of VOUT, and one of the two Cm1 plates and one of the two Cm2 plates are switched out at V1 and held at VSS. The feedback factor halves and so does Cm1, so the unity-gain frequency, the pole placement and the inner loop carry over, and the slew rate doubles for the doubled swing. At RANGE = 0 the divider's foot is open and draws nothing.

```
 B7..B0 --> ladder --VLAD--> stage1 --V1--+--> stage2 --V2--+--> stage3 --+--> VOUT -- 10..30 pF
 VREFH -->  (R-2R,           (LVT PMOS    |    (NMOS CS,    |    (CS +     |
 VREFL -->   nfet switches,   pair, folded |     PMOS load)  |    mirror,   |
             break-before-    cascode)     |                 v    push-pull)|
             make drivers)       ^         +--- Cm2 <--X--- fvf             |
                                 |         |    (two plates, one switched)  |
                                 |         +--- Cm1 <-----------------------+
                                 |         |    (two plates, one switched)  |
                                 |         +--------------> feedforward ----+
                                 FB                                         |
                                 +-- RANGE = 0: VOUT ------------------------+
                                 +-- RANGE = 1: tap of VOUT..VREFL divider --+
 RANGE --> decode (break-before-make) --> feedback select, divider foot, plate switches
 IBIAS (10 uA) --> bias --VBN, VBP--> current sources and cascodes
```

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| VREFH, VREFL | input | 0.5 V and 0.1 V references, each driven through at most 5 Ohm; VREFL also takes the divider's current at RANGE = 1 |
| IBIAS | input | 10 uA sunk into the IP |
| RANGE | input | static CMOS level: 0 for VOUT = VREFL + code x 1.5625 mV, 1 for VOUT = VREFL + code x 3.125 mV |
| B7..B0 | input | static code bus, CMOS levels, B7 is the MSB |
| VOUT | output | 0.1 to 0.5 V (RANGE = 0) or 0.1 to 0.9 V (RANGE = 1) into 10 to 30 pF |

## Results

All figures come from one run of each configuration at commit 2c63198, made by `.ci/run` on a clean clone: `signoff run signoff/rouse_ladder.toml` over the five corners of the specification with 50 fixed-seed mismatch samples at tt, and `signoff run` of `signoff/buffer.toml`, `signoff/headroom.toml`, `signoff/schematic.toml` and `signoff/range.toml`, the configuration that then held the second range's rows. The buffer core is drawn and every bench that holds it simulates its extraction (capacitance only). The ladder and its drivers are schematic with estimated wire loads. signoff calls a figure "met on the schematic" whenever any block of the run is schematic, so the View column below says which parts were extracted. The last lines were `SIGNOFF PASS` for all five configurations.

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| Loop unity-gain frequency, 20 pF, code 128 | at least 15 MHz | 17.3 MHz | ss_hot | extracted buffer, schematic ladder |
| Phase margin, 10 to 30 pF, code 128 | at least 55 deg | 65.4 deg | ff_cold, 30 pF | extracted buffer, schematic ladder |
| Phase margin at codes 0 and 255, 10 and 30 pF | at least 55 deg | 65.3 deg | ff_cold, 30 pF, code 0 | extracted buffer, schematic ladder |
| FVF peaking up to 10 x UGF, 20 pF | at most 3 dB | 2.42 dB | ff_cold, code 128 | extracted buffer, schematic ladder |
| Open-loop DC gain at 0.3 V | at least 75 dB | 109.5 dB | ss_hot | extracted buffer |
| Open-loop DC gain at 0.3 V, buffer alone | at least 75 dB | 109.5 dB | ss_hot | extracted buffer (`buffer` configuration) |
| Settling, code 0 to 255, 20 pF, 1 LSB | at most 150 ns | 58.6 ns | ss_hot | extracted buffer, schematic ladder |
| Settling, code 255 to 0, 20 pF, 1 LSB | at most 150 ns | 57.3 ns | ss_hot | extracted buffer, schematic ladder |
| Settling within 100 ns, both steps (stretch) | at most 100 ns | 58.6 ns | ss_hot | extracted buffer, schematic ladder |
| INL after endpoint fit, 2 Ohm references | at most 1 LSB | 0.234 LSB | ff_hot | extracted buffer, schematic ladder |
| DNL, mean plus 3 sigma over 50 samples | at most 0.9 LSB | 0.490 LSB | tt | extracted buffer, schematic ladder |
| Offset at code 128, mean plus and minus 3 sigma (stretch) | within 10 mV | -10.73 mV, missed | tt | extracted buffer, schematic ladder |
| Function error, code sequence into 20 pF, typical | at most 2 LSB | 0.147 LSB | tt | extracted buffer, schematic ladder |
| Function error, code sequence into 20 pF | at most 4 LSB | 0.161 LSB | ff_hot | extracted buffer, schematic ladder |
| Power from 1.8 V at code 128 | at most 2.1 mW | 1.67 mW | tt | extracted buffer, schematic ladder |
| Model against transistors, rising settling time, 20 pF | within 15 % | +1.6 % | ff_cold | Verilog-A model against extracted buffer, schematic ladder |
| Model against transistors, falling settling time, 20 pF | within 15 % | -13.5 % (+13.1 % at ss_cold) | ff_cold | Verilog-A model against extracted buffer, schematic ladder |

The open-loop bench holds the buffer alone, and the DAC's configuration lists the buffer with its layout, so its `dc_gain` row also runs on the extraction. The specification asks for that row on the schematic, and the extraction adds only capacitance, so its DC operating point and gain are the schematic's. In the same run of `signoff/buffer.toml` the buffer, with the second range's parts, has zero DRC violations in KLayout and Magic, an LVS match and an area of 29,397 um2 (344.0 x 85.5 um).

The buffer must also be stable on its own schematic, with no wiring at all, so that its margins are not lent by the layout. `signoff/schematic.toml` lists no layout, and its rows are the project's own:

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| Inner Miller loop margin (V1, V2, X, Cm2), 10 to 30 pF, codes 0, 128 and 255 | at least 45 deg | 63.2 deg | ff_cold, 30 pF, code 128 | schematic, no wiring |
| Outer loop phase margin, 10 to 30 pF, codes 0, 128 and 255 | at least 55 deg | 67.8 deg | ff_cold, 30 pF, code 0 | schematic, no wiring |
| Settling, code 0 to 255, 10, 20 and 30 pF | at most 150 ns | 59.2 ns | ss_hot, 10 pF | schematic, no wiring |
| Settling, code 255 to 0, 10, 20 and 30 pF | at most 150 ns | 59.1 ns | ss_hot, 10 pF | schematic, no wiring |

The other rows of the project's own, from the same runs:

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| Vds - Vdsat of the tail at codes 0 and 255 | at least 50 mV | 118 mV | ss_cold, code 255 | schematic |
| Vds - Vdsat of the input pair | at least 50 mV | 341 mV | ff_hot, code 0 | schematic |
| Input pair at code 0, fast corners at 1.62 V | at least 50 mV | 296 mV | ff_hot | schematic |
| Vds - Vdsat of the fold mirror | at least 50 mV | 78 mV | ff_cold, code 0 | schematic |
| Vds - Vdsat of the fold cascodes | at least 50 mV | 156 mV | ff_hot, code 255 | schematic |
| Vds - Vdsat of the FVF follower and shunt | at least 0 mV | 51 mV (shunt) | ss_hot, code 0 | schematic |
| Vds - Vdsat of the feedforward device at code 255 | at least 50 mV | 382 mV | ss_hot | schematic |
| Fold source current above the whole tail current | at least 0 uA | 26.9 uA | ff_cold, code 0 | schematic |
| FVF gain from V2 to X at low frequency | at least -0.5 dB | -0.127 dB | ff_hot, code 255 | extracted buffer, schematic ladder |
| Settling, code 0 to 255, 10 and 30 pF | at most 150 ns | 60.2 ns | ss_hot, 10 pF | extracted buffer, schematic ladder |
| Settling, code 255 to 0, 10 and 30 pF | at most 150 ns | 61.3 ns | ss_hot, 30 pF | extracted buffer, schematic ladder |
| Overshoot after either full-scale step, 10 and 30 pF (stretch) | at most 4 LSB | 30.0 LSB, missed | ff_cold, 30 pF | extracted buffer, schematic ladder |
| Settling, code 255 to 0, fast corners at 1.62 V | at most 150 ns | 46.2 ns | ff_hot | extracted buffer, schematic ladder |
| INL at ff_hot and 1.62 V, 2 Ohm references | at most 1 LSB | 0.244 LSB | ff_hot | extracted buffer, schematic ladder |
| Output error after a supply ramp | at most 2 LSB | 0.149 LSB | ss_hot | extracted buffer, schematic ladder |
| Peak reference current on code steps | at most 20 mA | 14.0 mA | ff_cold | schematic ladder |
| Reference charge per code step | at most 3 pC | 2.68 pC | ss_hot | schematic ladder |
| Highest voltage both switch gates of a bit reach together | at most 200 mV | 12 mV | ff_hot | schematic ladder |
| Mid-scale carry glitch, 127 to 128 and back, 10 and 30 pF | at most 2 LSB | 0.62 LSB | ff_hot, 10 pF | extracted buffer, schematic ladder |
| Carry glitch of bits 6 and 5, 10 and 30 pF | at most 2 LSB | 0.82 LSB | ss_cold, bit 5, 30 pF | extracted buffer, schematic ladder |
| Mid-scale carry glitch, ff_hot at 1.62 V | at most 2 LSB | 0.85 LSB | ff_hot, 30 pF | extracted buffer, schematic ladder |
| INL with 50 Ohm references (stretch, expected to miss) | at most 1 LSB | 2.55 LSB, missed | ff_hot | extracted buffer, schematic ladder |
| Integrated output noise, 1 kHz to 100 MHz, codes 0, 128 and 255, 20 pF (`.noise` at a static code) | at most 0.25 LSB (0.39 mV rms) | 0.174 LSB (271 uV rms) | ff_hot, code 128 | extracted buffer, schematic ladder |


### Second output range

At RANGE = 1 the DAC's figures are in LSB of that range (3.125 mV). The rows below are the project's own. They come from the same CI run at 2c63198, which held them in `signoff/range.toml` (extracted buffer) and `signoff/schematic.toml`, with the loop rows at every corner and the others at tt; that run took 1,919 s, past CI's 30 minutes, so from commit 6b0b30c on these rows run outside CI in `make range` (`range/range.toml` and `range/schematic.toml`), and only the headroom and plate switch rows of `signoff/headroom.toml` stay in CI. The pending list says so.

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| Loop unity-gain frequency, 20 pF, code 128 | at least 15 MHz | 17.4 MHz | ss_hot | extracted buffer, schematic ladder |
| Unity-gain frequency over that of RANGE = 0, same corner and load | 0.8 to 1.2 | 0.983 to 1.016 | ff_hot, ss_cold | extracted buffer, schematic ladder |
| Phase margin, 10 and 30 pF, codes 0, 128 and 255 | at least 55 deg | 66.2 deg | ff_cold, 30 pF, code 128 | extracted buffer, schematic ladder |
| FVF peaking, 10 and 30 pF, codes 0, 128 and 255 | at most 3 dB | 2.02 dB | ff_cold, 30 pF, code 128 | extracted buffer, schematic ladder |
| Open-loop DC gain at 0.5 V | at least 75 dB | 110.9 dB | ss_hot | extracted buffer |
| Inner Miller loop margin, 10 to 30 pF, codes 0, 128 and 255 | at least 45 deg | 61.4 deg | ff_cold, 30 pF, code 128 | schematic, no wiring |
| Settling to 1 LSB of the range, code 0 to 255, 10, 20 and 30 pF, tt | at most 150 ns | 50.7 ns | tt, 10 pF | extracted buffer, schematic ladder |
| Settling to 1 LSB of the range, code 255 to 0, 10, 20 and 30 pF, tt | at most 150 ns | 60.6 ns | tt, 30 pF | extracted buffer, schematic ladder |
| Gain error of the end codes, tt, 2 Ohm references | within 1 % | -0.139 % | tt | extracted buffer, schematic ladder |
| Mode change at code 255 (0.5 to 0.9 V), 10 and 30 pF, tt, to 1.5625 mV | at most 150 ns | 42.5 ns | tt, 10 pF | extracted buffer, schematic ladder |
| Mode change back (0.9 to 0.5 V), 10 and 30 pF, tt, to 1.5625 mV | at most 150 ns | 66.3 ns | tt, 30 pF | extracted buffer, schematic ladder |
| Move at code 0 beyond the sample's own offset, 10 samples, tt | within 2 LSB of RANGE = 0 | 0.044 LSB | tt | extracted buffer, schematic ladder |
| Pull-up Vsd - Vdsat at 0.9 V (code 255) | at least 50 mV | 496 mV | ss_hot (533 mV at ss_cold) | schematic |
| Cm1 and Cm2 plate switches, on resistance, codes 0 and 255 | at most 50 Ohm | 19.2 and 38.3 Ohm | ss_hot, code 0 | schematic |
| Zero of each plate switch with its plate | at least 4 GHz | 4.95 and 14.2 GHz | ss_hot, code 0 | schematic |

The planted fault of `signoff/range.toml`, the divider's upper half drawn at half its width, was caught by the gain row in the same run; it now sits in `range/range.toml`. At code 0 a change of RANGE moves VOUT by the buffer's own offset, since VOUT = VREFL + Vos / beta, and the switched plates kick VOUT by up to about 0.3 V for some 20 ns while the range changes. The datasheet gives both.

The other rows of the second range have not yet run on the present drawing as a whole: `make range` was not run at 6b0b30c. Earlier runs outside the configurations, on the working tree before the plate switches were widened from 100 and 50 um, gave these at every corner on the schematic: outer loop margin at least 71.7 deg and inner at least 61.4 deg, settling within 67.3 ns, INL at most 0.255 LSB with the references at 2 and 5 Ohm, DNL of 0.469 LSB at mean plus 3 sigma of 50 samples at tt, noise at most 0.152 LSB, start-up within 0.331 LSB, the mode change within 68.8 ns, and 1.74 mW at tt. The model bench on the extracted buffer met its 15 % on the falling step at RANGE = 1 at tt (-7.2 %) but not at ff_cold (-23.8 %) or ff_hot (-15.2 %), which stays on the pending list.

The sign-off extracts capacitance only, so the layout is drawn to the resistance budgets of the drawn core, and `make resistance` records, outside CI, the loop and settling benches at their worst corners and the static supply drop on a resistance-and-capacitance extraction. Its run at commit 121a91e (the same circuit and layout as 8bc3d5d) met all 102 of its figures: at least 65.9 deg of phase margin and at most 2.52 dB of FVF peaking over every corner, codes 0, 128 and 255 and 10 and 30 pF, settling within 60.7 ns, and at most 2.0 mV of drop on VDD and 2.6 mV on VSS from the pin to any device source. The buffer layout notes give every figure. Magic's extraction counts the metal3 to metal4 capacitance over each MIM plate on top of the MIM device, which flatters the phase margin by 0.3 to 1.1 deg. `make mim-overlap` removes it from a copy of the extraction, and the worst margin is then 65.2 deg (ff_cold, 30 pF, code 0, on the layout of 121a91e). This stays on the pending list as a row of the tool.

The model bench fits the Verilog-A model to the transistors at each corner and steps both. The rising edges agree within 2 %. The falling edges agree within 13.5 %, because the transistors fall through a large-signal event that the model leaves out: on a long falling step stage 2 still pulls V2 below the FVF's window before the catch on V2 holds it, so the transistors undershoot and recover. The datasheet gives the model's equations, fitted parameters and the long record that it makes.

The three planted faults of `signoff/rouse_ladder.toml` were caught in the same run: Cm1 with its always-connected plate left out (schematic and layout alike) by `phase_margin` and by `model_up`, and the 2R leg of bit 2 drawn as one unit by `inl`. The missing via of the layout fault in `signoff/buffer.toml` was caught by LVS.

The headroom rows read each device's Vdsat by its schematic name, which the extraction renumbers, so they run on the schematic in `signoff/headroom.toml`. The overshoot misses at 30 pF for the reason given above, and the design notes record what was tried. The crossing corners, run outside CI by `make crossings` at 8bc3d5d, all met (the overshoot stretch row aside), are in `doc/crossings.rst`.

## Running it

The project needs ngspice 45, Tcl 8.6, GNU make, Magic, netgen and KLayout (the layout, its DRC and LVS), gnuplot (the plots), OpenVAF (the behavioural model), the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, the tested sign-off tool that judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The PDK, `signoff`, OpenVAF, Magic, netgen and KLayout come with the machine. On a fresh machine that has them, from the project's root:

```
sudo apt-get install -y make tcl ngspice gnuplot-nox && make main   # full-scale steps of the whole DAC at tt into 20 pF, waveform in build/main/settle_tt.png
.ci/run                                                             # installs what the tests use, then runs make test as CI does
```

On 8 cores a clean clone of commit 6b0b30c passed `.ci/run` in 1877 s with an empty HOME and gnuplot not yet installed, 77 s past the 30 minutes that CI is given: 1312 s for the rows of the DAC's configuration and 552 s for its planted faults, with the other configurations beside them, which slowed the faults from about 290 s. The pending list holds this. There is no room in CI for more, so the rows of the second range run outside CI (see above), and the settle, carry and range change benches now give each edge 500 ns or 250 ns in place of 1 us or 400 ns, with the same figures (design notes). `make test` checks that the generated files match their generators, builds the layout and the model, runs the tcltest suite and runs `signoff run` on each configuration in `signoff/`, the DAC's own in front and the others beside it at the lowest priority. `make main` and `make plots` (the datasheet's plots) draw with gnuplot. `make layout-plot` draws `doc/buffer_layout.png` with `$PYTHON_EXE`'s `klayout` module. `make model` compiles the Verilog-A model into `build/model/rouse_ladder.osdi` for the generic x86-64 CPU. `make long-record` steps the model through 10,000 codes (results in the datasheet), and `make model-defaults` refits the default card `model/rouse_ladder_tt.model` at tt. `make crossings` runs the shortest bench of each block at the crossing corners that the supply, temperature and passive ranges allow, outside CI, with its output under `build/crossings` and `build/crossings_headroom` (results in `doc/crossings.rst`). `make resistance` runs the loop and settling benches at their worst corners and the static supply drop on a resistance-and-capacitance extraction of the buffer, outside CI, with a summary in `build/rc/summary.txt` (results in `doc/buffer_layout.rst`). `make mim-overlap` reruns the loop bench on a copy of the extraction without the metal3 to metal4 capacitance that Magic counts over each MIM plate (results in `build/mim/compare.txt`). `make equations` evaluates the datasheet's design equations on the operating point at tt and ss_hot and prints each derived figure beside the loop, inner loop and model benches' own (results in `build/equations/equations.txt` and the datasheet). `make range` runs, outside CI, the rows of the second range that CI runs at tt alone, at every corner, from `range/range.toml` and `range/schematic.toml`, with its output under `build/range` and `build/range_schematic`.

## Layout of the project

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: `ladder`, `bias`, `stage1`, `stage2`, `fvf`, `stage3`, `feedback` (the second range's divider, switches and decode), joined by `buffer` and `rouse_ladder` |
| `model/` | the Verilog-A model of the whole DAC, the model bench that fits it to the transistors at each corner (`bench.tcl`, `fit.tcl`, decks in `decks/`), the long record and the generated default card at tt |
| `layout/` | the Magic script that draws the buffer core (`make layout`, into `build/layout/`) |
| `benches/` | ngspice testbenches, one per bench of the configurations in `signoff/` and `analysis/` |
| `meas/` | INL, DNL, offset, settling, overshoot, carry-glitch and function-error measurements in Tcl |
| `tests/` | tcltest cases of the measurements, the supply-drop measurement, the model's fits, the plots and the design equations; their inputs are in `tests/cases/`, written by `make_cases.tcl`, and the planted faults (two in circuits, two in the layout) are patches in `tests/faults/` |
| `scripts/` | the datasheet's plots drawn from sign-off run folders (gnuplot), the layout picture (KLayout's Python module), the design equations of `make equations`, and the supply-drop measurement, summary and MIM-overlap steps of `make resistance` and `make mim-overlap` |
| `signoff/` | sign-off configurations (`rouse_ladder.toml` for the DAC with its model bench and two planted circuit faults, `range.toml` for the rows of the second range and of the references' 5 Ohm with its planted divider fault, `buffer.toml` for the drawn buffer with its DRC, LVS and planted layout fault, `headroom.toml` for the headroom and plate switch rows on the schematic, `schematic.toml` for the buffer's inner and outer loops and settling on its schematic with no wiring, in both ranges), the specification's locked limits and the pending list |
| `analysis/` | configurations of benches that have no row, kept out of `signoff/` so that CI does not run them: supply rejection of the whole DAC (`psrr.toml`) and the buffer's operating point by schematic device name (`operating_point.toml`) |
| `crossings/` | configurations of the crossing corners (the DAC and its headroom), kept out of `signoff/` so that CI does not run them |
| `range/` | configurations of the second range's rows at every corner (`make range`), kept out of `signoff/` so that CI does not run them |
| `doc/` | datasheet, design review table, design notes and the buffer's layout |
