# Behavioural channel model

## Design

The model channel replaces every gm_cell by one Verilog-A device, `gm_cell_va` in `model/gm_cell.va`. It is a tanh pair behind its emitter degeneration. An internal node x carries the differential base-emitter voltage, and the device solves

    i = (I_T / 2) tanh(v_x / 2VT)
    v_in = v_x + 2 R_E i

so the small-signal transconductance is G = 1 / (2 R_E + 4 VT / I_T) and the current limit is I_T/2. HD3 and compression follow from the same two parameters. A bare tanh with the same G and limit would overstate HD3 by the degeneration factor, which is why the pair and its resistor are kept apart. VT is the simulator's `$vt`, so the model must run at the temperature it was extracted at. Each output has r_out and c_out per side to `ref`, each input c_in. The noise is an input-referred voltage density noise_input² (1 + flicker_corner / f), carried to the output by G, and a current density noise_current² (1 + current_corner / f) between the bases. The current term is mostly base current, and it matters on the cells whose bases sit on an integrating node.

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
| noise_input, flicker_corner | least-squares fit of S (1 + f_c/f) to the cell's input-referred `.noise` with its bases driven from a source, 100 Hz to 1 MHz, each point weighted by its own level |
| noise_current, current_corner | the same fit to a copy of the cell fed through 1 MH inductors, with a floating current source between its bases as the input |
| r_sense, cap_scale | an rhigh replica of the sense resistor, and one cap_array at code 0 |

A cell's HD3 at amplitude A is c3/c1 of a degree-15 Chebyshev fit of the swept current over ±A. Its 1 dB compression point is the input peak where c1/A has fallen 1 dB below G, found by 40 bisection steps. The deck tightens reltol to 1e-7 to resolve HD3 near -75 dBc.

## Comparison

You compile the model with `make model` and run the bench with `signoff sim signoff/mbagmc.toml model --corner CORNER`. It searches the trim code on transistors, and compares the model channel with transistors at that code: cutoff, each cell's HD3 at 50 and 200 mV peak and its compression point, the channel's input-referred noise at 10 kHz and its 1 kHz over 100 kHz ratio (against the `noise` bench's deck), and the channel's HD3 at the drive of the `distortion` bench. Every error has a row. The channel's HD3 is compared inside the `distortion` bench (`python3 -m mbagmc.model distortion`), on the same transistor run that gives the specification's HD3 row, so the transistor tone runs once a corner and a fault aimed at `model_cutoff` does not rerun it. The figures below come from runs of that command on the tree of commit 76c6697, tt on the schematic (`--schematic`) and the other corners on the extracted biquad_1.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| cutoff error, % (row at most 3) | +0.55 | +1.35 | +0.61 |
| cell HD3 errors, dB (rows ±1.5) | -0.22 to -0.13 | -0.12 to -0.01 | -0.30 to -0.23 |
| compression, units8, transistor / model, mV | 397.2 / 397.8 | 304.1 / 304.4 | 480.3 / 481.4 |
| compression, units5, transistor / model, mV | 230.8 / 232.0 | 176.7 / 177.2 | 279.0 / 280.8 |
| compression errors, dB (rows ±1) | 0.01, 0.04 | 0.01, 0.02 | 0.02, 0.06 |
| noise at 10 kHz, transistor / model, nV/√Hz | 39.42 / 39.20 | 36.07 / 35.80 | 40.93 / 40.73 |
| noise ratio, transistor / model | 1.328 / 1.292 | 1.262 / 1.225 | 1.323 / 1.280 |
| noise ratio error, dB (row ±1) | -0.24 | -0.26 | -0.29 |
| channel HD3, transistor / model, dBc | -60.76 / -60.83 | -55.84 / -55.89 | -64.33 / -64.51 |
| two-tone IM3 from the model, dBc | -62.89 | -58.06 | -66.54 |

| Fitted at the corner | tt | slow_cold | fast_hot |
|---|---|---|---|
| units8 noise_input, nV/√Hz, and flicker corner, Hz | 13.77, 611 | 12.69, 461 | 14.29, 636 |
| units5 noise_input, nV/√Hz, and flicker corner, Hz | 12.63, 311 | 11.66, 243 | 13.11, 328 |
| units8 noise_current, fA/√Hz, and its corner, kHz | 92.0, 112.7 | 75.7, 82.5 | 92.0, 112.6 |
| units5 noise_current, fA/√Hz, and its corner, kHz | 73.4, 78.5 | 60.5, 57.7 | 73.1, 78.0 |

The model's noise ratio still reads about 0.25 dB low, because it carries no noise of the output followers, the cmfb_amp loops or the bias.

## 2 MHz mode

`biquad_model` takes `bw`, which `mbagmc_model` passes to both sections. With `bw=1` a second Verilog-A device sits beside each of the four cells of a section, on the same nodes, with the cards `gm_twin8` and `gm_twin5`, so every G is the sum of the cell's and its twin's. With the default `bw=0` an `.if` puts the subcircuit `twin_off` in each twin's place. It holds the off twin's capacitance per side, `off_in8` or `off_in5` on each input and `off_out8` or `off_out5` on each output, to vcm as the cells' own. A deck needs the twin cards only in the 2 MHz mode.

| Parameter | Taken from |
|---|---|
| `gm_twin8`, `gm_twin5` | an on gm_twin of each kind in `benches/model/cells.sp` (ent high, enlb low), fitted exactly as the cells |
| `off_in8`, `off_out8`, `off_in5`, `off_out5` | an off gm_twin of each kind in `benches/model/twin_off.sp`, one input and then one output driven at 1 MHz with the other nodes held |

The twins in `cells.sp` have their own cmfb_amp and inputs, as the cells do, and take their common mode from a copy of vcm made by a controlled source. The cells' parameters are therefore those of the deck without the twins, except c_out, which moved by 0.2% (258.7 to 259.1 fF for units8 at tt).

The `model` bench runs the transistor channel with `bw_on=1` at the held code, at the corner's own temperature and supply, in the same ngspice session as the `bw_on=0` response. At 27 C and 2.5 V the search's own response at the held code stands for the `bw_on=0` run. It prints `transistor_wide_cutoff_mhz`, `model_wide_cutoff_mhz` and `wide_cutoff_error_pct`, whose project row `model_wide_cutoff` is at most 3%. The figures below come from `signoff sim signoff/mbagmc.toml model --corner CORNER` on commit 33600bd, run one corner at a time, with biquad_1 extracted. The 1 MHz cutoff errors before the twins were modelled come from the same command on commit 60bd209.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| held code | 3 | 0 | 7 |
| off twin on each output, units8 / units5, fF | 216.3 / 137.2 | 220.4 / 140.0 | 212.4 / 134.7 |
| off twin on each input, units8 / units5, fF | 4.30 / 4.28 | 4.86 / 4.84 | 3.79 / 3.78 |
| on twin G over the cell's, units8 / units5 | 0.9992 / 0.9986 | 0.9994 / 0.9990 | 0.9991 / 0.9983 |
| cutoff error, %, before the twins were modelled (row at most 3) | +1.306 | +1.605 | +0.701 |
| cutoff error, %, with the off twins (row at most 3) | +0.907 | +1.177 | +0.395 |
| cutoff in the 2 MHz mode, transistor / model, MHz | 1.97710 / 1.99700 | 2.01533 / 2.05539 | 1.93049 / 1.94128 |
| cutoff error in the 2 MHz mode, % (row at most 3) | +1.007 | +1.988 | +0.559 |
| cell HD3 errors, dB (rows ±1.5) | -0.22 to -0.13 | -0.12 to -0.01 | -0.29 to -0.23 |
| compression errors, dB (rows ±1) | 0.014, 0.042 | 0.008, 0.023 | 0.018, 0.055 |
| noise at 10 kHz error, dB (row ±1) | -0.049 | -0.064 | -0.040 |
| noise ratio error, dB (row ±1) | -0.238 | -0.261 | -0.285 |
| channel HD3 error, dB (row ±1.5, `distortion` bench) | -0.096 | not run | not run |

The model's cutoff reads high in both modes, and more so in the 2 MHz mode at slow_cold, where code 0 leaves the least trim capacitance. On transistors the 2 MHz cutoff is 1.984 times the 1 MHz cutoff at slow_cold and 1.999 at tt, while the model gives 2.000 at both. The on cell's output capacitance is the likely cause. The cells deck reads 254 to 267 fF for an on 8-unit cell, against 344 to 354 fF in `twin_cap` (see the twin note), so the model adds about 40 fF per twin output when the twins turn on where `twin_cap` gives about 130 fF. Which of the two benches holds the cell as the channel does was not settled. Driving the two outputs in antiphase gave 223 fF, and holding the load gate line at AC ground gave 224 fF, so neither explains the difference.

### Run time

The bench runs the cell characterisation beside the trim search, and the transistor noise beside the two responses at the corner's own conditions, so two ngspice runs go side by side for part of the bench. The table gives the run times of `signoff sim signoff/mbagmc.toml model --corner CORNER` (wall time, and user plus system CPU time as `time` prints it) on commit 60bd209 and on commit 33600bd. Other work loaded the machine during every run (load average 4 to 9 on 8 cores), so the times are rough.

| Corner | 60bd209, wall / CPU, s | 33600bd, wall / CPU, s |
|---|---|---|
| tt | 88 / 88 | 78 / 92 |
| slow_cold | 81 / 81 | 145 / 164 |
| fast_hot | 82 / 81 | 87 / 105 |

The cells deck with the twins takes about 8 s in place of about 4 s, and `twin_off.sp` under 1 s, both hidden behind the search. At tt the 2 MHz transistor run takes the place of the 1 MHz run at the corner's own conditions, which the search already holds. At slow_cold the 2 MHz operating point falls back to a transient one (see Problems met), which costs 40 to 60 s. The same deck with gmin and source stepping turned off (`option gminsteps=0 srcsteps=0` before that step) went to the transient operating point at once and took 18.5 s in place of 38.8 s. It was not put in the bench, because at tt and fast_hot gmin stepping converges in about 6 s. The bench is therefore longer than before at slow_cold and fast_hot, against the aim of keeping it as it was.

## DC-offset servo

The servo is a second Verilog-A device, `dc_servo_va` in `model/dc_servo.va`, which `make model` compiles to `build/model/dc_servo.osdi`. It is a Miller integrator with a finite gain, followed by a transconductor with a current limit. With v_in = senp - senn, the integrator output v_q and the amplifier input v_x, both differential, it solves

    (v_in - v_x) / R_i = C_i d(v_x + v_q)/dt
    v_q = A v_x
    i = g_s v_q / (1 + (g_s v_q / I_max)^8)^(1/8)

and draws i from injp, returning it into injn. R_i and C_i are the values of one side. The sense inputs are loaded by R_i per side. The knee of order 8 follows the degenerated pair, which stays linear almost to its limit. The high-pass corner is then close to (g_s / G) / (2π R_i C_i), and the loop gain at DC is A g_s / G.

You add the servo to the model channel with `servo=1` on `mbagmc_model`, which connects the device from outp/outn into n1 of the second section. The deck must then write the card `servo_cell` of `dc_servo_va` and load its osdi with `pre_osdi`. With the default `servo=0` an `.if` removes the device line, so the channel needs neither the card nor the osdi and every figure above is unchanged.

### Parameters

The deck `benches/model/servo.sp` holds one dc_servo biased by bias_core as in the channel, with the servo on. Its sense inputs are driven differentially about the common mode of an out_buffer whose bases sit at vcm, and n1 is held at vcm by ideal sources. The parameters come from an AC sweep from 1 mHz to 100 kHz and a DC input sweep of ±200 µV in 0.5 µV steps.

| Parameter | Taken from |
|---|---|
| A | v_q / v_x at 1 mHz |
| g_s | differential current out of injp over v_q at 1 mHz, sign reversed |
| R_i | change of the real sense admittance between 1 mHz and 100 Hz, over the change of 1 - v_x/v_in, which leaves out the 2 MΩ common-mode sense bars |
| C_i | the R_i current at 100 Hz over jω (v_x + v_q) |
| I_max | the smaller of the two plateaus of the DC sweep |

### Comparison

You run the comparison with a configuration that has a command bench `python3 -m mbagmc.model_servo` on the cells of the servo benches, for example `signoff sim CONFIG model_servo --corner CORNER`. The bench characterises dc_servo and the gm cells at the corner, searches the trim code on transistors, and measures the high-pass corner with the servo on at that code on transistors (the `servo_response` AC run) and in the model channel. It prints `highpass_error_pct`, whose project row is at most 10. It also sweeps a lone servo model over the characterisation deck's input sweep and prints the largest difference of injected current against the transistors.

The figures below come from runs on the tree of commit 78fa91c with dc_servo partly re-sized and not yet committed (five 5 pF cap_cmim per side for C_i, the injector gates driven straight from the integrator outputs), on the extracted biquad_1. The command was `signoff sim benches/model/servo_dev.toml model_servo --corner CORNER`, where that configuration was a temporary copy of the include, `[library]`, `[[cell]]` and `[spice]` parts of `signoff/mbagmc.toml` with this one bench. One run takes about 30 s of CPU.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| held code | 3 | 0 | 7 |
| R_i, MΩ | 1.8965 | 2.7575 | 1.2431 |
| C_i, pF | 25.016 | 27.507 | 22.525 |
| A, dB | 95.53 | 99.97 | 84.26 |
| g_s, µS | 15.876 | 14.421 | 17.502 |
| I_max, µA | 15.769 | 11.098 | 20.786 |
| g_s / G | 0.1285 | 0.1274 | 0.1287 |
| corner from (g_s / G) / (2π R_i C_i), kHz | 0.4311 | 0.2673 | 0.7316 |
| high-pass corner, transistor / model, kHz | 0.4309 / 0.4310 | 0.2678 / 0.2675 | 0.7298 / 0.7306 |
| `highpass_error_pct` | 0.009 | 0.089 | 0.097 |
| injected current over the input sweep, largest model error, % of the largest current | 5.11 | 2.73 | 6.70 |

The servo model has no noise, no output swing of the integrator, no capacitance of the injector on n1, no offset and no enable. It does not model the 2 MHz mode's twin injector.

### Problems met

- A tanh limit with the same g_s and I_max read up to 19% of the current low near the knee against the transistor sweep, because the degenerated pair stays linear almost to its limit. The knee of order 8 brings the largest difference to 2.7 to 6.7% of I_max.
- The first DC sweep of ±5 mV in 50 µV steps held only one or two points inside the linear range, because the amplifier gain of 84 to 100 dB saturates v_q within about 100 µV of input. Its plateaus were within 0.5% of the fine sweep's, but it could not show the knee. The sweep is now ±200 µV in 0.5 µV steps.
- The transistor AC run writes `servo_ac.txt`, as `servo_response` does, and overwrote a characterisation table of the same name in the run folder. The characterisation writes `servo_cell_ac.txt` and `servo_cell_dc.txt` instead.

## Limits

- The follower's gain, drop and output resistance are nominal, not extracted.
- The cells have no common-mode response and no excess phase, so the model says nothing about the cmfb_amp loops.
- Mismatch is not modelled.

## Problems met

- With biquad_1 first drawn, the model kept the 40 fF wiring estimate against about 660 fF per side in the extraction, and its cutoff came out 2.66% high at slow_cold (CI run on commit 12e7229). Taking the wiring from the extraction gave 1.11%.
- The first cut used nominal capacitors and compared the model at the corner's temperature with the transistor cutoff from the search at 27 C, and missed by 11% at the extreme corners. Every array is now scaled by a cap_array measured at the corner, and the transistors are rerun at the corner's own temperature and supply.
- With the voltage noise alone the model's noise ratio read 0.7 to 0.8 dB low against a 1 dB row. The base current flicker of gq, gfw and gfb flows into integrating nodes and was missing. The input current noise term brought it to 0.24 to 0.29 dB.
- The first noise run of the cells deck wrote no spectrum, because the spectrum plot is not named noise1 when earlier analyses ran. The deck selects it with `setplot previous` after each `noise`.
- A missing tone does not read as zero, so the IM3 measurement rejects a run whose weaker tone lies more than 40 dB below the stronger.
- The twins' off capacitance was missing from the model once biquad_1 had its twins, and the 1 MHz cutoff error grew to 1.31% at tt and 1.60% at slow_cold (commit 60bd209). With `twin_off` in the model it is 0.91% and 1.18%.
- The on twins in `cells.sp` first took their input common mode and their cmfb_amp reference from the bias core's vcm. Their base currents and sense bars pulled vcm 60 mV down and moved every cell's tail by 1%. They now hang on a controlled copy of vcm.
- The off twins in `cells.sp` made the 1 mV input sweep at reltol 1e-7 stop with "timestep too small" and took 200 s, because their switch-isolated nodes are held only by rshunt. They moved into `twin_off.sp`, which runs only an operating point and two AC points.
- The transistor channel's operating point with `bw_on=1` at slow_cold fails dynamic gmin, true gmin and source stepping, and falls back to a transient operating point that takes about 40 s (the search's own points converge by gmin stepping in about 6 s). `response_wide` runs the same operating point at -40 C and 2.375 V. The cost is given under "Run time" above.
