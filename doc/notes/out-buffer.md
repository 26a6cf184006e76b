# Output buffer and bias references

## Design

`out_buffer` is a pair of npn13G2 emitter followers. Each base sits on an integrating node of `biquad_2` at vcm, and each emitter drives one side of the SAR ADC (2 pF). A tail of three vbn units (31 µA at tt) sinks each emitter. The collector sits under a wide sg13_hv nmos cascode (96 µm, l = 1 µm, 16 fingers) whose gate is vcas, and a quarter-unit bleed from vbn keeps current in the cascode when the follower is cut off.

The collector voltage has a narrow window. In operation the follower needs about 0.35 V of VCE at the signal crest. When the base is low, the tail pulls the emitter to 0 V, so VCE equals the collector voltage, which must then stay below 1.5 V. At fast_hot the emitter sits at 0.81 V, so the collector must lie between about 1.21 V and 1.5 V less the rise caused by the lost follower current. At slow_cold the cascode needs about 1.0 V of VGS under its body bias, and the vcas source must keep some headroom below 2.375 V.

The vcas reference therefore places a replica of the cascode on a source voltage that tracks the follower emitter. A pmos leg from pb feeds a quarter of the core current into the diode-connected replica XMdC, which has 1/12 of the cascode width at 1/13 of its current. Its source (cr) sits 0.54 V (at tt) above node cf, which XMf holds at vcm less one nmos VGS. The drop is set by an rppd divider from one nmos VGS above cf (see Reference drops). XMk sinks one tail unit from cf, so XMf keeps a quarter of the core current beside the replica and the VGS copy. The collector then follows vcm in the same way as the emitter and moves from 1.09 V at slow_cold to 1.27 V at fast_hot, which keeps the crest VCE between 0.37 V and 0.41 V at the sign-off and crossing corners. vcas still stays low while the core is off, because every leg that feeds the reference, XMk and vcm all come from the core.

The clamp reference feeds a quarter of the core current into XMdK (2.5 µm, l = 1 µm). That is exactly the density of one 10 µm clamp finger in `gm_cell` carrying a full tail unit, so a clamp holds its tail at the replica source voltage while the whole tail current flows. The source (kx) sits on an rppd divider from one VBE, which holds it at 0.29 V at every corner. A mostly PTAT drop left the hot corner short of leakage margin (see below). The clamp size in `gm_cell` is unchanged.

| Supply current at tt, 2.5 V | Before (µA) | After (µA) |
|---|---|---|
| `out_buffer` | 63.6 | 68.6 |
| `bias_core` with references | 40.5 | 43.1 |
| added | | 7.6 (19 µW) |

## Reference drops

Both reference drops are the Thevenin voltage of an rppd divider. The replica current flows into the tap, and the top of the divider sits on a diode fed from pb. With R_top above the tap and R_bottom below it, the drop is

V = I_replica · (R_top ∥ R_bottom) + V_diode · R_bottom / (R_top + R_bottom)

The first term is an rppd resistance over R_b times VT ln 8, so it is PTAT and does not depend on the sheet. The second is a fixed share of a diode voltage that falls with temperature. No rhigh is left in either drop.

| Reference | Diode (top) | R_top, R_bottom (rppd, w = 1 µm) | PTAT term at tt | Diode share | Drop at tt |
|---|---|---|---|---|---|
| vcas, cr above cf | XMx, an nmos like XMf on cf, 0.90 V | XRxa 845 µm, XRxb 484 µm | 0.21 V | 0.36 | 0.54 V |
| vclamp, kx | XQg, an npn13G2, 0.70 V | XRka 375 µm, XRkb 161 µm | 0.08 V | 0.30 | 0.29 V |

The vcas drop rises from 0.50 V at -40 °C to 0.57 V at 85 °C. That slope offsets the follower VBE less the XMf VGS, which shrinks by about 25 mV from the cold to the hot corners, so the crest VCE stays within 0.37 V to 0.41 V. Because XMx sits on the same source node as XMf, a shift of the nmos threshold moves the follower VCE by only 0.64 of that shift. The clamp drop is flat, and the tail with both bases low lies between 0.288 V and 0.291 V at the five corners below. XMx takes half the core current and XQg three quarters, and each passes the divider current as well (about 1.6 µA and 4 µA at tt). The two legs add 13.4 µA to the core at tt.

The figures below were taken in a clone at commit c48c604, before and after this change, with `signoff sim benches/crossings/bias.toml BENCH --corner CORNER -j 1 --samples 0` for BENCH `buffer_tone`, `buffer_start`, `bias_dc` and `bias_start`. The channel rows come from `signoff sim benches/crossings/channel.toml startup --corner CORNER --schematic -j 1 --samples 0` and `signoff sim signoff/mbagmc.toml power --corner tt --schematic`. Each cell gives the figure before / after.

| Figure | tt | slow_cold | fast_hot | X3 | X4 |
|---|---|---|---|---|---|
| follower VCE at the crest, V | 0.427 / 0.390 | 0.409 / 0.371 | 0.410 / 0.411 | 0.306 / 0.369 | 0.529 / 0.413 |
| follower collector, V | 1.222 / 1.185 | 1.133 / 1.094 | 1.266 / 1.266 | 1.027 / 1.090 | 1.386 / 1.270 |
| vcas, V | 2.172 / 2.127 | 2.136 / 2.090 | 2.152 / 2.153 | 2.017 / 2.093 | 2.284 / 2.144 |
| follower VCE with the base low (`buffer_start`), V | 1.311 / 1.274 | 1.202 / 1.164 | 1.374 / 1.374 | 1.100 / 1.163 | 1.490 / 1.374 |
| tail with both bases low, V | 0.296 / 0.290 | 0.290 / 0.290 | 0.278 / 0.290 | 0.224 / 0.291 | 0.351 / 0.288 |
| tail margin above 1 µA of clamp leakage, mV | 77 / 82 | 91 / 91 | 82 / 69 | 145 / 76 | 23 / 88 |
| clamp leakage in operation, D = 6.5, nA | 43.8 / 35.1 | 9.0 / 9.2 | 59.4 / 90.6 | 0.6 / 18.7 | 399 / 49.1 |
| largest core npn VCE (`bias_start`), V | 0.978 / 0.990 | 1.105 / 1.117 | 0.858 / 0.864 | no result / 1.093 | 0.871 / 0.886 |
| start ratio (`bias_start`) | 1.000 / 1.000 | 1.000 / 1.000 | 1.000 / 1.000 | no result / 1.000 | 1.000 / 1.000 |
| core supply current, µA | 43.1 / 56.5 | 30.5 / 39.9 | 56.9 / 74.7 | 37.1 / 48.6 | 46.7 / 61.3 |
| channel startup_vce, schematic, V | not run | 1.261 / 1.256 | 1.347 / 1.313 | not run | 1.199 / 1.296 |
| channel power, schematic, mW | 1.750 / 1.783 | not run | not run | not run | not run |

Gain (-0.011 to -0.013 dB) and HD3 (-124.1 to -127.1 dBc) on `buffer_tone` stay at the run's numerical floor. The fast_hot tail margin drops from 82 mV to 69 mV, because the clamp drop there no longer sits low on the rhigh corner. Before the change, `bias_start` at X3 stopped in its operating point (see Problems met). The largest start-up VCE of the channel is still in gin of `biquad_1` at every corner. It rises at X4 because the clamp now holds the tail there at 0.288 V instead of 0.351 V.

## Ports

| Cell | Port | Description |
|---|---|---|
| `out_buffer` | `inp`, `inn` | follower bases, on the integrating node of `biquad_2` at vcm |
| | `outp`, `outn` | to the ADC, about vcm less one VBE |
| | `vbn` | tail and bleed gates |
| | `vcas` | cascode gates |
| | `vdd`, `vss` | supply |
| `bias_core` | `vcas` | 2.09 to 2.15 V, gate load only, follows vcm |
| | `vclamp` | clamp gates of every `gm_cell`, gate load only |

Note that the vcas reference now loads vcm with the gate of XMf.

## Results

You run each testbench from the project root with `signoff sim benches/blocks/bias.toml BENCH --corner CORNER`. The last column is fast_hot with `--at vdd=2.375`.

| Bench | Figure | tt | slow_cold | fast_hot | fast_hot, 2.375 V |
|---|---|---|---|---|---|
| `buffer_tone` | follower VCE, min / max, V | 0.427 / 0.527 | 0.409 / 0.509 | 0.410 / 0.510 | 0.367 / 0.467 |
| | collector / emitter, V | 1.222 / 0.745 | 1.133 / 0.673 | 1.266 / 0.806 | 1.221 / 0.804 |
| | vcas, V | 2.172 | 2.136 | 2.152 | 2.100 |
| | gain at 100 kHz, dB | -0.012 | -0.011 | -0.013 | -0.014 |
| | HD3 at 100 kHz, dBc | -126.9 | -127.2 | -124.1 | -120.7 |
| | buffer / core supply current, µA | 68.6 / 43.1 | 48.2 / 30.5 | 91.2 / 56.9 | 91.0 / 56.7 |
| `buffer_start` | largest follower VCE over all ramps, V | 1.313 | 1.203 | 1.377 | 1.329 |
| | same with the base following vcm, V | 1.054 | 1.056 | 1.051 | 0.973 |
| | smallest settled VCE, V | 0.477 | 0.459 | 0.460 | 0.417 |
| `bias_start` | largest VCE of a core npn / follower, V | 0.977 / 1.282 | 1.104 / 1.241 | 0.858 / 1.271 | 0.858 / 1.173 |
| `bias_dc` | tail with both bases at 0 V, V | 0.296 | 0.290 | 0.278 | not rerun |
| | clamp current then, µA | 78.7 | 54.5 | 102.6 | not rerun |
| | clamp source at a forced 84 µA, V | 0.298 | 0.270 | 0.300 | 0.298 |
| | tail in operation, D = 6.5 / D = 4, V | 0.546 / 0.621 | 0.510 / 0.568 | 0.576 / 0.667 | 0.574 / 0.666 |
| | clamp leakage in operation, D = 6.5 / D = 4, nA | 43.8 / 1.5 | 9.0 / 0.3 | 59.4 / 1.9 | not rerun |
| | tail margin above 1 µA of leakage, D = 6.5, mV | 77 | 91 | 82 | not rerun |

`buffer_tone` drives 50 mV peak per side at 100 kHz through 2 kΩ and 20 pF per side into the followers with 2 pF loads. Its HD3 lies at the run's numerical floor, and the previous cells gave -40.7 dBc on the same bench. `buffer_start` ramps the supply in 100 ns, 10 µs and 1 ms, with the base following vcm or held at 0 V until after the ramp. `bias_dc` holds the gm_cell collectors at 1.55 V with the bases at 0 V, and measures clamp leakage in operation with bases and collectors at vcm less 50 mV. Its fast_hot column at 2.375 V was taken with the earlier clamp fed from vdd and was not rerun. The other benches' rows were taken before the loads and the common-mode loop were resized. Every row of this table predates the present reference drops, whose figures are in Reference drops.

## Problems met

- The previous vcas reference stacked an npn VBE on rppd, so the collector sat at 0.82 V and the follower saturated (gain -0.84 dB, HD3 -40.7 dBc on `buffer_tone`), while a 100 ns ramp gave 1.75 V of VCE. The replica followed a diode's VBE where the emitter follows vcm less VBE. Referring the replica to vcm less one nmos VGS fixed both.
- A drop of rppd alone rises by about 1.9 mV/K, which put the base-low collector above 1.5 V at fast_hot. Most of the drop moved into rhigh, and the cascode and replica doubled to 96 and 8 µm, which lowered vcas by 60 mV.
- A clamp reference split equally between rppd and rhigh left 33 mV of tail margin above 1 µA of leakage at fast_hot. A drop made mostly of rhigh balanced the margins at 77 to 91 mV.
- The earlier drops were mostly rhigh (0.38 V for vcas, 0.23 V for the clamp) fed from a current set by rppd, so they followed the rhigh/rppd sheet ratio, which the kit moves by -17 % and +14 % between res_bcs and res_wcs. At the sign-off corners the resistor corner offset the transistor corner, but at the crossings it added to it. At X4 (ff, 85 °C, res wcs) the base-low follower reached 1.490 V and the working tail lay 23 mV above the 1 µA leakage level. At X3 (ss, -40 °C, res bcs) the crest VCE fell to 0.306 V and the clamp held the tail at 0.224 V. Both drops are now rppd dividers with a diode at the top (see Reference drops), which gives 1.374 V and 88 mV at X4 and 0.369 V and 0.291 V at X3.
- With an npn diode on cf as the top of the vcas divider, the `bias_start` operating point at slow_cold stopped with 'timestep too small' after the HBT thermal model received NaN. That operating point solves the reference copy at full supply together with the ramped copy at 0 V, and it is fragile at -40 °C. The unchanged tree already fails it at X3, and with XRxa at 837 µm instead of 845 µm the present cell fails it at slow_cold. The nmos diode XMx and XRxa at 845 µm pass at all five corners. Rerun `bias_start` at slow_cold and X3 after any change to the bias_core sizes.
- On the 1 ms ramp the HBT thermal model received NaN at about 0.96 V of supply and the run stopped with 'timestep too small'. With 20000 steps per ramp the runs complete.

## Limits

The collector follows vcm, not the actual base common mode. A base common mode 50 mV above vcm costs 50 mV of VCE, which leaves about 0.32 V at the crest at slow_cold and at X3. With the base low, the collector reaches 1.374 V at fast_hot and at X4, 0.13 V below the limit. Mismatch between the replica and the cascode was not simulated.
