# Output buffer and bias references

## Design

`out_buffer` is a pair of npn13G2 emitter followers. Each base sits on an integrating node of `biquad_2` at vcm, and each emitter drives one side of the SAR ADC (2 pF). A tail of three vbn units (31 µA at tt) sinks each emitter. The collector sits under a wide sg13_hv nmos cascode (96 µm, l = 1 µm, 16 fingers) whose gate is vcas, and a quarter-unit bleed from vbn keeps current in the cascode when the follower is cut off.

The collector voltage has a narrow window. In operation the follower needs about 0.35 V of VCE at the signal crest. When the base is low, the tail pulls the emitter to 0 V, so VCE equals the collector voltage, which must then stay below 1.5 V. At fast_hot the emitter sits at 0.81 V, so the collector must lie between about 1.21 V and 1.5 V less the rise caused by the lost follower current. At slow_cold the cascode needs about 1.0 V of VGS under its body bias, and the vcas source must keep some headroom below 2.375 V.

The vcas reference therefore places a replica of the cascode on a source voltage that tracks the follower emitter. A pmos leg from pb feeds a quarter of the core current into the diode-connected replica XMdC, which has 1/12 of the cascode width at 1/13 of its current. Its source sits 0.58 V (at tt) above node cf, which XMf holds at vcm less one nmos VGS. XMf carries a quarter of the core current, because XMk sinks half a unit from cf. The drop is split between rppd (0.2 V, PTAT) and rhigh (0.38 V), whose temperature coefficient of -2300 ppm/K cancels most of the PTAT rise. The collector then follows vcm in the same way as the emitter and moves from 1.13 V at slow_cold to 1.27 V at fast_hot, which keeps VCE between 0.41 V and 0.53 V at the three corners. vcas still stays low while the core is off, because the pmos leg, XMk and vcm all come from the core.

The clamp reference feeds a quarter of the core current into XMdK (2.5 µm, l = 1 µm). That is exactly the density of one 10 µm clamp finger in `gm_cell` carrying a full tail unit, so a clamp holds its tail at the replica source voltage while the whole tail current flows. The source sits on 0.05 V of rppd and 0.23 V of rhigh, which is nearly flat over temperature. A mostly PTAT drop left the hot corner short of leakage margin (see below). The clamp size in `gm_cell` is unchanged.

| Supply current at tt, 2.5 V | Before (µA) | After (µA) |
|---|---|---|
| `out_buffer` | 63.6 | 68.6 |
| `bias_core` with references | 40.5 | 43.1 |
| added | | 7.6 (19 µW) |

## Ports

| Cell | Port | Description |
|---|---|---|
| `out_buffer` | `inp`, `inn` | follower bases, on the integrating node of `biquad_2` at vcm |
| | `outp`, `outn` | to the ADC, about vcm less one VBE |
| | `vbn` | tail and bleed gates |
| | `vcas` | cascode gates |
| | `vdd`, `vss` | supply |
| `bias_core` | `vcas` | 2.10 to 2.17 V, gate load only, follows vcm |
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

`buffer_tone` drives 50 mV peak per side at 100 kHz through 2 kΩ and 20 pF per side into the followers with 2 pF loads. Its HD3 lies at the run's numerical floor, and the previous cells gave -40.7 dBc on the same bench. `buffer_start` ramps the supply in 100 ns, 10 µs and 1 ms, with the base following vcm or held at 0 V until after the ramp. `bias_dc` holds the gm_cell collectors at 1.55 V with the bases at 0 V, and measures clamp leakage in operation with bases and collectors at vcm less 50 mV. Its fast_hot column at 2.375 V was taken with the earlier clamp fed from vdd and was not rerun. The other benches' rows were taken before the loads and the common-mode loop were resized.

## Problems met

- The previous vcas reference stacked an npn VBE on rppd, so the collector sat at 0.82 V and the follower saturated (gain -0.84 dB, HD3 -40.7 dBc on `buffer_tone`), while a 100 ns ramp gave 1.75 V of VCE. The replica followed a diode's VBE where the emitter follows vcm less VBE. Referring the replica to vcm less one nmos VGS fixed both.
- A drop of rppd alone rises by about 1.9 mV/K, which put the base-low collector above 1.5 V at fast_hot. Most of the drop moved into rhigh, and the cascode and replica doubled to 96 and 8 µm, which lowered vcas by 60 mV.
- A clamp reference split equally between rppd and rhigh left 33 mV of tail margin above 1 µA of leakage at fast_hot. A drop made mostly of rhigh balanced the margins at 77 to 91 mV.
- On the 1 ms ramp the HBT thermal model received NaN at about 0.96 V of supply and the run stopped with 'timestep too small'. With 20000 steps per ramp the runs complete.

## Limits

The collector follows vcm, not the actual base common mode. A base common mode 50 mV above vcm costs 50 mV of VCE, which leaves 0.32 V at the crest at fast_hot and 2.375 V. With the base low, the fast_hot collector reaches 1.377 V, 0.12 V below the limit. Mismatch between the replica and the cascode was not simulated.
