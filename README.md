# mbagmc

mbagmc is the I or Q baseband channel-select filter of a direct-conversion receiver on IHP SG13G2. It is a fully differential fourth-order Butterworth gm-C low-pass filter with a 1.00 MHz cutoff. It takes the downconversion mixer's output, removes everything above the channel edge and drives the sampling capacitance of a SAR ADC. Its transconductors are emitter-degenerated npn13G2 pairs, whose low flicker corner and gm of I/VT keep the baseband's flicker noise low. A delta-VBE/R bias core makes gm track the degeneration resistor, so the cutoff follows one resistor and one capacitor over process and temperature, and a 3-bit capacitor trim on static pins takes out the rest.

```
            500 R/side                                                 2 pF/side
  inp/inn ──/\/\──▶ biquad_1 ──▶ biquad_2 ──▶ out_buffer ──▶ outp/outn ──┤├──
   (mixer)          Q 1.3066     Q 0.5412     npn followers
                    f0 1 MHz     f0 1 MHz     hv cascodes
                       ▲  ▲         ▲  ▲          ▲
  trim[2:0] ─▶ trim_driver──────────┘  │          │
                          │            │          │
               bias_core ─┴─ vbn, vcm, vclamp ────┘ vcas
```

The channel runs from 2.375 to 2.625 V over -40 to 85 C. Every block is a hand-written SPICE subcircuit on the kit's devices under `cells/`. The high-Q section biquad_1 is also drawn (`layout/biquad_1.py`, see below), and every channel figure is simulated on its extraction.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `inp`, `inn` | in | mixer output, DC coupled, common mode 1.50 V ± 0.05 V |
| `outp`, `outn` | out | to the SAR ADC, common mode about 0.75 V |
| `trim2..trim0` | in | static cutoff code, 2.5 V CMOS, binary; a floating pin reads as the default code 3 |
| `vdd`, `vss` | supply | 2.375 to 2.625 V |

## Results

Each figure comes from `bash .ci/run` (`make test`, which runs `signoff run` on both configurations) in a fresh clone of commit cd72dfb, at the three sign-off corners: tt (2.5 V, 27 C), slow_cold (ss, 2.375 V, -40 C, resistor, capacitor and HBT corners wcs) and fast_hot (ff, 2.625 V, 85 C, bcs). The worst corner is given, and mismatch rows take the worst of 10 samples at each corner. In the column "From", "extracted" means biquad_1 as extracted from its layout by signoff (Magic, capacitance only) with every other block on its schematic and estimated wire loads.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| cutoff after trim, 27 C, 2.5 V | 0.95 to 1.05 MHz | 0.972 MHz (range 0.972 to 1.020) | slow_cold | extracted |
| cutoff with the code held, 2.375 to 2.625 V, -40 to 85 C | 0.90 to 1.10 MHz | 0.958 MHz (range 0.958 to 1.031) | slow_cold | extracted |
| cutoff at the default code (spread, reported) | none | 0.790 to 1.181 MHz | slow_cold, fast_hot | extracted |
| passband gain at 100 kHz | ±0.5 dB | -0.098 dB | fast_hot | extracted |
| attenuation at 4 MHz | at least 40 dB | 47.4 dB | tt | extracted |
| cutoff after trim, mismatch | 0.95 to 1.05 MHz | 0.958 to 1.028 MHz | slow_cold | extracted |
| cutoff with the code held, mismatch | 0.90 to 1.10 MHz | 0.946 to 1.040 MHz | slow_cold | extracted |
| passband gain at 100 kHz, mismatch | ±0.5 dB | -0.110 dB | fast_hot | extracted |
| attenuation at 4 MHz, mismatch | at least 40 dB | 47.0 dB | tt | extracted |
| input-referred noise at 10 kHz | at most 50 nV/√Hz | 40.9 nV/√Hz | fast_hot | extracted |
| noise at 1 kHz over noise at 100 kHz | at most 1.5 | 1.33 | tt | extracted |
| output noise, 10 kHz to 1 MHz (stretch) | at most 40 µV | 36.3 µV | fast_hot | extracted |
| HD3, 100 kHz, 200 mVpp differential output | at most -45 dBc (stretch -55) | -55.8 dBc | slow_cold | extracted |
| supply power | at most 2.0 mW | 1.75 mW | tt | extracted |
| 4 MHz blocker rejection (function, typical) | at least 40 dB | 47.5 dB | tt | extracted |
| 100 kHz tone gain beside the blocker | ±0.5 dB | -0.22 dB | slow_cold | extracted |
| largest npn13G2 VCE, supply ramp through full-scale signal | at most 1.5 V | 1.13 V | slow_cold | extracted |
| largest npn13G2 VCE over every start-up run (project row) | at most 1.5 V | 1.368 V | fast_hot | extracted |
| common-mode loop phase margin, codes 0 and 7 | at least 55° | 62.8° | fast_hot | extracted |
| core current after each supply ramp over its started value | 0.95 to 1.05 | 1.000 | every corner | extracted |
| output offset, one sigma of 30 samples at code 3 (reported) | none | 8.1 to 12.5 mV | the three corners | extracted |
| model against transistors on cutoff | at most 3 % | 1.10 % | slow_cold | model, extracted |
| model against transistors on each cell's HD3, 50 and 200 mV peak (project rows) | ±1.5 dB | -0.30 dB | fast_hot | model, schematic gm_cell |
| two-tone in-band IM3 from the model (reported) | none | -57.8 dBc | slow_cold | model |
| Q of the drawn section alone, code 3 | 1.24 to 1.37 | 1.284 (range 1.284 to 1.289) | fast_hot | extracted section alone |
| DRC of the drawn section | zero errors | 0 | | layout |
| LVS of the drawn section | match | match | | layout |

The trim search holds code 2 at tt, code 0 at slow_cold and code 6 at fast_hot. Against the schematic the extraction moved the cutoff down by 0.9 to 2.9% over the codes and corners on commit 12e7229, which the search takes out (see `doc/notes/layout.md`).

The fast, hot, low-supply crossing (ff, 85 C, 2.375 V) was run once outside CI on the extracted section with `signoff sim signoff/mbagmc.toml distortion --corner fast_hot --at vdd=2.375` and the same for `channel`, on the tree of commit ce07b5c. It gives an HD3 of -64.3 dBc, a tone gain of -0.17 dB, 48.7 dB of blocker rejection and a largest VCE of 1.06 V, all at the searched code 6. The other crossings (slow and cold for each block's shortest bench, and the passives against the transistors) have not been run on the extracted section.

The model rows come from the Verilog-A channel in `model/`, compiled with OpenVAF by `make model`, whose cells take their parameters from a gm_cell bench at the same corner and whose biquad_1 takes the wiring capacitance of its integrating nodes from the extraction (see `doc/notes/model.md`).

## Layout

biquad_1 is drawn whole by `layout/biquad_1.py`, which places the cells drawn by `layout/parts/` (cap_array, gm_cell at 8 and 5 units, cmfb_amp) on two rows around one channel of Metal3 tracks. `make layout` writes `build/layout/biquad_1.gds`, which is never committed, and `make picture` writes the picture below from it. The section measures 669.6 × 459.3 µm (307 552 µm², the figure `biquad_1.area_um2`), which is 2.5% over the plan's ceiling of 300 000 µm². `signoff/biquad_1.toml` judges it alone: DRC, LVS, extraction and its Q. `doc/notes/layout.md` gives the floorplan, the matching and what the extraction moved.

![biquad_1 layout](doc/biquad_1_layout.png)

## Planted faults

Five planted faults under `tests/faults/` check that the sign-off catches a slip in each guarded part. Each circuit fault patches the cell file and the layout with the same slip and rebuilds the layout. The model fault patches the Verilog-A source and rebuilds the model.

| Fault | Configuration | Slip | Check that must fail |
|---|---|---|---|
| `re_half_width` | mbagmc | the emitter resistors drawn at half width, which also moves the model's extracted R_E | cutoff_trimmed |
| `no_loop_zero` | mbagmc | the 2 pF cap across the error amplifier's degeneration left out | loop_margin |
| `clamp_from_supply` | mbagmc | the tail clamps fed from vdd, as in the first cut | startup_vce |
| `gq_drawn_straight` | biquad_1 | the damping cell gq drawn with its inputs straight, layout only | LVS |
| `model_tanh_over_vt` | mbagmc | the model pair's tanh argument taken over VT in place of 2VT | model_cutoff |

The parts that are not built yet stand in `signoff/pending`, which CI prints. These are three parts of the model (the model channel's HD3 beside the transistor figure, the compression of each cell, and noise taken from the cell benches), the datasheet, the records too long for CI (`make long`), and the crossings on the extracted section.

## Using the project

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off tool. `signoff` judges every figure against the specification's locked limits (`signoff/mbagmc.limits.toml` and `signoff/biquad_1.limits.toml`). The layout scripts need KLayout's Python module (`$PYTHON_EXE`), and the model needs OpenVAF. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures, all of which stand in `signoff/pending` with their reasons.

The test command is

    make test

which runs the unit tests of the measurement code (`make unit`), builds the model and the layout (`make model`, `make layout`) and then runs `signoff run` on every configuration under `signoff/`. `.ci/run` installs what the tests need and calls it. While you design, run one bench at one corner:

    signoff sim signoff/mbagmc.toml response --corner tt

`make sim` runs the response, power and channel benches at the typical corner. Block testbenches live under `benches/blocks/` with their own configurations there.

| Bench | Form | What it prints |
|---|---|---|
| `response` | trim search, then AC at the held code over 2.375, 2.5, 2.625 V and -40, 27, 85 C | cutoff after trim, cutoff with the code held, cutoff at the default code, gain at 100 kHz, attenuation at 4 MHz |
| `noise` | `.noise` at the searched code, noiseless 500 Ω source | input-referred density at 10 kHz, ratio of 1 kHz to 100 kHz, integrated output noise |
| `distortion` | transient, 100 kHz tone at 200 mVpp differential output | HD3 |
| `power` | transient from a supply ramp | supply power |
| `channel` | transient from a 10 µs supply ramp, 100 kHz tone and a 4 MHz blocker of 200 mVpp each at the input | tone gain, blocker rejection, largest VCE of every npn13G2 |
| `stability` | Tian probe between each cmfb_amp's output bar and its load gates, codes 0 and 7 | phase margin of every common-mode loop |
| `startup` | codes 0 and 7, supply ramps of 100 ns, 10 µs and 1 ms with the input rising before or after the supply, then the input falling to 0 V in 10 ns | core current over its value when started from an initial condition, largest VCE of every npn13G2 in each run |
| `offset` | operating point at code 3 over 30 mismatch samples | differential output offset |
| `model` | the model cells fitted to a gm_cell of each kind biased by bias_core, then the model channel against transistors at the searched code | cutoff error, each cell's HD3 and 1 dB compression error, the channel's noise and HD3 errors, two-tone IM3 |
| `section` | biquad_1 alone at code 3 in `signoff/biquad_1.toml`, biased from the bias_core and trim_driver schematics and loaded by a gm_cell | Q where the phase has turned by 90° |

The trim search and the trimmed benches are in `mbagmc/benches.py`. The search sweeps the code at 27 C and 2.5 V at the corner's process, keeps the code whose cutoff lies nearest 1.00 MHz, and holds it for every other condition.

## Documents

- `doc/design_review.rst` holds the cases found in the review of the plan and the run that covers each.
- `doc/notes/` holds one note per block, with its design, results and the failures met on the way.
