# mbagmc

mbagmc is the I or Q baseband channel-select filter of a direct-conversion receiver on IHP SG13G2. It is a fully differential fourth-order Butterworth gm-C low-pass filter with a 1.00 MHz cutoff. It takes the downconversion mixer's output, removes everything above the channel edge and drives the sampling capacitance of a SAR ADC. Its transconductors are emitter-degenerated npn13G2 pairs, whose low flicker corner and gm of I/VT keep the baseband's flicker noise low. A delta-VBE/R bias core makes gm track the degeneration resistor, so the cutoff follows one resistor and one capacitor over process and temperature, and a 3-bit capacitor trim on static pins takes out the rest.

```
            500 R/side                                                 2 pF/side
  inp/inn ──/\/\──▶ biquad_1 ──▶ biquad_2 ──▶ out_buffer ──▶ outp/outn ──┬──┤├──
   (mixer)          Q 1.3066     Q 0.5412     npn followers             │
                    f0 1 MHz     f0 1 MHz     hv cascodes               │
                       ▲  ▲       ▲ ▲  ▲ n1      ▲                      │
  trim[2:0] ─▶ trim_driver────────┘ │  └──── dc_servo ◀─────────────────┘
                          │         │          ▲  (integrator, injector)
               bias_core ─┴─ vbn, vcm, vclamp, vcas
  servo ─▶ mode_driver ─── en, enb ────────────┘
  bw ────▶ bw_driver ───── ent, enlb ─▶ the twin of every transconductor,
                                        both cmfb_twin and the servo's injector
```

The channel runs from 2.375 to 2.625 V over -40 to 85 C. Every block is a hand-written SPICE subcircuit on the kit's devices under `cells/`. The high-Q section biquad_1 is also drawn (`layout/biquad_1.py`, see below), and every channel figure is simulated on its extraction.

With the `servo` pin high, a DC-offset servo senses the output pins, integrates their differential DC and injects a correcting current into the n1 nodes of biquad_2, which turns the channel into a band-pass from about 0.5 kHz to 1 MHz (see "Servo mode" below). With the pin low or floating the servo draws no current and the channel is the one of the specification.

With the `bw` pin high, a switched twin beside every transconductor turns on, so every G doubles and the cutoff moves to 2 MHz at the same Q. The trim code found for 1 MHz is kept. The common-mode amplifiers switch a twin diode with the mode, so their loops keep their crossover, and the servo's injector has a twin of its own, so the servo keeps its corner and range. With the pin low or floating the twins are off, and only their capacitance is left on the nodes (see `doc/notes/twin.md`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| `inp`, `inn` | in | mixer output, DC coupled, common mode 1.50 V ± 0.05 V |
| `outp`, `outn` | out | to the SAR ADC, common mode about 0.75 V |
| `trim2..trim0` | in | static cutoff code, 2.5 V CMOS, binary; a floating pin reads as the default code 3 |
| `servo` | in | static, 2.5 V CMOS; high turns the DC-offset servo on; a floating pin reads low (off) |
| `bw` | in | static, 2.5 V CMOS; high selects the 2 MHz bandwidth; a floating pin reads low (1 MHz) |
| `vdd`, `vss` | supply | 2.375 to 2.625 V |

## Results

Each figure comes from `bash .ci/run` (`make test`, which runs `signoff run` on both configurations) in a fresh clone of commit 6532583, at the three sign-off corners: tt (2.5 V, 27 C), slow_cold (ss, 2.375 V, -40 C, resistor, capacitor and HBT corners wcs) and fast_hot (ff, 2.625 V, 85 C, bcs). It ended SIGNOFF PASS on both configurations. The worst corner is given, and mismatch rows take the worst of 10 samples at each corner. In the column "From", "extracted" means biquad_1 as extracted from its layout by signoff (Magic, capacitance only) with every other block on its schematic and estimated wire loads. Every row of the specification is taken with the `servo` pin low. `doc/datasheet.md` gives the least, typical and greatest figure of every row from the same run.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| cutoff after trim, 27 C, 2.5 V | 0.95 to 1.05 MHz | 0.983 MHz (range 0.983 to 1.010) | fast_hot | extracted |
| cutoff with the code held, 2.375 to 2.625 V, -40 to 85 C | 0.90 to 1.10 MHz | 0.970 MHz (range 0.970 to 1.023) | fast_hot | extracted |
| cutoff at the default code (spread, reported) | none | 0.821 to 1.226 MHz | slow_cold, fast_hot | extracted |
| passband gain at 100 kHz | ±0.5 dB | -0.108 dB | fast_hot | extracted |
| attenuation at 4 MHz | at least 40 dB | 47.4 dB | slow_cold | extracted |
| cutoff after trim, mismatch | 0.95 to 1.05 MHz | 0.977 to 1.023 MHz | fast_hot, slow_cold | extracted |
| cutoff with the code held, mismatch | 0.90 to 1.10 MHz | 0.964 to 1.036 MHz | slow_cold | extracted |
| passband gain at 100 kHz, mismatch | ±0.5 dB | -0.135 dB | fast_hot | extracted |
| attenuation at 4 MHz, mismatch | at least 40 dB | 46.8 dB | slow_cold | extracted |
| input-referred noise at 10 kHz | at most 50 nV/√Hz | 40.9 nV/√Hz | fast_hot | extracted |
| noise at 1 kHz over noise at 100 kHz | at most 1.5 | 1.341 (ss/wcs, 85 C, 2.375 V, `signoff/warm_noise.toml`; 1.146 to 1.198 at slow_cold and fast_hot in `signoff sim`) | slow_hot | extracted |
| output noise, 10 kHz to 1 MHz (stretch) | at most 40 µV | 36.2 µV | fast_hot | extracted |
| HD3, 100 kHz, 200 mVpp differential output | at most -45 dBc (stretch -55) | -56.1 dBc | slow_cold | extracted |
| supply power | at most 2.0 mW | 1.78 mW | tt | extracted |
| 4 MHz blocker rejection (function, typical) | at least 40 dB | 48.4 dB | tt | extracted |
| 100 kHz tone gain beside the blocker | ±0.5 dB | -0.23 dB | slow_cold | extracted |
| largest npn13G2 VCE, supply ramp through full-scale signal | at most 1.5 V | 1.14 V | slow_cold | extracted |
| largest npn13G2 VCE over every start-up run (project rows) | at most 1.5 V | 1.399 V (input held at 0 V through start-up; `bash .ci/run` on 872468f, with the twins) | fast_hot | extracted |
| common-mode loop phase margin, codes 0 and 7 | at least 55° | 56.2° (biquad_1 n1, code 7; `signoff sim` of `stability` on 7e7942b, with the twins) | fast_hot | extracted |
| core current after each supply ramp over its started value | 0.95 to 1.05 | 1.000 | every corner | extracted |
| output offset, one sigma of 30 samples at code 3 (reported) | none | 9.3 to 14.3 mV | the three corners | extracted |
| model against transistors on cutoff | at most 3 % | 1.32 % | slow_cold | model, extracted |
| model against transistors on each cell's HD3, 50 and 200 mV peak (project rows) | ±1.5 dB | -0.29 dB | fast_hot | model |
| model against transistors on each cell's 1 dB compression point (project rows) | ±1 dB | 0.055 dB | fast_hot | model |
| model against transistors on noise at 10 kHz (project row) | ±1 dB | -0.064 dB | slow_cold | model, extracted |
| model against transistors on the 1 kHz over 100 kHz noise ratio (project row) | ±1 dB | -0.286 dB | fast_hot | model, extracted |
| model against transistors on the channel's HD3 (project row) | ±1.5 dB | -0.172 dB | fast_hot | model, extracted |
| two-tone in-band IM3 from the model (reported) | none | -58.4 dBc | slow_cold | model |
| Q of the drawn section alone, code 3 | 1.24 to 1.37 | 1.283 (range 1.283 to 1.289) | fast_hot | extracted section alone |
| DRC of the drawn section | zero errors | 0 | | layout |
| LVS of the drawn section | match | match | | layout |

With the `servo` pin high, the same run gave these figures for the project's servo rows (extracted section, every other block schematic):

| Row (project) | Limit | tt / slow_cold / fast_hot |
|---|---|---|
| residual output offset, one sigma of 30 samples at code 3 | at most 1.5 mV | 0.469 / 0.463 / 0.468 |
| output with ±60 mV of differential DC at the input | at most 2 mV | 0.010 / 0.007 / 0.019 |
| high-pass corner, held code | 0.2 to 2 kHz | 0.431 / 0.268 / 0.730 |
| passband gain at 100 kHz | ±0.5 dB | -0.082 / -0.069 / -0.090 |
| input-referred noise at 10 kHz | at most 50 nV/√Hz | 42.0 / 37.7 / 45.4 |
| output 3 ms after the pin rises, against its final value | at most 1 mV | 0.010 / 0.209 / 0.000 |
| biquad_2 n1 common mode, servo on against off | within 20 mV | 2.4 / 5.7 / 6.9 |
| servo common-mode loop margin, codes 0 and 7 | at least 55° | 78.6 / 80.3 / 76.9 |
| largest npn13G2 VCE, servo on from a 100 ns ramp or the pin rising | at most 1.5 V | 1.287 / 1.273 / 1.335 |
| model against transistors on the high-pass corner | at most 10 % | 0.100 % worst (fast_hot) |
| noise at 1 kHz over noise at 100 kHz (reported) | none | 3.19 / 2.43 / 4.42 |
| supply current added by the servo (reported) | none | 43.3 / 30.5 / 57.2 µA |

The trim search holds code 3 at tt, code 0 at slow_cold and code 7 at fast_hot, the end of the range. The figures above predate the twins. The latest full run, `bash .ci/run` in a fresh clone of 872468f, took 73 min 34 s and 500.5 CPU minutes (user plus system) and ended SIGNOFF PASS for biquad_1 and warm_noise and SIGNOFF OPEN for mbagmc: every locked and project row was met except those in `signoff/pending` (the rows of `response_wide`, whose 2 MHz held grid found no operating point at slow_cold and fast_hot, and four 2 MHz servo rows; the stretch row `wide_output_noise` of `response_wide` was not measured either), and all six planted faults were caught. Its largest npn13G2 VCE over the start-up benches is 1.371 V (`startup`), 1.370 V (`startup_medium`, `startup_fast`), 1.399 V (`startup_low`) and 1.433 V (`startup_wide`), each at fast_hot; the start-up deck holds each node with 1 TΩ in place of the channel's 1 GΩ (see `doc/notes/startup.md`). That run trimmed slow_cold to code 0 at 1.0145 MHz and fast_hot to code 7 at 0.9889 MHz (extracted section). The run on 6532583, from which the figures above come, took 23 min 15 s on 8 cores and 176.1 CPU minutes (user plus system, as `time` prints it), with no other work on the machine. That is over the 150 CPU minutes that a 2-core machine can afford inside CI's 120-minute limit. Against the run on 8ca049a (142.3 CPU minutes) the servo's offset bench grew from about 6.5 to 25 minutes of run time, because each servo-on operating point is now reached by a sweep of the pin, and every unchanged bench ran about 20% longer, which was not explained. The shorter 1 ms start-up step and the model's HD3 comparison inside the distortion bench saved about 20 minutes of run time (see `doc/notes/bench-runs.md`). A second run, in a fresh clone of 19b96c1, which differs from 6532583 only in docs and `doc/datasheet.py`, also ended SIGNOFF PASS on both configurations but took 30 min 30 s and 231.8 CPU minutes, over both targets. Only light editing ran beside it, so the spread between the two runs on the same benches, about 30%, lies with the machine and was not explained.

Each block's shortest testbench, the section's Q and the channel's response, power, start-up and channel transient were also run once outside CI at four crossings of process, supply, temperature and passives (`benches/crossings/`, see `doc/notes/crossings.md`). Every row held. The crossings showed that the vcas and vclamp reference drops followed the rhigh sheet, which left 10 mV of VCE margin in the base-low follower at ff, 85 C with the resistors at wcs. The drops are now rppd dividers (see `doc/notes/out-buffer.md`). The supply power reached 2.44 mW at fast_hot in those runs, before the new drops added 13 µA to the core at tt. The specification sets power at typical only.

The model rows come from the Verilog-A channel in `model/`, compiled with OpenVAF by `make model`, whose cells take their parameters from a gm_cell bench at the same corner and whose biquad_1 takes the wiring capacitance of its integrating nodes from the extraction (see `doc/notes/model.md`). Each model cell has a twin beside it, fitted from a gm_twin at the same corner, which is on in the 2 MHz mode and leaves only its off capacitance on the nodes in the 1 MHz mode.

## Layout

biquad_1 is drawn whole by `layout/biquad_1.py`, which places the cells drawn by `layout/parts/` (cap_array, gm_cell and its switched twin gm_twin at 8 and 5 units, cmfb_twin) on two rows around one channel of Metal3 tracks. The lower row holds gin, gfb and gfw, each with its twin on its right. In the upper row C1 stands upright, and C2, the two common-mode amplifiers and gq with its twin above it lie on their sides, each stack with a strip of Metal4 lanes down to the channel. `make layout` writes `build/layout/biquad_1.gds`, which is never committed, and `make picture` writes the picture below from it. The section measures 885.1 × 444.9 µm (393 792 µm², the figure `biquad_1.area_um2`, as `signoff run signoff/biquad_1.toml` reports it), which is 1.6% under the plan's ceiling of 400 000 µm² for the section with its twins. `signoff/biquad_1.toml` judges it alone: DRC, LVS, extraction and its Q. `doc/notes/layout.md` gives the floorplan, the matching and what the extraction moved.

![biquad_1 layout](doc/biquad_1_layout.png)

## Planted faults

Seven planted faults under `tests/faults/` check that the sign-off catches a slip in each guarded part. Each circuit fault in biquad_1 patches the cell file and the layout with the same slip and rebuilds the layout. The model fault patches the Verilog-A source and rebuilds the model. The servo fault patches dc_servo, which has no layout yet.

| Fault | Configuration | Slip | Check that must fail |
|---|---|---|---|
| `re_half_width` | mbagmc | the emitter resistors drawn at half width, which also moves the model's extracted R_E | cutoff_trimmed |
| `no_loop_zero` | mbagmc | the 2 pF cap across the error amplifier's degeneration left out | loop_margin |
| `clamp_from_supply` | mbagmc | the tail clamps fed from vdd, as in the first cut | startup_fast_vce (the 100 ns ramps, the shortest start-up bench) |
| `gq_drawn_straight` | biquad_1 | the damping cell gq drawn with its inputs straight, layout only | LVS |
| `model_tanh_over_vt` | mbagmc | the model pair's tanh argument taken over VT in place of 2VT | model_cutoff |
| `injector_crossed` | mbagmc | the drains of the servo's injector pair crossed, so the servo loop turns positive | servo_input_offset |
| `twins_wrong_sense` | mbagmc | every twin of biquad_1 takes ent and enlb swapped, in the cell and the layout, so its twins run in the 1 MHz mode | power (2.488 mW against 2.0 at tt, `signoff sim signoff/mbagmc.toml power` on a patched copy of fd772c9) |

## Long records and datasheet

`make long` runs the records that are too long for CI on the model channel at tt, slow_cold and fast_hot: two-tone IM3 against tone amplitude, the 4 MHz blocker level that compresses the wanted tone by 1 dB, a spectrum of 2^16 points with seeded noise sized from the model's `.noise`, HD3 against output amplitude, and the cutoff of both modes over temperature and supply (see `doc/notes/long-records.md`). `make datasheet` writes `doc/datasheet.md` and its plots from a finished sign-off run, and `make offset-split` splits the offset sigma by block. The datasheet gives every row's least, typical and greatest figure, the trim codes, the cutoff error budget, the offset contributors, the 2 MHz mode's figures beside the 1 MHz mode's and the area.

## Using the project

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off tool. `signoff` judges every figure against the specification's locked limits (`signoff/mbagmc.limits.toml` and `signoff/biquad_1.limits.toml`). The layout scripts need KLayout's Python module (`$PYTHON_EXE`), and the model needs OpenVAF. The plots of `make long` and `make datasheet` need matplotlib under `python3`, which `.ci/run` does not install, because CI builds neither. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures, all of which stand in `signoff/pending` with their reasons.

The test command is

    make test

which runs the unit tests of the measurement code (`make unit`), builds the model and the layout (`make model`, `make layout`) and then runs `signoff run` on every configuration under `signoff/`. `.ci/run` installs what the tests need and calls it. While you design, run one bench at one corner:

    signoff sim signoff/mbagmc.toml response --corner tt

`make sim` builds the model and the layout, then runs the response, power and channel benches at the typical corner. Block testbenches live under `benches/blocks/` with their own configurations there.

| Bench | Form | What it prints |
|---|---|---|
| `response` | trim search, then AC at the held code over 2.375, 2.5, 2.625 V and -40, 27, 85 C | cutoff after trim, cutoff with the code held, cutoff at the default code, gain at 100 kHz, attenuation at 4 MHz |
| `noise` | `.noise` at the searched code, noiseless 500 Ω source | input-referred density at 10 kHz, ratio of 1 kHz to 100 kHz, integrated output noise |
| `distortion` | transient, 100 kHz tone at 200 mVpp differential output | HD3 |
| `power` | transient from a supply ramp | supply power |
| `channel` | transient from a 10 µs supply ramp, 100 kHz tone and a 4 MHz blocker of 200 mVpp each at the input | tone gain, blocker rejection, largest VCE of every npn13G2 |
| `stability` | Tian probe between each cmfb_amp's output bar and its load gates, codes 0 and 7 | phase margin of every common-mode loop |
| `startup`, `startup_medium`, `startup_fast` | codes 0 and 7, a supply ramp of 1 ms, 10 µs or 100 ns (one bench each, so they run side by side) with the input rising before or after the supply, then the input falling to 0 V in 10 ns | core current over its value when started from an initial condition, largest VCE of every npn13G2 in each run |
| `startup_low` | codes 0 and 7, the 100 ns and 10 µs supply ramps with the mixer output held at 0 V through the ramp and 40 µs beyond | core current over its value when started from an initial condition, largest VCE of every npn13G2 in each run |
| `offset` | operating point at code 3 over 30 mismatch samples | differential output offset |
| `model` | the model cells fitted to a gm_cell and a gm_twin of each kind biased by bias_core, then the model channel against transistors at the searched code in both modes | cutoff error in each mode, each cell's HD3 and 1 dB compression error, the channel's noise and HD3 errors, two-tone IM3 |
| `servo_offset` | operating point with the servo on at code 3 over 30 mismatch samples; a sample whose operating point falls back to a transient fails | residual differential output offset |
| `servo_dc` | operating points at code 3 with the servo off and on, and on with +60 mV and -60 mV of differential DC at the input | output offset, n1 common-mode shift of biquad_2, supply current off and on |
| `servo_response` | trim search, then AC and `.noise` with the servo on at the held code | high-pass corner, gain at 100 kHz, input-referred noise at 10 kHz, ratio of 1 kHz to 100 kHz |
| `servo_settling` | transient from the operating point with the servo off, 30 mV of differential DC at the input, the pin rising in 10 ns | output 3 ms later against the operating point with the servo on |
| `servo_stability` | Tian probe at the servo's common-mode bar, servo on, codes 0 and 7 | phase margin of the servo integrator's common-mode loop |
| `servo_startup` | codes 0 and 7, the servo on from a 100 ns supply ramp, and the pin rising while the channel runs after a 10 µs ramp | core current ratio, largest VCE of every npn13G2 |
| `servo_offset_wide`, `servo_dc_wide`, `servo_settling_wide`, `servo_stability_wide`, `servo_startup_wide` | as their 1 MHz namesakes with the `bw` pin high throughout; `servo_offset_wide` solves the servo-on point alone | the same figures, each named with a `wide_` prefix except those of `servo_startup_wide` |
| `servo_response_wide` | trim search at 1 MHz, then AC and `.noise` with the servo on and the `bw` pin high at the held code | high-pass corner, gain at 100 kHz, input-referred noise at 10 kHz, ratio of 1 kHz to 100 kHz, in the 2 MHz mode |
| `response_wide` | trim search at 1 MHz, then AC at the held code with the `bw` pin high over the same grid, and `.noise` there | 2 MHz cutoff at 27 C and 2.5 V and over the grid, gain at 100 kHz, attenuation at 8 MHz, input-referred noise at 10 kHz, integrated output noise |
| `distortion_wide`, `stability_wide` | as `distortion` and `stability` with the `bw` pin high | HD3, phase margin of every common-mode loop in the 2 MHz mode |
| `startup_wide` | codes 0 and 7, on from a 100 ns supply ramp with the `bw` pin high, and the pin rising or falling at 30 µs while the channel runs | core current ratio, largest VCE of every npn13G2, time for both outputs to settle within 10 mV after the `bw` edge |
| `section` | biquad_1 alone at code 3 in `signoff/biquad_1.toml`, biased from the bias_core and trim_driver schematics and loaded by a gm_cell | Q where the phase has turned by 90° |

The trim search and the trimmed benches are in `mbagmc/benches.py`, the servo benches in `mbagmc/servo.py`. `servo_offset_wide` and `servo_dc_wide` are not in `signoff/mbagmc.toml` at present, because some of their operating points in the 2 MHz mode are not found (see `signoff/pending`); their code stays in `mbagmc/servo.py`. The search sweeps the code at 27 C and 2.5 V at the corner's process, keeps the code whose cutoff lies nearest 1.00 MHz, and holds it for every other condition.

Every transconductor pair and both output followers are npn13G2 with four emitters, which keeps the base-current flicker of the slow HBT corner under the 1.5 ratio when warm. `signoff/warm_noise.toml` runs the `noise` bench at the slow process at 27 C and 85 C and at typical at 85 C (see `doc/notes/warm-flicker.md`).

## Documents

- `doc/design_review.rst` holds the cases found in the review of the plan and the run that covers each.
- `doc/notes/` holds one note per block, with its design, results and the failures met on the way.
