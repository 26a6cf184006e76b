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

RESULTS_TABLE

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
