# Integrating capacitor and trim driver

## Design

`cap_array` is one integrating capacitor of the channel. The floating part between p and n is 0.9 C_fix, built as two anti-parallel halves of nine base units each, so each node carries the bottom plates of one half. Each side also holds a grounded common-mode cap of four base units (0.2 C_fix) and three binary trim banks of 2, 4 and 8 trim units (0.16, 0.32 and 0.64 C_fix). A trim bank has its top plates on the node and its bottom plates on one sg13_hv nmos switch to vss, gated by t0, t1 or t2. The switch has one finger for each unit, so Ron times C is the same for every bank.

Every unit is a square cap_cmim whose side is computed in the cell from `cfix` (1.5 fF/µm² plus 40 aF/µm of fringe) and rounded to 10 nm. An off switch leaves its junction in series with the bank. The cell absorbs this through `junction_share`, which enlarges the trim unit and shrinks the base unit. The value 0.0016 was fitted to the code sweep at tt.

| Parameter | Default | Use |
|---|---|---|
| `cfix` | 20.97p | C_fix; each biquad sets its own (below) |
| `junction_share` | 0.0016 | off-switch junction as a fraction of a trim unit (internal) |

| C_nominal (pF) | `cfix` (pF) | Trim unit side (µm) | Base unit side (µm) | Switch finger (µm) | MIM area (µm²) |
|---|---|---|---|---|---|
| 26.0 | 20.13 | 32.74 | 25.84 | 5.03 | 47 374 |
| 15.2 | 11.77 | 25.02 | 19.75 | 2.94 | 27 670 |
| 10.8 | 8.36 | 21.08 | 16.63 | 2.09 | 19 633 |
| 36.7 | 28.42 | 38.91 | 30.71 | 7.11 | 66 912 |

Each `cfix` is 0.96 of C_nominal / 1.24. The factor takes out the capacitance that the integrating nodes carry besides the array: biquad_1's extracted wiring (about 0.35 pF a side on n1), the estimated wire loads of biquad_2, and the servo injector's drains on biquad_2's n1. Without it the search at slow_cold ran out of code (see "Problems met").

All units stay inside the kit's cap_cmim range (side at least 1.14 µm, at most 5625 µm² per device). The four arrays hold 161 600 µm² of MIM.

`trim_driver` turns each static pin into a switch gate drive through two sg13_hv inverters, so t_i follows trim_i. Long-channel pulls set the default code 3 (trim0 and trim1 pulled up, trim2 pulled down). A floating pin sits at a rail, so the inverters carry no static current.

## Ports

| Cell | Port | Description |
|---|---|---|
| `cap_array` | `p`, `n` | integrating node, common mode 1.50 V, no DC path |
| | `t0`, `t1`, `t2` | switch gates, vdd puts a bank in |
| | `vss` | switch sources, bulk and common-mode caps |
| `trim_driver` | `trim0`..`trim2` | static 2.5 V CMOS pins |
| | `t0`..`t2` | gate drive to the four cap_arrays |
| | `vdd`, `vss` | supply |

## Results

You run each testbench from the project root with `signoff sim benches/blocks/cap.toml BENCH --corner CORNER`.

| Bench | Figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `cap_code` (C_fix 20.97 pF) | C(0) / C(3) / C(7), pF | 20.963 / 25.997 / 32.710 | 23.044 / 28.580 / 35.961 | 18.881 / 23.414 / 29.458 |
| | error against the formula, % | -0.032 to -0.009 | +9.89 to +9.93 | -9.96 to -9.95 |
| | error against the trim law C(k)/C(0), % | within +0.024 | within +0.034 | within +0.011 |
| `cap_cm` (C_fix 20.97 pF) | CM per side, codes 0 and 7, pF | 4.224, 27.72 | 4.640, 30.47 | 3.808, 24.96 |
| | ratio code 7 to code 0 | 6.56 | 6.57 | 6.56 |
| `cap_switch` (C_fix 29.6 pF) | Ron times C, every bank, ns | 0.537 | 0.503 | 0.531 |
| | Ron of the bit 2 switch, Ω | 28.3 | 24.1 | 31.1 |
| `cap_off` (C_fix 29.6 pF) | off junction as a share of the unit, plate at 0 V / 1.5 V, % | 0.146 / 0.118 | 0.146 / 0.119 | 0.146 / 0.116 |
| | off leakage per side, plate at 1.5 V, pA | 3.5 | 0.009 | 831 |
| `cap_noise` (C_fix 29.6 pF, code 7) | output noise over 4kT Re(Z) at 100 MHz | 1.009 | 1.007 | 1.010 |
| `trim_table` | supply current, pins floating, pA | 0.29 | 0.02 | 49 |
| | current against a pull-up / the pull-down, µA | 1.19 / 1.01 | 1.16 / 0.96 | 1.25 / 1.06 |
| `trim_threshold` | input threshold as a fraction of vdd | 0.496 | 0.488 | 0.504 |

The same sweep at tt with `--at cfix=` 8.71, 12.26 and 29.6 pF lands within 0.04 % of the formula at every code. The ±10 % at the process corners is the kit's cap_cmim corner, which the trim search absorbs. Floating pins give code 3 at every corner, and a pin swept slowly through its threshold draws at most 53 µA from vdd.

## Interface

The t_i lines carry 71.6, 143 and 286 µm of gate (l = 0.45 µm) for the four arrays. The node has no DC path, and the off leakage is common mode and below 1 nA per side.

## Problems met

- With `junction_share` at zero the code sweep read 0.12 % high at code 0 with steps 0.16 % short, because each off bank puts its switch junction in series. Fitting it to 0.0016 brought every code within 0.035 % at tt.
- The first trim_driver (3:1 input inverter at l = 1 µm) had a threshold of 0.46 vdd at slow_cold and drew 109 µA on a slow pin sweep. A 4:1 input inverter at l = 2 µm and an output stage at l = 1 µm gave 0.488 to 0.504 vdd and 35 µA.
- Vectors made with `let` die with the next analysis, and a noise run leaves its integrated plot current, so the benches carry values in `set` variables and select the spectrum plot explicitly.
- The sign-off reader cut figure names that ended in a voltage such as `1v5`, so figures end in words (`_vss`, `_cm`).
- Once biquad_1 was drawn, slow_cold trimmed to code 0, the end of the range, at 0.971 MHz, and its worst mismatch sample read 0.961 MHz against the 0.95 MHz floor. The extraction had lowered code 0 by 2.5 to 2.9 %, five times the estimate, and every later addition on an integrating node would have pushed it lower. All four `cfix` values were cut by 4 % with the injector's capacitance in place and the section redrawn. `signoff sim signoff/mbagmc.toml response --samples 0` then put slow_cold's code 0 at 1.0104 MHz, fast_hot's code 7 at 0.9827 MHz and tt's code 3 at 0.9950 MHz, and the section's Q at tt read 1.2855 (`signoff sim signoff/biquad_1.toml section`).
