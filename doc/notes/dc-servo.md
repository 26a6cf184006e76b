# DC-offset servo

## Design

`dc_servo` senses the channel outputs, integrates their differential DC and injects a differential current into the n1 nodes of `biquad_2`. It contains a fully differential Miller integrator, a pmos level shift and a degenerated nmos injector with its own complementary pmos sources.

The integrator takes the outputs through two rhigh resistors R_i into an sg13_hv pmos pair. A second stage of nmos common-source devices drives four 5 pF cap_cmim per side back to the inputs. The common-mode loop holds the amplifier outputs at the senp/senn common mode, which it senses through two 2 MΩ rhigh bars. C_i therefore carries no DC, and the reset switches across C_i leave the integrator exactly where it starts when the servo is enabled. The CM error amplifier drives the first-stage load gates through the bar XRO, which is where a stability bench cuts the loop.

The pmos source followers lift the integrator outputs by about 0.93 V to the injector gates (fp, fn, about 1.67 V). The injector is a pair of 20 µm nmos over 22.6 kΩ rppd each, with a common tail of three vbn units. Two pmos sources on vbp return half the tail to each side, so only differential current reaches n1. vbp comes from a quarter vbn unit into a degenerated pmos diode, and every pmos leg of the cell hangs on it. When en is low, vbp is pulled to vdd, the tail and reference legs are opened, the C_i are shorted and the internal nodes are pulled low, so the cell draws only leakage.

Note that one vbn unit carries 10.3 µA at tt (7.4 µA at slow_cold, 13.5 µA at fast_hot), not 5 to 6 µA. The tail of three units was chosen for the range at slow_cold, and the supply current at fast_hot sets the upper bound.

Connect injp to n1p and injn to n1n. A current into n1p raises outp - outn, and positive senp - senn raises fp - fn, which sinks more from injp.

| Port | Connects to | Description |
|---|---|---|
| `senp`, `senn` | outp, outn of the channel | sensed outputs, about 0.75 V common mode |
| `injp`, `injn` | n1p, n1n of `biquad_2` | differential correction current |
| `en`, `enb` | mode driver | en high and enb low turn the servo on |
| `vbn` | bias_core | tail unit gate |
| `vcm` | bias_core | not connected inside, kept for the interface |
| `vdd`, `vss` | supplies | |

## Sizes

| Device | Size | Purpose |
|---|---|---|
| XRIP, XRIN | rhigh 0.5 µm × 585 µm (b = 13) | R_i, 1.89 MΩ at tt |
| XCIP1..4, XCIN1..4 | cap_cmim 57.7 µm × 57.7 µm | C_i, 20 pF a side |
| XM1, XM2 | pmos 20/6 µm, ng = 2 | input pair, 120 µm² each |
| XML1, XML2 | nmos 4/20 µm | first-stage loads |
| XMS1, XMS2 | nmos 4/4 µm | second stage |
| XCC, XRZ | 4 pF, rhigh 1 µm × 42 µm | Miller compensation with a nulling resistor |
| XRMP, XRMN, XRKP, XRKN | rhigh 0.5 µm × 630 µm (b = 13) | output and input CM sense, 2 MΩ each |
| XMA, XMB | pmos 1/8 µm | CM error pair, long to keep the loop slow |
| XMFP, XMFN | pmos 10/8 µm, bulk on source | level shift |
| XMIP, XMIN | nmos 20/1 µm, ng = 2 | injector pair |
| XRSP, XRSN | rppd 2 µm × 174 µm (b = 3) | injector degeneration, 22.6 kΩ |
| XMIT, XRIT | nmos 30/2 µm ng = 3, rppd 6 µm × 60 µm | injector tail, three units |
| XMCP, XMCN | pmos 24/2 µm ng = 6, rhigh 1 µm × 9.36 µm | complementary sources, half the tail each |

The complementary bars are 4% longer than a sixth of XRPD because the reference unit sees about 1 V more VDS than the tail.

## Results

Every figure comes from `cd /work/main && signoff sim benches/blocks/servo.toml BENCH --corner CORNER --out /tmp/servo_helper/final_BENCH_CORNER`, with BENCH as given in the table.

| Figure | Bench | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| g_s, µS | `servo_dc` | 15.23 | 13.79 | 16.78 |
| G of a units = 8 gm_cell, µS | `servo_dc` | 123.1 | 113.0 | 135.2 |
| g_s / G | `servo_dc` | 0.124 | 0.122 | 0.124 |
| integrator DC gain, dB | `servo_dc` | 88.8 | 92.5 | 83.4 |
| servo loop gain at DC, dB | `servo_dc` | 70.6 | 74.2 | 65.3 |
| R_i, MΩ | `servo_dc` | 1.895 | 2.756 | 1.242 |
| injected current at ±0.67 V of integrator output, µA | `servo_dc` | 10.01 | 8.70 | 11.11 |
| that current as output correction, mV | `servo_dc` | 81.4 | 77.0 | 82.2 |
| largest injected current, as output correction, mV | `servo_dc` | 124 | 96.5 | 148 |
| supply current on, µA | `servo_dc` | 42.2 | 30.2 | 55.2 |
| supply current off, µA | `servo_dc` | 0.0000005 | 0.00000002 | 0.0001 |
| injected CM current error at n1 = 1.5 V, µA a side | `servo_dc` | 0.026 | 0.065 | 0.045 |
| residual output offset with 30 mV at the input, µV | `servo_loop` | 9.0 | 6.4 | 15.1 |
| residual with ±80 mV at the input, µV | `servo_loop` | 24.5 | 18.3 | 41.0 |
| residual with ±100 mV at the input, mV | `servo_loop` | 0.031 | 12.8 | 0.052 |
| n1 common mode, on against off, mV | `servo_loop` | 0.57 | 1.43 | 0.98 |
| high-pass corner in the stand-in (G = 125 µS), Hz | `servo_loop` | 501 | 285 | 935 |
| passband gain at 100 kHz, dB | `servo_loop` | -0.034 | -0.035 | -0.031 |
| output offset 3 ms after en rises, against final, mV | `servo_loop` | 0.0022 | 0.132 | 0.000001 |
| CM loop phase margin, deg | `servo_cm` | 77.0 | 79.3 | 74.5 |
| CM loop crossing, kHz | `servo_cm` | 96 | 82 | 111 |
| cell noise at the channel output, 10 kHz, nV/√Hz | `servo_noise` | 23.5 | 17.3 | 32.3 |
| R_i share of it (2·4kTR·\|H\|²), nV/√Hz | `servo_noise` | 12.8 | 7.8 | 20.9 |
| rest of the cell at 10 kHz, nV/√Hz | `servo_noise` | 19.8 | 15.5 | 24.7 |
| rhigh replica noise against 4kTR | `servo_noise` | 1.000 | 1.000 | 1.000 |

The stand-in uses a fixed G of 125 µS, so its corner scales with g_s alone. With the corner's own G the corner moves to about 316 Hz at slow_cold and 865 Hz at fast_hot (from g_s / G above). At slow_cold the range runs out between 80 mV and 100 mV of input.

The input offset was not simulated. From the kit's mismatch parameters (4.5 mV·µm for hv pmos, 7 mV·µm for hv nmos) the pair gives 0.58 mV sigma and the loads about 1.1 mV sigma before they are divided by the ratio of load gm to pair gm.

## Testbenches

| Bench | What it does |
|---|---|
| `servo_dc` | operating point on and off, then an input sweep of ±3 mV with n1 held at 1.5 V for the integrator gain, g_s, the range and a units = 8 gm_cell for G |
| `servo_loop` | closes the servo around a behavioural channel (I/G into the output through a 1 MHz pole, npn followers with 2 pF, n1 held by 44 µS a side) for the residual offset, the n1 shift, the AC corner and a 3.2 ms transient with en rising at 0.1 ms and 30 mV at the input |
| `servo_cm` | cuts the CM loop at XRO in a copy of the cell and combines a voltage and a current injection (Tian) |
| `servo_noise` | `.noise` of the cell alone at the channel output (I/G with G = 125 µS), and a lone rhigh replica against 4kTR |

`servo_cm` edits its copy of the cell with `shell` lines, because the bar sits inside the cell. ngspice drops quotes, backslashes, braces and everything after `//` from a shell line, so the edits are written without them, and the two probe lines are taken from a subcircuit in the deck. signoff strips comments from the composed deck, so they can't carry the probe lines.

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| 2.2 µA a side of excess pmos current into n1 | the injector tail sat at 0.22 V, out of saturation, because a 4 µm pair needed 1.04 V of VGS with its body effect | 20 µm pair, which lifts the tail to 0.42 V |
| g_s 11.7 µS instead of 15 µS | the body effect of the pair scales the degeneration by about 1.25 | XRSP, XRSN shortened from 237 µm to 174 µm |
| 0.6 µA a side of CM error after that | XRCP at w = 6 µm gave 6.2 times XRPD, not 6 | same width as XRPD, a sixth of the length plus 4% |
| CM margin 6° | comparing the output CM with the integrator input nodes put C_i inside the loop, because the inputs follow the outputs above a few hertz | sense the senp/senn CM through XRKP, XRKN instead |
| CM margin 54.5° after that | the loop crossed near the pole at da | XMA, XMB at 1/8 µm, crossing 96 kHz and 77° at tt |
| n1 common mode moved 21.5 mV at fast_hot | wide followers (20/4 µm) lowered fp and the injector tail left saturation | followers at 10/8 µm, same area |
| off operating point failed at slow_cold | floating internal nodes with the servo off | pull-downs on da, fp, fn and ti driven by enb |
| `alter ... dc={vdd}` failed in `servo_loop` | `{vdd}` inside `.control` reads a vector named vdd, which was not saved | read v(vdd) into a variable first |

## Open items

- The rest of the cell adds 19.8 nV/√Hz at 10 kHz at tt and 24.7 nV/√Hz at fast_hot, against about 12.5 nV/√Hz for R_i. ngspice gave no per-device breakdown here, so the share of the complementary sources, the injector and the amplifier flicker is not known. Larger followers already brought it down from 24.4 nV/√Hz.
- The input offset has not been run with mismatch samples.
- The 2 MHz twin injector switched with `bw` is not built.
- The CM loop was checked with the integrator at zero output only, not at the ends of its range.
- The supply current at fast_hot (55.2 µA) leaves 4.8 µA to the 60 µA limit.
