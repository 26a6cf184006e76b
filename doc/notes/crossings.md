# Crossings of process, supply, temperature and passives

## Design

The three sign-off corners move the transistors, the HBT and the passives together. slow_cold pairs ss MOS with resistor, capacitor and HBT corners at wcs, and fast_hot pairs ff with bcs. The channel's cutoff follows one resistor and one capacitor, and its references mix rppd and rhigh, so a passive corner that runs against the transistors can land where no sign-off corner looks. This note gives one run of each block's shortest testbench, the Q of the drawn section and the channel's response and power at four such crossings. None of these runs is part of CI, and none is a sign-off.

| Crossing | Corner name | MOS | HBT | Resistors | Capacitors | Temperature | Supply |
|---|---|---|---|---|---|---|---|
| X1 | `x1_ss_cold_high` | ss | wcs | wcs | wcs | -40 C | 2.625 V |
| X2 | `x2_ff_hot_low` | ff | bcs | bcs | bcs | 85 C | 2.375 V |
| X3 | `x3_ss_passives_fast` | ss | wcs | bcs | bcs | -40 C | 2.375 V |
| X4 | `x4_ff_passives_slow` | ff | bcs | wcs | wcs | 85 C | 2.625 V |

X1 was meant as ss at -40 C and 2.375 V, but with every passive at wcs that is slow_cold itself. X1 therefore runs the supply against the process, at 2.625 V. X2 keeps the processes of fast_hot at the low supply. Its `distortion` and `channel` runs were made before on commit ce07b5c and are given under Results in mbagmc, the project's overview, so they were not repeated here.

## Running the crossings

The corners live in five configurations under `benches/crossings/`. Each copies the library, the cells, the spice options and the testbenches of the configuration it stands for, and adds the four corners above.

| Configuration | Copied from | Includes | Testbenches |
|---|---|---|---|
| `benches/crossings/bias.toml` | `benches/blocks/bias.toml` | `signoff/mbagmc.limits.toml` | every bias_core and out_buffer testbench |
| `benches/crossings/gm.toml` | `benches/blocks/gm.toml` | `signoff/mbagmc.limits.toml` | every gm_cell and cmfb_amp testbench |
| `benches/crossings/cap.toml` | `benches/blocks/cap.toml` | `signoff/mbagmc.limits.toml` | every cap_array and trim_driver testbench |
| `benches/crossings/channel.toml` | `signoff/mbagmc.toml` | `signoff/mbagmc.limits.toml` | `response`, `power`, `startup`, `channel`, and the project row `startup_vce` |
| `benches/crossings/section.toml` | `signoff/biquad_1.toml` | `signoff/biquad_1.limits.toml` | `section` |

The section has its own configuration because its row `section_q` stands in the limits of the drawn section. Included there, signoff judges Q itself. signoff accepted extra `[[corner]]` entries beside an included limits file in both kinds, and `signoff validate` passes every file.

You run one testbench at one crossing from the project root, for example:

    signoff sim benches/crossings/channel.toml response --corner x3_ss_passives_fast -j 1 --samples 0 --out build/crossings/channel.response.x3_ss_passives_fast

Every row below was run as `signoff sim benches/crossings/CONFIG.toml BENCH --corner CORNER -j 1 --samples 0 --out build/crossings/CONFIG.BENCH.CORNER`, where CONFIG is `bias` for bias_core and out_buffer, `gm` for gm_cell and cmfb_amp, `cap` for cap_array and trim_driver, `section` for biquad_1 and `channel` for the channel. `--samples 0` is needed, because `--corner` replaces each row's corners, so the mismatch rows of the channel would otherwise run 10 samples at the crossing. `--out` gives each corner its own folder, so two corners of one testbench can run side by side.

The runs were made on commit 35685d9, in a clean export of that commit (`git archive`) with the five configurations added and the layout rebuilt by `make layout`. The rebuilt GDS is identical to `build/layout/biquad_1.gds` of the working tree (KLayout layout comparison). At that time the working tree had uncommitted changes in `mbagmc/benches.py`, which `response`, `startup` and `channel` read, and in `mbagmc/model.py`, which none of them reads. Those changes did not reach these runs. They were committed afterwards, and up to commit 747b284 they change only the noise and distortion functions of `mbagmc/benches.py`. No cell, deck, layout script or copied configuration entry changed, so the figures below stand for 747b284 as well. biquad_1 was simulated from its Magic extraction in every run of `response`, `power`, `startup`, `channel` and `section`, with every other block on its schematic. The block testbenches run schematics only.

## Block testbenches

Each block was judged by its shortest testbench that still shows it working. The times are signoff's wall time at tt.

| Block | Testbench | Time | Why this one |
|---|---|---|---|
| bias_core | `bias_dc` | 1.8 s | one 60 µs transient settles the core and prints the PTAT check, every reference and the clamp levels. `bias_start` runs three supply ramps up to 1 ms. |
| out_buffer | `buffer_tone` | 3.6 s | gain, HD3 and follower VCE at full scale (50 mV peak per side). `buffer_start` runs six ramps and took 46 s at fast_hot. |
| gm_cell | `gm_dc` | 0.9 s | collector current per side, transconductance and output resistance of both cell sizes. `gm_probe` holds an npn13G2 alone, and `gm_headroom` (0.8 s) judges only the load headroom. |
| cmfb_amp | `cmfb_loop` | 2.6 s | phase margin of all four node loops at codes 0 and 7. `cmfb_start` (3.0 s) only times the node's rise to vcm. At -40 C `cmfb_loop` took 22 s. |
| cap_array | `cap_code` | 0.7 s | differential capacitance at all eight codes, against the formula and the trim law. |
| trim_driver | `trim_table` | 2.1 s | the truth table for floating, high and low pins. `trim_threshold` (2.5 s) finds only the input threshold. |

The block testbenches have no locked rows. Their figures were judged against the design figures of the block notes:

| Testbench | Criterion | Source |
|---|---|---|
| `bias_dc` | tail held at 0.28 to 0.30 V with both bases low, tail in operation above the level that gives 1 µA of clamp leakage | Start-up and the npn13G2 VCE limit, Problems met; Output buffer and bias references, Results |
| `buffer_tone` | follower VCE at least 0.35 V at the crest and at most 1.5 V | Output buffer and bias references, Design; Start-up and the npn13G2 VCE limit, Design |
| `gm_dc` | npn VCE at most 1.5 V, equal current in both sides, transconductance of the D = 4 and D = 6.5 cells within 1 % of each other | this note |
| `cmfb_loop` | phase margin at least 55° in every loop | the channel row `loop_margin`, applied to the block version |
| `cap_code` | capacitance within the kit's cap_cmim corner (±10 %) of the formula, trim law within 0.1 % | Integrating capacitor and trim driver, Results |
| `trim_table` | floating pins give code 3, pins driven high give code 7, pins driven low give code 0 | Integrating capacitor and trim driver, Design |

## Results

The power row of the specification holds at typical only (2.5 V and 27 C), where this tree gives 1.750 mW. At a crossing its figure is printed against the same 2.0 mW for comparison and gates nothing.

### X1, ss at -40 C and 2.625 V, passives wcs

| Block | Testbench | Figure | Limit | Verdict |
|---|---|---|---|---|
| bias_core | `bias_dc` | tail with bases low 0.290 V, margin above 1 µA of leakage 90 mV (9.0 nA), vcm 1.502 V, PTAT error 1.56 % | 0.28 to 0.30 V, margin above 0 | met |
| out_buffer | `buffer_tone` | VCE 0.421 to 0.521 V, gain -0.011 dB, HD3 -127.3 dBc | 0.35 to 1.5 V | met |
| gm_cell | `gm_dc` | 29.0 and 18.2 µA per side, 112.97 and 113.14 µS (0.15 % apart), VCE 0.833 and 0.823 V | within 1 %, at most 1.5 V | met |
| cmfb_amp | `cmfb_loop` | worst margin 74.0° (biquad_1 n2, code 0) | at least 55° | met |
| cap_array | `cap_code` | 23.04 to 35.96 pF, +9.89 to +9.93 % against the formula, trim law within 0.034 % | ±10 %, 0.1 % | met |
| trim_driver | `trim_table` | codes 3, 7 and 0 | truth table | met |
| biquad_1 | `section` | Q 1.289 | 1.24 to 1.37 | met |
| channel | `response` | code 0, cutoff_trimmed 0.972 MHz, cutoff_held 0.958 to 0.984 MHz, untrimmed 0.790 MHz, gain_100k -0.071 dB, attenuation_4m 48.6 dB | 0.95 to 1.05, 0.90 to 1.10, ±0.5, at least 40 | met |
| channel | `power` | 1.293 mW | 2.0 mW at tt | below 2.0 mW |
| channel | `channel` | tone gain -0.221 dB, rejection 48.9 dB, vce_max 1.167 V | ±0.5, at least 40, at most 1.5 | met |
| channel | `startup` | current ratio 1.000 in every run, startup_vce 1.273 V (gin of biquad_1, code 0) | 0.95 to 1.05, at most 1.5 | met |

The response repeats slow_cold's trim search and held grid, because both run at 27 C and 2.5 V, or over the whole grid, at the same process and passives. Only the gain and attenuation at -40 C and 2.625 V are new.

### X2, ff at 85 C and 2.375 V, passives bcs

| Block | Testbench | Figure | Limit | Verdict |
|---|---|---|---|---|
| bias_core | `bias_dc` | tail with bases low 0.277 V, margin 83 mV (60.7 nA), vcm 1.499 V, PTAT error 3.60 % | 0.28 to 0.30 V, margin above 0 | 3 mV under the range, as fast_hot (0.278 V) |
| out_buffer | `buffer_tone` | VCE 0.367 to 0.467 V, gain -0.014 dB, HD3 -120.7 dBc | 0.35 to 1.5 V | met |
| gm_cell | `gm_dc` | 53.7 and 33.7 µA per side, 135.21 and 135.25 µS (0.03 % apart), VCE 0.703 and 0.687 V | within 1 %, at most 1.5 V | met |
| cmfb_amp | `cmfb_loop` | worst margin 66.8° (biquad_1 n1, code 7) | at least 55° | met |
| cap_array | `cap_code` | 18.88 to 29.46 pF, -9.96 to -9.95 %, trim law within 0.011 % | ±10 %, 0.1 % | met |
| trim_driver | `trim_table` | codes 3, 7 and 0 | truth table | met |
| biquad_1 | `section` | Q 1.283 | 1.24 to 1.37 | met |
| channel | `response` | code 6, cutoff_trimmed 0.995 MHz, cutoff_held 0.981 to 1.006 MHz, untrimmed 1.181 MHz, gain_100k -0.099 dB, attenuation_4m 48.6 dB | 0.95 to 1.05, 0.90 to 1.10, ±0.5, at least 40 | met |
| channel | `power` | 2.204 mW | 2.0 mW at tt | above 2.0 mW, see below |
| channel | `startup` | current ratio 1.000 in every run, startup_vce 1.363 V (gin of biquad_1, code 0) | 0.95 to 1.05, at most 1.5 | met |

### X3, ss at -40 C and 2.375 V, HBT wcs, resistors and capacitors bcs

| Block | Testbench | Figure | Limit | Verdict |
|---|---|---|---|---|
| bias_core | `bias_dc` | tail with bases low 0.224 V, margin 145 mV (0.6 nA), vcm 1.503 V, PTAT error 1.56 % | 0.28 to 0.30 V, margin above 0 | tail 56 mV under the range, see Margins found |
| out_buffer | `buffer_tone` | VCE 0.306 to 0.406 V, collector 1.027 V, gain -0.011 dB, HD3 -125.8 dBc | 0.35 to 1.5 V | VCE 44 mV under 0.35 V at the crest, gain and HD3 clean |
| gm_cell | `gm_dc` | 35.4 and 22.2 µA per side, 137.62 and 137.81 µS (0.14 % apart), VCE 0.837 and 0.827 V | within 1 %, at most 1.5 V | met |
| cmfb_amp | `cmfb_loop` | worst margin 74.5° (biquad_1 n1, code 7) | at least 55° | met |
| cap_array | `cap_code` | 18.87 to 29.45 pF, -10.00 to -9.99 %, trim law within 0.011 % | ±10 %, 0.1 % | met |
| trim_driver | `trim_table` | codes 3, 7 and 0 | truth table | met |
| biquad_1 | `section` | Q 1.286 | 1.24 to 1.37 | met |
| channel | `response` | code 6, cutoff_trimmed 0.984 MHz, cutoff_held 0.969 to 0.998 MHz, untrimmed 1.168 MHz, gain_100k -0.088 dB, attenuation_4m 48.2 dB | 0.95 to 1.05, 0.90 to 1.10, ±0.5, at least 40 | met |
| channel | `power` | 1.424 mW | 2.0 mW at tt | below 2.0 mW |
| channel | `channel` | tone gain -0.241 dB, rejection 48.3 dB, vce_max 1.217 V | ±0.5, at least 40, at most 1.5 | met |
| channel | `startup` | current ratio 1.000 in every run, startup_vce 1.369 V (gin of biquad_1, code 0) | 0.95 to 1.05, at most 1.5 | met |

### X4, ff at 85 C and 2.625 V, HBT bcs, resistors and capacitors wcs

| Block | Testbench | Figure | Limit | Verdict |
|---|---|---|---|---|
| bias_core | `bias_dc` | tail with bases low 0.351 V, margin 23 mV (399 nA), vcm 1.496 V, PTAT error 3.63 % | 0.28 to 0.30 V, margin above 0 | tail 51 mV over the range, margin a quarter of that at the sign-off corners, see Margins found |
| out_buffer | `buffer_tone` | VCE 0.529 to 0.629 V, collector 1.386 V, gain -0.012 dB, HD3 -127.4 dBc | 0.35 to 1.5 V | met |
| out_buffer | `buffer_start` | largest follower VCE 1.490 V (base held low), settled 0.579 V | at most 1.5 V | met by 10 mV |
| bias_core | `bias_start` | largest VCE of a core npn 0.871 V, of a follower 0.579 V, start ratio 1.000 | at most 1.5 V | met |
| gm_cell | `gm_dc` | 44.0 and 27.6 µA per side, 110.89 and 110.94 µS (0.05 % apart), VCE 0.696 and 0.681 V | within 1 %, at most 1.5 V | met |
| cmfb_amp | `cmfb_loop` | worst margin 76.5° (biquad_1 n2, code 0) | at least 55° | met |
| cap_array | `cap_code` | 23.05 to 35.98 pF, +9.94 to +9.98 %, trim law within 0.034 % | ±10 %, 0.1 % | met |
| trim_driver | `trim_table` | codes 3, 7 and 0 | truth table | met |
| biquad_1 | `section` | Q 1.287 | 1.24 to 1.37 | met |
| channel | `response` | code 0, cutoff_trimmed 0.981 MHz, cutoff_held 0.969 to 0.992 MHz, untrimmed 0.798 MHz, gain_100k -0.076 dB, attenuation_4m 49.1 dB | 0.95 to 1.05, 0.90 to 1.10, ±0.5, at least 40 | met |
| channel | `power` | 2.001 mW | 2.0 mW at tt | above 2.0 mW, see below |
| channel | `channel` | tone gain -0.143 dB, rejection 49.3 dB, vce_max 1.028 V | ±0.5, at least 40, at most 1.5 | met |
| channel | `startup` | current ratio 1.000 in every run, startup_vce 1.209 V (gin of biquad_1, code 0) | 0.95 to 1.05, at most 1.5 | met |

`buffer_start` and `bias_start` at X4, and `startup` and `channel` at every crossing, were run after the short testbenches had shown the VCE margins below.

## Margins found

The same tree at the sign-off corners gives the reference for the figures that moved:

| Figure | slow_cold | X1 | X3 | fast_hot | X2 | X4 |
|---|---|---|---|---|---|---|
| vcas, V | 2.136 | 2.149 | 2.017 | 2.152 | 2.100 | 2.284 |
| follower collector in operation, V | 1.133 | 1.145 | 1.027 | 1.266 | 1.221 | 1.386 |
| follower VCE at the crest, V | 0.409 | 0.421 | 0.306 | 0.410 | 0.367 | 0.529 |
| follower VCE with the base low (`buffer_start`), V | | | | 1.374 | | 1.490 |
| tail with both bases low, V | 0.290 | 0.290 | 0.224 | 0.278 | 0.277 | 0.351 |
| tail margin above 1 µA of clamp leakage, mV | 91 | 90 | 145 | 82 | 83 | 23 |
| supply power, mW | | 1.293 | 1.424 | 2.441 | 2.204 | 2.001 |

The slow_cold and fast_hot columns come from the same commands at those corners, and the fast_hot power from `signoff sim benches/crossings/channel.toml power --corner fast_hot`.

### The rhigh references

The vcas and vclamp references of bias_core each set a drop mostly in rhigh (0.38 V and 0.23 V at tt), fed by a share of the core current, which is ΔVBE over the rppd resistor R_b. The drop therefore scales with the rhigh to rppd sheet ratio. The kit moves rhigh by ±25 % and rppd by ±10 % between res_bcs and res_wcs, so the ratio moves by -17 % and +14 %. At the sign-off corners this shift is paired with the MOS corner that offsets it. At the crossings it adds to it.

- At X4 (ff, 85 C, rhigh high) the follower collector sits at 1.386 V, and with its base held low it rises to 1.490 V in `buffer_start`, 10 mV under the 1.5 V limit, with no mismatch. The clamp holds the tail at 0.351 V, and the tail in operation lies only 23 mV above the level where the D = 6.5 clamp leaks 1 µA (399 nA flows).
- At X3 (ss, -40 C, rhigh low) the follower has 0.306 V of VCE at the crest of a full-scale tone. Gain (-0.011 dB) and HD3 (-125.8 dBc) show no saturation yet, but a base common mode 50 mV above vcm leaves about 0.26 V. The clamp holds the tail at 0.224 V, which raises the worst start-up VCE to 1.369 V, against 1.266 V at slow_cold in Drawn section (biquad_1), Schematic against extraction.

In the channel every VCE row still holds at the four crossings. In `startup` the output followers reach at most 1.07 V (X4), so the channel's own start-up does not reach the base-low case of `buffer_start`, which holds the base at 0 V for 20 µs with the core fully up.

Commit 1cdc702 makes both drops rppd dividers with a diode at their top, so they follow R_b and no longer the rhigh sheet. On the block testbenches this gives a base-low follower VCE of 1.374 V and a tail margin of 88 mV at X4, and a crest VCE of 0.369 V and a clamped tail of 0.291 V at X3 (Output buffer and bias references, section Reference drops, where the runs are named). The tables above predate that change, and the crossings were not rerun on it.

### Power at the fast corners

The bias current is ΔVBE over R_b, so supply power rises with temperature and falls as R_b rises. fast_hot (85 C, res_bcs, 2.625 V) gives 2.441 mW, X2 2.204 mW and X4 2.001 mW. The specification sets power at typical only, where this tree gives 1.750 mW, so none of these fails a row. The current follows T over R_b by design, because gm must track the degeneration resistor, so no design change is proposed. The worst power over corners belongs in the datasheet, and the specification's owner can decide whether a row over corners is wanted.

## Not run

- `distortion`, `noise`, `stability`, `offset` and `model` were not run at any crossing, because they are not the shortest testbenches of a block. `distortion` and `channel` at X2 stand from the earlier run on commit ce07b5c.
- No mismatch samples were run (`--samples 0`), so the mismatch rows of the channel are not covered at a crossing.
- The other block testbenches (`bias_start` and `buffer_start` except at X4, `gm_probe`, `gm_integrator`, `gm_headroom`, `cmfb_start`, `cap_switch`, `cap_cm`, `cap_off`, `cap_noise`, `trim_threshold`) were not run at a crossing.
- Every block other than biquad_1 is on its schematic, as in sign-off.

## Run times

`response` took 55 to 67 s at each crossing, `power` 17 to 27 s and `section` 8 to 9 s, and the 24 block runs 1 to 22 s each. `channel` took 3.0 to 3.3 minutes and `startup` 4.3 to 5.1 minutes at each crossing. All runs, the timing runs at tt and the reference runs at slow_cold and fast_hot included, took 32 minutes of wall time with at most three ngspice jobs at once.
