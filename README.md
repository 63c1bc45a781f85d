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

RESULTS_TABLE

## Running it

The project needs ngspice 45, Tcl 8.6, GNU make, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, the tested sign-off tool that judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine with those tools, from the project's root:

```
make main    # full-scale steps of the whole DAC at tt into 20 pF, waveform in build/main/settle_tt.png
make test    # generated files, the tcltest suite and signoff run on each configuration, as CI runs them
```

`.ci/run` installs the packages that it needs and then runs `make test`. `make plots` remakes the datasheet's plots.

## Layout of the project

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: `ladder`, `bias`, `stage1`, `stage2`, `fvf`, `stage3`, joined by `buffer` and `rouse_ladder` |
| `benches/` | ngspice testbenches, one per bench of `signoff/rouse_ladder.toml` |
| `meas/` | INL, DNL, offset, settling and function-error measurements in Tcl |
| `tests/` | tcltest cases of the measurements; their inputs are in `tests/cases/`, written by `make_cases.tcl` |
| `scripts/` | plotting of waveforms and INL for the documents (ImageMagick) |
| `signoff/` | sign-off configuration, the specification's locked limits and the pending list |
| `doc/` | datasheet, design review table and design notes |
