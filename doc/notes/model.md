# Behavioural channel model

## Design

The model channel replaces every gm_cell by one Verilog-A device, `gm_cell_va` in `model/gm_cell.va`. It is a tanh pair behind its emitter degeneration. An internal node x carries the differential base-emitter voltage, and the device solves

    i = (I_T / 2) tanh(v_x / 2VT)
    v_in = v_x + 2 R_E i

so the small-signal transconductance is G = 1 / (2 R_E + 4 VT / I_T) and the current limit is I_T/2. HD3 and compression follow from the same two parameters. A bare tanh with the same G and limit would overstate HD3 by the degeneration factor, which is why the pair and its resistor are kept apart. VT is the simulator's `$vt`, so the model must run at the temperature it was extracted at. Each output has r_out and c_out per side to `ref`, each input c_in. The noise is an input-referred density S = noise_input² (1 + flicker_corner / f), carried to the output by G.

`model/channel.spice` holds `biquad_model` and `mbagmc_model`, wired as `biquad_1` and `biquad_2`. The integrating capacitors are 0.9 C_fix floating plus (0.2 + 0.16 k) C_fix grounded per side. biquad_1 takes its wiring capacitance from the extraction (`wire1`, `across1`, `wire2`, `across2`), and biquad_2 keeps the 40 fF estimate. The common mode of each node pair is held at vcm by an ideal 1 mS transconductance that exists in the model only. The output followers are a gain, a VBE drop and 800 Ω.

## Parameters

The `model` bench of `signoff/mbagmc.toml` takes every parameter from transistors at the corner's own temperature and supply, with the deck `benches/model/cells.sp`. It holds a cell of each kind (units 8, D = 6.5, and units 5, D = 4) biased by bias_core as in the channel, collectors held at 1.50 V, and a cmfb_amp driving each cell's load gates.

| Parameter | Taken from |
|---|---|
| I_T | emitter resistor drops at the operating point, over an rppd replica at 0.15 V |
| G | central difference of a ±500 mV input sweep in 1 mV steps |
| R_E | 1/G = 2 R_E + 4 VT / I_T |
| r_out | one collector stepped from 1.45 to 1.55 V |
| c_in, c_out | base and collector currents at 1 MHz |
| noise_input, flicker_corner | least-squares fit of S (1 + f_c/f) to the cell's `.noise`, 100 Hz to 1 MHz, each point weighted by its own level |
| r_sense, cap_scale | an rhigh replica of the sense resistor, and one cap_array at code 0 |

A cell's HD3 at amplitude A is c3/c1 of a degree-15 Chebyshev fit of the swept current over ±A. Its 1 dB compression point is the input peak where c1/A has fallen 1 dB below G, found by 40 bisection steps. The deck tightens reltol to 1e-7 to resolve HD3 near -75 dBc.

## Comparison

You compile the model with `make model` and run the bench with `signoff sim signoff/mbagmc.toml model --corner CORNER`. It searches the trim code on transistors, and compares the model channel with transistors at that code: cutoff, each cell's HD3 at 50 and 200 mV peak and its compression point, the channel's input-referred noise at 10 kHz and its 1 kHz over 100 kHz ratio (against the `noise` bench's deck), and the channel's HD3 at the drive of the `distortion` bench. Every error has a row. The figures below come from runs of that command on the tree of commit 6fd5df6, tt on the schematic (`--schematic`) and the other corners on the extracted biquad_1.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| cutoff error, % (row at most 3) | +0.57 | +1.38 | +0.62 |
| cell HD3 errors, dB (rows ±1.5) | -0.22 to -0.13 | -0.12 to -0.01 | -0.30 to -0.23 |
| compression, units8, transistor / model, mV | 397.7 / 398.5 | 304.4 / 304.7 | 480.7 / 482.0 |
| compression, units5, transistor / model, mV | 231.1 / 232.2 | 176.9 / 177.4 | 279.2 / 281.0 |
| compression errors, dB (rows ±1) | 0.02, 0.04 | 0.01, 0.02 | 0.02, 0.06 |
| noise at 10 kHz, transistor / model, nV/√Hz | 39.42 / 38.76 | 36.07 / 35.52 | 40.93 / 40.39 |
| noise ratio, transistor / model | 1.328 / 1.210 | 1.262 / 1.165 | 1.323 / 1.218 |
| noise ratio error, dB (row ±1) | -0.80 | -0.69 | -0.72 |
| channel HD3, transistor / model, dBc | -60.76 / -60.89 | -55.84 / -55.92 | -64.33 / -64.55 |
| two-tone IM3 from the model, dBc | -62.94 | -58.10 | -66.57 |

The noise ratio has the least margin. The model carries the gm cells' noise only, so the flicker noise of the output followers, the cmfb_amp loops and the bias is missing from it, and the model reads about 0.8 dB low at 1 kHz while it agrees within 0.15 dB at 10 kHz.

## Limits

- The follower's gain, drop and output resistance are nominal, not extracted.
- The cells have no common-mode response and no excess phase, so the model says nothing about the cmfb_amp loops.
- Mismatch is not modelled.

## Problems met

- With biquad_1 first drawn, the model kept the 40 fF wiring estimate against about 660 fF per side in the extraction, and its cutoff came out 2.66% high at slow_cold (CI run on commit 12e7229). Taking the wiring from the extraction gave 1.11%.
- The first cut used nominal capacitors and compared the model at the corner's temperature with the transistor cutoff from the search at 27 C, and missed by 11% at the extreme corners. Every array is now scaled by a cap_array measured at the corner, and the transistors are rerun at the corner's own temperature and supply.
- The first noise run of the cells deck wrote no spectrum, because the spectrum plot is not named noise1 when earlier analyses ran. The deck selects it with `setplot previous` after each `noise`.
- A missing tone does not read as zero, so the IM3 measurement rejects a run whose weaker tone lies more than 40 dB below the stronger.
