# Twin transconductors and the bw driver

## Design

In the 2 MHz mode every `gm_cell` is joined by a `gm_twin` on the same inputs, outputs and bias lines. The twin holds gm_cell's devices at the same sizes, plus series switches that open its tail and its two loads when `bw` is low. The gates stay biased in both modes (the tail gates on vbn, the load gates on the node's vcmfb), so a mode change moves no gate between a rail and its bias.

The loads are opened between the supply and R_S (XSLP, XSLN, sg13_hv_pmos at units × 10 µm, l = 0.4 µm). With the switch at that end the off load stays on the output, its source floats below the output and its channel only moves between subthreshold and weak inversion. A switch between the load drain and the output was tried first and failed (see Problems met). The switch adds about 70 Ω to R_S, which is 1% of it, and takes 3 to 4 mV of the load headroom.

The tail units are split into two halves. One half (⌊units/2⌋ units) is opened at its drain by XSTD, and the other half is opened at the foot of its rppd bar by XSTS. Every half keeps the unit density of gm_cell's tail, so the current and G match. A tail opened at its drain goes from triode to saturation when it turns on and pushes charge onto vbn, while a tail opened at its source goes from cut-off to saturation and pulls charge from it. The two halves cancel most of that charge, and the vbn kick of an edge falls from about 120 mV to 25 mV. The source-side switch is wide (10 µm a unit, l = 0.45 µm) because its resistance adds to the tail bar and lowers the current. Together with the drop across the drain-side switch it costs 0.1% to 0.2% of G.

`bw_driver` buffers the pin like `mode_driver`: a weak pull-down (about 1 µA) selects the 1 MHz mode when the pin floats, and two long-channel inverters follow. The buffered pin (`fast`) is then delayed by an RC of rppd (XRD, about 85 kΩ) and cap_cmim (XCD, about 1 pF) and squared by two more inverters (`late`). The tail enable is `fast` OR `late`, and the load enable is `fast` AND `late`. The tail therefore always turns on before the loads and turns off after them, whatever the delay. The RC sets only the gap between the edges, which is 7.7 to 13.3 ns over the corners with XCD at about 0.1 pF (`twin_edge`, `signoff sim benches/blocks/twin.toml twin_edge` at each corner, after the XCD change). rppd was chosen over rhigh for its narrower spread over the resistor corners and temperature. The output stages are sized for the switch gates of eight twins (about 150 µm² on `ent` and 420 µm² on `enlb`).

While the gap lasts, the node sees the twin's tail current with no load (rising edge) or the base cell's and twin's tails with only the base loads (falling edge). Both pull n1 down, which is the safe direction for VCE. At 10 pF a side and 41 µA a side (8 units at tt), the node falls about 4 mV/ns, so the gap is kept short.

## Ports

| Cell | Port | Description |
|---|---|---|
| `gm_twin` | `inp`, `inn`, `outp`, `outn`, `vcmfb`, `vbn`, `vclamp`, `vdd`, `vss` | as `gm_cell`, connected beside its base cell |
| | `ent` | tail enable, high in the 2 MHz mode |
| | `enlb` | load enable, low in the 2 MHz mode |
| `bw_driver` | `bw` | the pin, low or floating for 1 MHz, high for 2 MHz |
| | `ent`, `entb` | tail enable and its complement |
| | `enl`, `enlb` | load enable and its complement (`enl` is free for the switched twin diodes of `cmfb_amp`) |

`gm_twin` takes the same parameters as `gm_cell` (units, re, rs, wl, ll, nx, rw, rsw). `ent` and `enlb` of every twin in the channel go to the one `bw_driver`.

## Testbenches

You run each testbench from the project root with `signoff sim benches/blocks/twin.toml BENCH --corner CORNER --out /tmp/h14a_runs/BENCH_CORNER`. The figures below come from those runs at tt, slow_cold and fast_hot. The last column of `twin_dc` adds `--at vdd=2.375` at fast_hot, as `gm_headroom` does.

| Bench | Contents |
|---|---|
| `twin_dc` | G of gm_cell, of an on twin and of both together, with the outputs held at 1.5 V and the input stepped by 4 mV. The off twin's current into each held output. Load margin (VDS less VDSAT) with the outputs held at 1.6 V. Both cell sizes. |
| `twin_cap` | Capacitance on one output or one input of a single cell at 1 MHz, with the other nodes held at DC. |
| `twin_edge` | A gm_cell and gm_twin (8 units) on two 10 pF nodes held by a `cmfb_amp`, inputs at rest through 500 Ω, vbn from one diode-connected tail unit on its rppd bar. `bw` steps through 1 kΩ with 10 ns edges at 5 µs and 15 µs. Capacitors on `ent` and `enlb` stand for the other seven twins. |
| `twin_vbn` | Eight such pairs (four of 8 units, four of 5 units) on one bias diode, which is about the channel's load and twin gate area on vbn. |

The vclamp of these benches comes from a clamp-density diode fed by a quarter unit on 0.29 V, as in `bias_core`.

## Results

| Bench | Figure | tt | slow_cold | fast_hot | fast_hot, 2.375 V |
|---|---|---|---|---|---|
| `twin_dc` | G of gm_cell, 8 / 5 units, µS | 123.06 / 123.18 | 112.97 / 113.14 | 135.20 / 135.25 | 135.20 / 135.25 |
| | on twin over gm_cell, 8 / 5 units | 0.9992 / 0.9986 | 0.9994 / 0.9990 | 0.9991 / 0.9983 | 0.9990 / 0.9981 |
| | gm_cell and on twin over gm_cell, 8 / 5 units | 1.9992 / 1.9986 | 1.9994 / 1.9989 | 1.9991 / 1.9983 | 1.9990 / 1.9981 |
| | off twin current into each output, 8 / 5 units, nA | -0.014 / -0.013 | -0.012 / -0.012 | 0.88 / 0.53 | 0.87 / 0.52 |
| | load margin at 1.6 V, gm_cell / twin, 8 units, V | 0.470 / 0.469 | 0.442 / 0.442 | 0.508 / 0.508 | 0.258 / 0.258 |
| | drop of the load switch / the drain-side tail switch, 8 units, mV | 2.9 / 12.3 | 2.4 / 7.3 | 3.4 / 17.6 | 3.7 / 20.7 |
| `twin_cap` | off twin on each output, 8 / 5 units, fF | 217 / 138 | 221 / 140 | 213 / 135 | |
| | on twin on each output, 8 / 5 units, fF | 349 / 220 | 344 / 217 | 353 / 223 | |
| | gm_cell on each output, 8 / 5 units, fF | 349 / 221 | 344 / 218 | 354 / 224 | |
| | off / on twin on each input, 8 units, fF | 4.3 / 2.3 | 4.9 / 2.5 | 3.8 / 2.1 | |
| `twin_edge` | gap between the enables, rising / falling `bw`, ns | 12.2 / 9.0 | 13.3 / 10.4 | 11.1 / 7.7 | |
| | largest npn13G2 VCE at rest / rising / falling, V | 0.780 / 0.782 / 0.933 | 0.854 / 0.855 / 0.963 | 0.712 / 0.715 / 0.908 | |
| | smallest VCE of gm_cell, rising / falling, V | 0.461 / 0.769 | 0.539 / 0.837 | 0.422 / 0.705 | |
| | n1 common mode, rising edge, dip / peak, mV | -319 / 0 | -315 / 0 | -291 / +1 | |
| | n1 common mode, falling edge, dip / peak, mV | -9 / +153 | -14 / +109 | -4 / +196 | |
| | n1 common mode 10 µs after the rising / falling edge, mV | -5.5 / +0.5 | -10.5 / +3.1 | -3.1 / +0.3 | |
| | vbn, rising edge, dip / peak, mV | -11.4 / +7.3 | -4.3 / +6.6 | -18.2 / +10.9 | |
| | vbn, falling edge, dip / peak, mV | -25.3 / +0.2 | -20.5 / +0.2 | -31.6 / +0.3 | |
| | vbn back within 10 mV after the pin's rising / falling edge, ns | 12 / 32 | 0 / 32 | 15 / 31 | |
| `twin_vbn` (with the 1 pF XCD, not rerun) | gap between the enables, rising / falling `bw`, ns | 71.8 / 69.3 | 82.8 / 83.5 | 61.4 / 56.6 | |
| | largest VCE of the 32 npn13G2, rest / rising / falling, V | 0.780 / 0.787 / 0.877 | 0.854 / 0.860 / 0.913 | 0.712 / 0.718 / 0.851 | |
| | n1 of an 8-unit node, rising dip / falling peak, mV | -405 / +97 | -378 / +59 | -410 / +139 | |
| | n1 of a 5-unit node, rising dip / falling peak, mV | -272 / +32 | -243 / +12 | -267 / +57 | |
| | vbn, rising dip / falling dip, mV | -15.3 / -24.5 | -7.0 / -21.4 | -22.6 / -29.6 | |
| | vbn back within 10 mV after the pin's falling edge, ns | 93 | 104 | 81 | |

The vbn recovery times count from the pin edge, so on the falling edge they include the gap. vbn is back within 10 mV about 10 to 20 ns after the tail opens. A recovery of 0 means vbn never left the 10 mV band.

The largest VCE in every run is 0.91 V, so the 1.5 V row keeps 0.59 V of margin during a mode change. The off twin leaks under 1 nA into each output at 85 °C.

## Capacitance on the nodes

The off twin keeps its load drain, its collectors and its clamp drains on the outputs. The load is most of it: at tt its gate-drain overlap is 109 fF and its drain junction 88 fF, so an off 8-unit twin adds 217 fF a side, against the 60 fF that the plan assumed. In the 2 MHz mode the on twin adds as much as its base cell (349 fF). n1 of `biquad_1` (the gin and gfb twins of 8 units, the gq twin of 5 units) therefore gains about 570 fF a side in the 1 MHz mode and about 920 fF a side in the 2 MHz mode. The difference of about 350 fF between the modes shifts the 2 MHz cutoff by up to about 1% against twice the 1 MHz cutoff at code 0. With the twins of both sections in the netlists (biquad_1's drawn and extracted), `response` at slow_cold trimmed to code 0 at 1.0046 MHz, and at fast_hot to code 7 at 0.978 MHz. Every C_fix was then cut by another 0.6% (biquad_1 20.01 and 11.70 pF, biquad_2 8.31 and 28.25 pF), and `signoff sim signoff/mbagmc.toml response` gives 1.0079 MHz at slow_cold (0.998 to 1.021 MHz over its 10 mismatch samples) and 0.982 MHz at fast_hot (0.976 to 1.025 MHz).

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| With the load switch between the load drain and the output, `twin_edge` at tt drove vcmfb down by 0.37 V as the loads turned on, n1 rose to 2.17 V and the VCE reached 1.44 V | The off load sat in deep triode with vdd on source and drain, with a channel of 1920 µm² a side. When its drain fell to n1 that charge went to vcmfb and turned every load on the node hard on for several microseconds. | Switch at the supply end of R_S. The vcmfb kick is now about 40 mV upward, which cuts the loads slightly and pulls n1 down. |
| An rhigh delay resistor of 60 µm gave a 157 ns gap at tt, n1 fell 0.68 V during it and then overshot by 0.66 V | The common-mode loop pushed vcmfb down while the twin's tail ran without its loads, and the twin's loads then joined at that low vcmfb | rppd resistor sized for 56 ns at fast_hot, 83 ns at slow_cold, later cut to about 10 ns (next row) |
| In the channel at slow_cold, code 0, with the 56 to 83 ns gap, the rising `bw` edge pulled biquad_2's n1 from 1.50 V to 0.27 V and the transient stopped with "Timestep too small" in the output buffer (`startup_wide`, wide_rise_0 and wide_rise_7) | Eight twin tails ran without their loads for the whole gap, at about 4 mV/ns on each n1, and the common-mode loops drove their vcmfb down meanwhile | XCD cut from 26 × 26 µm to 8 × 8 µm. The OR and AND gates keep the order, and the gap is 7.7 to 13.3 ns. With biquad_2's twins only, the dip fell to 0.82 V and every case ran through with at most 1.31 V of VCE; with both sections' twins, `signoff sim signoff/mbagmc.toml startup_wide --corner slow_cold` gives 1.27 to 1.32 V |
| With the whole tail opened at its drain, vbn rose 120 mV when the tail turned on and fell 78 mV when it turned off (`twin_edge`, tt). On eight pairs the fall took 340 ns to recover, which cuts every tail in the channel. | The tail device moves between deep triode at Vds = 0 and saturation, and its channel charge goes to vbn | Tail split into a drain-opened half and a source-opened half, whose charges cancel. The kicks fell to at most 32 mV. A bench-level dummy gate driven by `entb` was also tried, but its charge came at another moment than the tail's and left a dip followed by a peak. |
| `vecmax` of two vectors stopped ngspice with a segmentation fault after the transient | `vecmax` takes one vector and returns its largest value | Elementwise maximum written as (a + b + abs(a - b))/2 |
| `meas ... when` of the vbn recovery found nothing at slow_cold | vbn never left the 10 mV band on the rising edge | Each recovery is measured only when the deviation exceeds 10 mV, and is 0 otherwise |

## Limits

The benches place one cell and its twin on a node, without gq, gfb or the trim arrays, so the n1 figures are for a 10 pF node with one 8-unit or 5-unit pair. The nodes of the channel carry two or three pairs at different capacitances, and the channel bench in both modes must confirm the VCE and settling. The rising edge pulls n1 down by about 0.4 V at 10 pF, which leaves 0.30 V of VCE on gm_cell at fast_hot, and the common-mode loop takes several microseconds to bring n1 back. The twin diodes of `cmfb_amp` are not yet drawn, so in these benches the common-mode loop runs at twice its gain in the 2 MHz mode. Power-up with `bw` high, mismatch between the twin and its base cell, and noise of the switches were not simulated.
