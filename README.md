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

All figures come from one run of `signoff run signoff/rouse_ladder.toml` at commit f10fb76, over the five corners of the specification with 50 fixed-seed mismatch samples at tt. Every figure is from the schematic with estimated wire loads. The buffer is not drawn yet, so none is from an extracted layout, and the behavioural model is not built. The last line of that run was `SIGNOFF OPEN`: every row holds except the two rows of the model, which stand in `signoff/pending` with the other parts not built yet.

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| Loop unity-gain frequency, 20 pF, code 128 | at least 15 MHz | 19.5 MHz | ss_hot | schematic |
| Phase margin, 10 to 30 pF, code 128 | at least 55 deg | 65.0 deg | ff_cold, 30 pF | schematic |
| Phase margin at codes 0 and 255, 10 and 30 pF | at least 55 deg | 64.6 deg | ff_cold, 30 pF, code 0 | schematic |
| FVF peaking up to 10 x UGF, 20 pF | at most 3 dB | 2.07 dB | ff_cold, code 128 | schematic |
| Open-loop DC gain at 0.3 V | at least 75 dB | 116.1 dB | ss_hot | schematic |
| Settling, code 0 to 255, 20 pF, 1 LSB | at most 150 ns | 48.4 ns | ss_hot | schematic |
| Settling, code 255 to 0, 20 pF, 1 LSB | at most 150 ns | 47.4 ns | ss_hot | schematic |
| Settling within 100 ns, both steps (stretch) | at most 100 ns | 48.4 ns | ss_hot | schematic |
| INL after endpoint fit | at most 1 LSB | 0.062 LSB | ff_hot | schematic |
| DNL, mean plus 3 sigma over 50 samples | at most 0.9 LSB | 0.191 LSB | tt | schematic |
| Offset at code 128, mean plus and minus 3 sigma (stretch) | within 10 mV | -8.27 mV | tt | schematic |
| Function error, code sequence into 20 pF, typical | at most 2 LSB | 0.108 LSB | tt | schematic |
| Function error, code sequence into 20 pF | at most 4 LSB | 0.129 LSB | ff_hot | schematic |
| Power from 1.8 V at code 128 | at most 2.1 mW | 1.38 mW | tt | schematic |
| Model against transistors, both steps | | not built | | model |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Vds - Vdsat of the tail at codes 0 and 255 | at least 50 mV | 111 mV | ss_cold, code 255 |
| Vds - Vdsat of the input pair | at least 50 mV | 342 mV | ff_hot, code 0 |
| Input pair at code 0, fast corners at 1.62 V | at least 50 mV | 297 mV | ff_hot |
| Vds - Vdsat of the fold mirror | at least 50 mV | 77 mV | ff_cold, code 0 |
| Vds - Vdsat of the fold cascodes | at least 50 mV | 207 mV | ff_hot, code 255 |
| Vds - Vdsat of the FVF follower and shunt | at least 0 mV | 47 mV (shunt) | ss_hot, code 0 |
| Vds - Vdsat of the feedforward device at code 255 | at least 50 mV | 347 mV | ss_hot |
| FVF gain from V2 to X at low frequency | at least -0.5 dB | -0.127 dB | ff_hot, code 255 |
| Settling, code 255 to 0, fast corners at 1.62 V | at most 150 ns | 39.2 ns | ff_cold |
| INL at ff_hot and 1.62 V | at most 1 LSB | 0.060 LSB | ff_hot |
| Output error after a supply ramp | at most 2 LSB | 0.065 LSB | ss_hot |
| Peak reference current on code steps | at most 20 mA | 13.7 mA | ff_cold |
| Reference charge per code step | at most 3 pC | 2.63 pC | ff_hot |
| Highest voltage both switch gates of a bit reach together | at most 200 mV | 29 mV | ff_hot |
| INL with 50 Ohm references (stretch, expected to miss) | at most 1 LSB | 1.27 LSB, missed | ff_hot |

## Running it

The project needs ngspice 45, Tcl 8.6, GNU make, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, the tested sign-off tool that judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The PDK and `signoff` come with the machine. On a fresh machine that has them, from the project's root:

```
sudo apt-get install -y make tcl ngspice imagemagick && make main   # full-scale steps of the whole DAC at tt into 20 pF, waveform in build/main/settle_tt.png
.ci/run                                                             # installs what the tests use, then runs make test as CI does
```

On 8 cores a clean clone of commit 4c26e4a passed `.ci/run` in 766 s, nearly all of it the sign-off run. `make test` checks that the generated files match their generators, runs the tcltest suite and runs `signoff run` on each configuration in `signoff/`. `make main` and `make plots` (the datasheet's plots) draw with ImageMagick's `magick`. `make crossings` runs the shortest bench of each block at the crossing corners that the supply, temperature and passive ranges allow, outside CI, with its output under `build/crossings` (results in `doc/crossings.rst`).

## Layout of the project

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: `ladder`, `bias`, `stage1`, `stage2`, `fvf`, `stage3`, joined by `buffer` and `rouse_ladder` |
| `layout/` | the Magic script that draws the buffer core (`make layout`, into `build/layout/`) |
| `benches/` | ngspice testbenches, one per bench of `signoff/rouse_ladder.toml` |
| `meas/` | INL, DNL, offset, settling and function-error measurements in Tcl |
| `tests/` | tcltest cases of the measurements; their inputs are in `tests/cases/`, written by `make_cases.tcl` |
| `scripts/` | plotting of waveforms and INL for the documents (ImageMagick), and the layout picture (KLayout's Python module) |
| `signoff/` | sign-off configuration, the specification's locked limits and the pending list |
| `crossings/` | configuration of the crossing corners, kept out of `signoff/` so that CI does not run it |
| `doc/` | datasheet, design review table, design notes and the buffer's layout |
