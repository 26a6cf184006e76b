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

The channel runs from 2.375 to 2.625 V over -40 to 85 C. Every block is a hand-written SPICE subcircuit on the kit's devices under `cells/`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `inp`, `inn` | in | mixer output, DC coupled, common mode 1.50 V ± 0.05 V |
| `outp`, `outn` | out | to the SAR ADC, common mode about 0.75 V |
| `trim2..trim0` | in | static cutoff code, 2.5 V CMOS, binary; a floating pin reads as the default code 3 |
| `vdd`, `vss` | supply | 2.375 to 2.625 V |

## Results

Every figure below is from the schematic, with estimated wire loads, and none from a drawn layout yet. Each comes from `signoff run signoff/mbagmc.toml` on commit db93110 at the three sign-off corners: tt (2.5 V, 27 C), slow_cold (ss, 2.375 V, -40 C, resistor, capacitor and HBT corners wcs) and fast_hot (ff, 2.625 V, 85 C, bcs). The worst corner is given, and mismatch rows take the worst of 10 samples at each corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| cutoff after trim, 27 C, 2.5 V | 0.95 to 1.05 MHz | 0.973 MHz (range 0.973 to 1.008) | tt |
| cutoff with the code held, 2.375 to 2.625 V, -40 to 85 C | 0.90 to 1.10 MHz | 0.960 MHz (range 0.960 to 1.019) | tt |
| cutoff at the default code (spread, reported) | none | 0.802 to 1.203 MHz | slow_cold, fast_hot |
| passband gain at 100 kHz | ±0.5 dB | -0.101 dB | fast_hot |
| attenuation at 4 MHz | at least 40 dB | 47.9 dB | slow_cold |
| cutoff after trim, mismatch | 0.95 to 1.05 MHz | 0.967 to 1.033 MHz | tt |
| cutoff with the code held, mismatch | 0.90 to 1.10 MHz | 0.954 to 1.045 MHz | tt |
| passband gain at 100 kHz, mismatch | ±0.5 dB | -0.108 dB | fast_hot |
| attenuation at 4 MHz, mismatch | at least 40 dB | 47.0 dB | tt |
| input-referred noise at 10 kHz | at most 50 nV/√Hz | 40.9 nV/√Hz | fast_hot |
| noise at 1 kHz over noise at 100 kHz | at most 1.5 | 1.33 | tt |
| output noise, 10 kHz to 1 MHz (stretch) | at most 40 µV | 36.2 µV | fast_hot |
| HD3, 100 kHz, 200 mVpp differential output | at most -45 dBc (stretch -55) | -56.0 dBc | slow_cold |
| supply power | at most 2.0 mW | 1.75 mW | tt |
| 4 MHz blocker rejection (function, typical) | at least 40 dB | 49.2 dB | tt |
| 100 kHz tone gain beside the blocker | ±0.5 dB | -0.23 dB | slow_cold |
| largest npn13G2 VCE, supply ramp through full-scale signal | at most 1.5 V | 1.17 V | tt |
| largest npn13G2 VCE over every start-up run (project row) | at most 1.5 V | 1.466 V | fast_hot |
| common-mode loop phase margin, codes 0 and 7 | at least 55° | 68.3° | fast_hot |
| core current after each supply ramp over its started value | 0.95 to 1.05 | 1.000 | every corner |
| output offset, one sigma of 30 samples at code 3 (reported) | none | 8.6 to 13.3 mV | the three corners |
| model against transistors on cutoff | at most 3 % | 0.31 % | slow_cold |
| model against transistors on each cell's HD3, 50 and 200 mV peak (project rows) | ±1.5 dB | -0.30 dB | fast_hot |
| two-tone in-band IM3 from the model (reported) | none | -57.9 dBc | slow_cold |

The fast, hot, low-supply crossing (ff, 85 C, 2.375 V) was run once outside CI with `signoff sim signoff/mbagmc.toml distortion --corner fast_hot --at vdd=2.375` and the same for `channel`, both on commit db93110. It gives an HD3 of -64.4 dBc, a tone gain of -0.17 dB, 48.3 dB of blocker rejection and a largest VCE of 1.06 V, all at the searched code 6.

The model rows come from the Verilog-A channel in `model/`, compiled with OpenVAF by `make model`, whose cells take their parameters from a gm_cell bench at the same corner (see `doc/notes/model.md`).

Three planted circuit faults under `tests/faults/` check that the sign-off catches a slip in each guarded part. Each is listed as a `[[fault]]` in `signoff/mbagmc.toml`.

| Fault | Slip | Row that must fail |
|---|---|---|
| `re_half_width` | the emitter resistors drawn at half width, which also moves the model's extracted R_E | cutoff_trimmed |
| `no_loop_zero` | the 2 pF cap across the error amplifier's degeneration left out | loop_margin |
| `clamp_from_supply` | the tail clamps fed from vdd, as in the first cut | startup_vce |

The parts that are not built yet stand in `signoff/pending`, which CI prints. These are the drawn and extracted biquad_1 with its own analog configuration, the layout fault, and three parts of the model (the model channel's HD3 beside the transistor figure, the compression of each cell, and noise taken from the cell benches).

## Using the project

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off tool. `signoff` judges every figure against the specification's locked limits (`signoff/mbagmc.limits.toml`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures, all of which stand in `signoff/pending` with their reasons.

The test command is

    make test

which runs the unit tests of the measurement code (`make unit`) and then `signoff run` on every configuration under `signoff/`. `.ci/run` installs what the tests need and calls it. While you design, run one bench at one corner:

    signoff sim signoff/mbagmc.toml response --corner tt

`make sim` runs the response, power and channel benches at the typical corner. Block testbenches live under `benches/blocks/` with their own configurations there.

| Bench | Form | What it prints |
|---|---|---|
| `response` | trim search, then AC at the held code over 2.375, 2.5, 2.625 V and -40, 27, 85 C | cutoff after trim, cutoff with the code held, cutoff at the default code, gain at 100 kHz, attenuation at 4 MHz |
| `noise` | `.noise` at the searched code, noiseless 500 Ω source | input-referred density at 10 kHz, ratio of 1 kHz to 100 kHz, integrated output noise |
| `distortion` | transient, 100 kHz tone at 200 mVpp differential output | HD3 |
| `power` | transient from a supply ramp | supply power |
| `channel` | transient from a 10 µs supply ramp, 100 kHz tone and a 4 MHz blocker of 200 mVpp each at the input | tone gain, blocker rejection, largest VCE of every npn13G2 |
| `stability` | Tian probe between each cmfb_amp and its load gates, codes 0 and 7 | phase margin of every common-mode loop |
| `startup` | codes 0 and 7, supply ramps of 100 ns, 10 µs and 1 ms with the input rising before or after the supply, then the input falling to 0 V in 10 ns | core current over its value when started from an initial condition, largest VCE of every npn13G2 in each run |
| `offset` | operating point at code 3 over 30 mismatch samples | differential output offset |

The trim search and the trimmed benches are in `mbagmc/benches.py`. The search sweeps the code at 27 C and 2.5 V at the corner's process, keeps the code whose cutoff lies nearest 1.00 MHz, and holds it for every other condition.

## Documents

- `doc/design_review.rst` holds the cases found in the review of the plan and the run that covers each.
- `doc/notes/` holds one note per block, with its design, results and the failures met on the way.
