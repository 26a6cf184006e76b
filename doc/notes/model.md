# Behavioural channel model

## Design

The model channel replaces every gm_cell by one Verilog-A device, `gm_cell_va` in `model/gm_cell.va`. The device is a tanh pair behind its emitter degeneration. An internal node x carries the differential base-emitter voltage v_x, and the cell solves

    i = (I_T / 2) tanh(v_x / 2VT)
    v_in = v_x + 2 R_E i

so the sides carry I_T/2 + i and I_T/2 - i against loads of I_T/2, and +i flows into outp. The small-signal transconductance is G = 1 / (2 R_E + 4 VT / I_T), the current limit is I_T/2, and HD3 follows from the same two parameters. A bare tanh with the same G and limit would overstate HD3 by the degeneration factor, which is why the pair and its resistor are kept apart. VT is the simulator's `$vt`, so the model must run at the temperature it was extracted at.

Each output has r_out and c_out per side to the `ref` pin, and each input has c_in per side. The noise is an input-referred white density carried to the output by G, with a flicker term of equal density at `flicker_corner`.

| Parameter | Default | Meaning |
|---|---|---|
| `I_T` | 84 µA | tail current (both sides) |
| `R_E` | 3390 Ω | degeneration per side, including the device's own emitter and base terms |
| `r_out` | 5 MΩ | output resistance per side |
| `c_in`, `c_out` | 0 | input and output capacitance per side |
| `noise_input` | 13.8 nV/√Hz | input-referred white noise |
| `flicker_corner` | 1 kHz | frequency where flicker equals the white floor |

| Port | Description |
|---|---|
| `inp`, `inn` | differential input, no DC current |
| `outp`, `outn` | current outputs, +i into outp for a positive input |
| `ref` | return of r_out and of the capacitances (vcm in the channel) |

`model/channel.spice` holds `biquad_model` and `mbagmc_model`. Each biquad has gin, gfb, gq and gfw wired as in `biquad_1` and `biquad_2`, the integrating capacitors as 0.9 C_fix floating plus (0.2 + 0.16 k) C_fix grounded per side (so C(k) = C_fix (1 + 0.08 k) differentially), the cmfb_amp sense resistors and the wire loads. biquad_2 keeps the 40 fF estimate. biquad_1 takes its wiring from the extraction in the netlist that signoff gives: the bench sums every capacitor on n1p, n1n, outp and outn, counts one between the two nodes of a pair as across the pair and any other as to ground, and passes the mean per side (`wire1`, `wire2`) and the across value (`across1`, `across2`). With the section on its schematic these keep their defaults. The common mode of each node pair is held at vcm by an ideal 1 mS transconductance, which carries no differential current. This hold exists in the model only. The output followers are a gain, a VBE drop and an 800 Ω output resistance. The deck that includes `channel.spice` must define the model cards `gm_units8` (gin and gfb, D = 6.5) and `gm_units5` (gq and gfw, D = 4).

## Parameters

The `model` bench takes every parameter from transistors at the corner's own temperature and supply. One deck holds a cell of each kind with its collectors at 1.50 V, vclamp at 0 V, a cmfb_amp with its sense inputs at 1.50 V driving the load gates, and vbn from a PTAT unit current into a diode-connected tail unit (as in `benches/blocks/gm_dc.sp`).

| Parameter | Taken from |
|---|---|
| I_T | emitter resistor drops at the operating point, over an rppd replica biased at 0.15 V |
| G | central difference of a ±200 mV input sweep in 1 mV steps |
| R_E | 1/G = 2 R_E + 4 VT / I_T |
| r_out | one collector stepped from 1.45 V to 1.55 V |
| c_in, c_out | imaginary part of the base and collector currents at 1 MHz |
| r_sense | an rhigh replica of the cmfb_amp sense resistor |
| cap_scale | one cap_array (C_fix 20.97 pF) at code 0 over its nominal C_fix, applied to all four arrays |

HD3 of a cell comes from the same sweep. The Chebyshev coefficients of i(A x) on [-1, 1] are the harmonics of i(A cos t), so a degree-15 Chebyshev fit over ±A gives HD3 = c3 / c1 directly. The deck tightens reltol to 1e-7, because the sweep must resolve HD3 near -75 dBc.

## Running the bench

You compile the model with `make model` (the rule is in `model/Makefile.inc`), which writes `build/model/gm_cell.osdi`. Every model deck loads that file itself with `pre_osdi`, so the configuration needs no `osdi` key. The bench stops with a message if the file is missing or older than the source.

You run the bench with `signoff sim benches/model/model_dev.toml model --corner tt`. It prints, in this order:

1. The extracted parameters of each kind.
2. The trim search on transistors at 27 C and 2.5 V (`benches.search`), and at other conditions a transistor AC run at the held code at the corner's temperature and supply.
3. The model channel AC at the held code, `cutoff_error_pct` (absolute) and the signed error.
4. `cell_hd3_<kind>_<amplitude>_transistor_dbc`, `..._model_dbc` and `..._error_db` at 50 and 200 mV differential peak, which the fit does not use.
5. `im3_dbc` from a two-tone transient of the model channel: 200 kHz and 250 kHz, each at 50 mV differential peak at the output (100 mVpp), measured over 60 to 100 µs. It is the worse of 2f1 - f2 and 2f2 - f1 against the weaker tone.

Each tone's input level is set from the model channel's own AC gain at that frequency, so the follower gain does not enter the IM3 figure.

## Results

Every figure comes from `signoff sim benches/model/model_dev.toml model --corner CORNER` on the schematic, run before the loads, the common-mode loop and the clamps reached their current sizes. The same bench also runs in `signoff/mbagmc.toml`, and its figures from the sign-off run on commit db93110 are in the README (cutoff within 0.31 %, cell HD3 within 0.30 dB).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| held code | 3 | 0 | 6 |
| transistor cutoff, MHz | 0.97447 | 1.00946 | 0.99829 |
| model cutoff, MHz | 0.97589 | 1.01190 | 0.99716 |
| cutoff error, % (limit 3) | +0.145 | +0.241 | -0.113 |
| units8 HD3 at 50 mV, transistor / model, dBc | -70.27 / -70.49 | -65.79 / -65.91 | -73.37 / -73.67 |
| units8 HD3 at 200 mV, transistor / model, dBc | -44.27 / -44.48 | -38.27 / -38.37 | -47.99 / -48.27 |
| units5 HD3 at 50 mV, transistor / model, dBc | -57.94 / -58.16 | -53.35 / -53.47 | -61.10 / -61.39 |
| units5 HD3 at 200 mV, transistor / model, dBc | -29.74 / -29.87 | -22.70 / -22.71 | -34.21 / -34.43 |
| two-tone IM3, dBc | -62.34 | -57.89 | -65.80 |

| Extracted at tt | units8 | units5 |
|---|---|---|
| G, µS | 123.07 | 123.18 |
| I_T, µA | 81.69 | 51.20 |
| R_E, Ω | 3430 | 3049 |
| r_out, MΩ | 6.80 | 10.09 |
| c_in, fF | 2.4 | 2.7 |
| c_out, fF | 189 | 106 |

At tt r_sense is 1.296 MΩ and cap_scale 0.9997. At slow_cold they are 1.884 MΩ and 1.0989, and at fast_hot 0.849 MΩ and 0.9004.

The model's HD3 lies 0.0 to 0.3 dB below the transistors' at both amplitudes and every corner. The upper product (300 kHz) sets the IM3 figure at tt, 6 dB above the lower one. The run's spectrum floor away from the tones and products is below -150 dBc.

## Limits

- The noise parameters are the defaults above and are not taken from transistors. The model channel's noise is not compared with `noise`.
- The model channel's HD3 beside the transistor `distortion` figure, and each cell's compression against transistors, are not printed yet.
- The follower's gain, drop and output resistance are nominal values, not extracted.
- The cells have no common-mode response and no excess phase. The common mode is ideal, so the model says nothing about the cmfb_amp loops.
- Mismatch is not modelled.

## Problems met

With biquad_1 first drawn and extracted, the model kept the 40 fF estimate while the extraction put about 660 fF to ground on each n1 node and 313 fF across the pair. The model's cutoff came out 2.66% above the transistors' at slow_cold, against a 3% limit (CI run on commit 12e7229). With the extracted wiring in the model the same corner gives 1.11% (`signoff sim signoff/mbagmc.toml model --corner slow_cold` on the tree of commit d3bd4c4).


The first cut used nominal capacitors and compared the model at the corner's temperature with the transistor cutoff from the search at 27 C. It was within 0.15 % at tt but off by 11.4 % at slow_cold and 11.1 % at fast_hot, because the kit's cap_cmim corner moves C by ±10 % and the search runs at 27 C. The bench now scales every array by a cap_array measured at the corner, and reruns the transistor AC at the held code at the corner's own temperature and supply.

A bare tanh with a 42 µA limit and G = 125 µS gives -42.83 dBc at 100 mV peak, not the -42.6 dBc of the leading-order term x²/12. The unit test therefore compares the Chebyshev HD3 with an FFT of the same curve.

A missing tone does not read as zero, because the tone measurement returns a small residue. The IM3 measurement therefore rejects a run whose weaker tone lies more than 40 dB below the stronger.
