# DC-offset servo

## Design

`dc_servo` senses the channel outputs, integrates their differential DC and injects a differential current into the n1 nodes of `biquad_2`. It contains a fully differential Miller integrator and a degenerated nmos injector with its own complementary pmos sources. The integrator outputs drive the injector gates directly, without a level shift.

The integrator takes the outputs through two rhigh resistors R_i into an sg13_hv pmos pair. A second stage of nmos common-source devices drives five 5 pF cap_cmim per side back to the inputs. The common-mode loop holds the amplifier outputs (qp, qn) one nmos VGS above the senp/senn common mode. It senses the output CM through two 2 MΩ rhigh bars into the nmos follower XMQ and compares the shifted value (qs) with the senp/senn CM, which it senses through two more 2 MΩ bars. Because the follower sits on the common mode, its noise does not reach the differential output. The outputs then sit at about 1.68 V, which puts the injector tail near 0.45 V at every corner. C_i carries about 0.9 V of DC, which is common mode only. The CM error amplifier drives the first-stage load gates through the bar XRO, which is where a stability testbench cuts the loop.

The injector is a pair of 40/2 µm nmos over 21.3 kΩ rppd each, with a common tail of three vbn units. Two pmos sources return half the tail to each side, so only differential current reaches n1. They hang on their own bias line vbc, a pmos diode over 310 kΩ of rhigh fed by a replica of one injector side (a twelfth of its width over twelve times its degeneration, with its gate on the common mode of the injector gates) on an eighth of a tail unit of its own. The replica conducts only while the injector gates sit high enough for the pair to conduct, so the sources follow the pair, and their bars drop about 0.4 V, twice the drop of vbp. The current noise of a degenerated source falls with that drop, and the noise of the shared diode is common mode. The bars are 4 µm wide, because the flicker noise of rhigh carrying DC falls with its area. Every other pmos leg of the cell hangs on vbp, which comes from a quarter vbn unit into a pmos diode over 0.2 V of rhigh.

When en is low, vbp and vbc are pulled to vdd, the tail and reference legs are opened, the C_i are shorted and x1, x2 and da are pulled low, so the cell draws only leakage. The injector gates then rest at the input common mode through the C_i switches, so the tail node ti and the shifted sense qs are pulled up to vdd instead of down. A pull-down on ti would let the pair draw current from n1.

Note that one vbn unit carries 10.3 µA at tt (7.4 µA at slow_cold, 13.5 µA at fast_hot), not 5 to 6 µA. The tail of three units was chosen for the range at slow_cold, and the supply current at fast_hot sets the upper bound.

Connect injp to n1p and injn to n1n. A current into n1p raises outp - outn, and positive senp - senn raises qp - qn, which sinks more from injp.

| Port | Connects to | Description |
|---|---|---|
| `senp`, `senn` | outp, outn of the channel | sensed outputs, about 0.75 V common mode |
| `injp`, `injn` | n1p, n1n of `biquad_2` | differential correction current |
| `en`, `enb` | mode driver | en high and enb low turn the servo on |
| `ent` | `ent` of bw_driver | twin tail enable, high in the 2 MHz mode |
| `enlb` | `enlb` of bw_driver | twin gate and source enable, low in the 2 MHz mode |
| `vbn` | bias_core | tail unit gate |
| `vcm` | bias_core | not connected inside, kept for the interface |
| `vdd`, `vss` | supplies | |

## Sizes

| Device | Size | Purpose |
|---|---|---|
| XRIP, XRIN | rhigh 0.5 µm × 585 µm (b = 13) | R_i, 1.89 MΩ at tt |
| XCIP1..5, XCIN1..5 | cap_cmim 57.7 µm × 57.7 µm | C_i, 25 pF a side |
| XM1, XM2 | pmos 80/4 µm, ng = 8 | input pair, 320 µm² each for its thermal and flicker noise |
| XML1, XML2 | nmos 4/20 µm | first-stage loads |
| XMS1, XMS2 | nmos 4/4 µm | second stage |
| XCC, XRZ | 4 pF, rhigh 1 µm × 42 µm | Miller compensation with a nulling resistor |
| XRMP, XRMN, XRKP, XRKN | rhigh 0.5 µm × 630 µm (b = 13) | output and input CM sense, 2 MΩ each |
| XMQ | nmos 2/2 µm on an eighth of a unit | CM shift of about one injector VGS |
| XMA, XMB | pmos 1/8 µm | CM error pair, long to keep the loop slow |
| XMIP, XMIN | nmos 40/2 µm, ng = 4 | injector pair, 80 µm² each for its flicker |
| XRSP, XRSN | rppd 2 µm × 164 µm (b = 3) | injector degeneration, 21.3 kΩ |
| XMIT, XRIT | nmos 30/2 µm ng = 3, rppd 6 µm × 60 µm | injector tail, three units |
| XMCR, XRCR, XMRT, XRRT, XMCD, XRCD | nmos 3.33/2 µm over rppd 2 µm × 1968 µm (b = 15), an eighth tail unit, pmos 2/4 µm, rhigh 2 µm × 447 µm (b = 11) | vbc, 1.3 µA and 0.4 V at tt |
| XMCP, XMCN | pmos 24/4 µm ng = 6, rhigh 4 µm × 78.4 µm (b = 1) | complementary sources, half the tail each |

XRCP and XRCN are 7% longer than a twelfth of XRCD. The length was set on the injected CM error at the three corners, because the bars differ in width and the reference sees more VDS than the sources.

## Results

Every figure comes from `cd /work/main && signoff sim benches/blocks/servo.toml BENCH --corner CORNER --out DIR`, with BENCH as given in the table.

| Figure | Bench | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| g_s, µS | `servo_dc` | 15.73 | 13.84 | 17.43 |
| G of a units = 8 gm_cell, µS | `servo_dc` | 123.1 | 113.0 | 135.2 |
| g_s / G | `servo_dc` | 0.128 | 0.122 | 0.129 |
| integrator DC gain, dB | `servo_dc` | 93.1 | 96.5 | 87.9 |
| servo loop gain at DC, dB | `servo_dc` | 75.2 | 78.3 | 70.1 |
| R_i, MΩ | `servo_dc` | 1.895 | 2.756 | 1.242 |
| injected current at ±0.67 V of integrator output, µA | `servo_dc` | 10.32 | 9.27 | 11.53 |
| that current as output correction, mV | `servo_dc` | 83.8 | 82.0 | 85.3 |
| largest injected current, as output correction, mV | `servo_dc` | 124.8 | 96.8 | 148.9 |
| integrator output CM, V | `servo_dc` | 1.681 | 1.657 | 1.707 |
| injector tail node, V | `servo_dc` | 0.452 | 0.453 | 0.464 |
| drop on the complementary bars, V | `servo_dc` | 0.424 | 0.446 | 0.363 |
| supply current on, µA | `servo_dc` | 42.2 | 30.5 | 55.0 |
| supply current off, µA | `servo_dc` | 0.0000008 | 0.00000003 | 0.0002 |
| injected CM current error at n1 = 1.5 V, µA a side | `servo_dc` | 0.008 | 0.182 | -0.125 |
| residual output offset with 30 mV at the input, µV | `servo_loop` | 5.3 | 3.8 | 8.7 |
| residual with ±80 mV at the input, µV | `servo_loop` | 14.4 | 11.5 | 23.5 |
| residual with ±100 mV at the input, mV | `servo_loop` | 0.019 | 12.5 | 0.030 |
| n1 common mode, on against off, mV | `servo_loop` | 0.16 | 4.11 | -2.86 |
| high-pass corner in the stand-in (G = 125 µS), Hz | `servo_loop` | 419 | 237 | 781 |
| passband gain at 100 kHz, dB | `servo_loop` | -0.040 | -0.039 | -0.041 |
| output offset 3 ms after en rises, against final, mV | `servo_loop` | 0.011 | 0.339 | 0.00001 |
| CM loop phase margin, deg | `servo_cm` | 79.2 | 81.2 | 77.0 |
| CM loop crossing, kHz | `servo_cm` | 78 | 66 | 90 |
| cell noise at the channel output, 10 kHz, nV/√Hz | `servo_noise` | 14.2 | 9.9 | 21.0 |
| R_i share of it (2·4kTR·\|H\|²), nV/√Hz | `servo_noise` | 10.6 | 6.5 | 17.5 |
| rest of the cell at 10 kHz, nV/√Hz | `servo_noise` | 9.4 | 7.5 | 11.6 |
| rhigh replica noise against 4kTR | `servo_noise` | 1.000 | 1.000 | 1.000 |

The stand-in uses a fixed G of 125 µS, so its corner scales with g_s alone. At slow_cold the range runs out between 80 mV and 100 mV of input.

The rest of the cell at fast_hot splits as follows (both sides together, nV/√Hz at the output): the input pair 5.9, the injector pair 5.3 (mostly flicker), its degeneration 4.8, the complementary bars 4.4 and their pmos 4.0, the first-stage loads 3.6, and under 0.2 for everything else. You can get this split by giving `.noise` a summary count of 1 at a single frequency (`noise v(out) vsenp dec 1 10k 10k 1`), which prints each device's share in the noise plot. The degeneration share is set by g_s itself.

The channel figures with the servo on come from `cd /work/main && signoff sim signoff/mbagmc.toml BENCH --corner CORNER --out DIR`.

| Figure | Bench | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| input-referred noise at 10 kHz, nV/√Hz | `servo_response` | 42.0 | 37.7 | 45.4 |
| high-pass corner, kHz | `servo_response` | 0.431 | 0.268 | 0.730 |
| passband gain at 100 kHz, dB | `servo_response` | -0.082 | -0.069 | -0.090 |
| output offset with ±60 mV at the input, mV | `servo_dc` | 0.0103 | 0.0068 | 0.0187 |
| n1 shift, on against off, mV | `servo_dc` | 0.18 | 7.30 | 1.85 |
| channel supply current off, µA | `servo_dc` | 713.2 | 500.8 | 947.5 |
| channel supply current on, µA | `servo_dc` | 756.5 | 531.3 | 1004.8 |
| servo current (on minus off), µA | `servo_dc` | 43.3 | 30.6 | 57.3 |
| settling 3 ms after the pin rises, mV | `servo_settling` | 0.0099 | 0.209 | 0.0001 |
| CM loop phase margin, deg | `servo_stability` | 79.3 | 81.2 | 77.1 |

The input offset was not simulated. From the kit's mismatch parameters (4.5 mV·µm for hv pmos, 7 mV·µm for hv nmos) the pair gives 0.25 mV sigma and the loads about 1.1 mV sigma before they are divided by the ratio of load gm to pair gm.

The tables above were taken before vbc moved onto the replica. With the replica and the bars at 78.4 µm, `signoff sim signoff/mbagmc.toml servo_dc` gives an n1 shift of -2.5 mV at tt, +5.7 mV at slow_cold and -6.9 mV at fast_hot and a servo current of 43.3, 30.5 and 57.2 µA, and `servo_stability` gives 78.6°, 80.3° and 76.9°.

## Testbenches

| Bench | What it does |
|---|---|
| `servo_dc` | operating point on and off in both modes (with the output CM, the tail node and the drop on the complementary bars), then an input sweep of ±3 mV with n1 held at 1.5 V for the integrator gain, g_s, the range and a units = 8 gm_cell for G |
| `servo_loop` | closes the servo around a behavioural channel (I/G into the output through a 1 MHz pole, npn followers with 2 pF, n1 held by 44 µS a side) for the residual offset, the n1 shift, the AC corner and a 3.2 ms transient with en rising at 0.1 ms and 30 mV at the input |
| `servo_cm` | cuts the CM loop at XRO in a copy of the cell and combines a voltage and a current injection (Tian) |
| `servo_noise` | `.noise` of the cell alone at the channel output (I/G with G = 125 µS), and a lone rhigh replica against 4kTR |
| `servo_twin` | splits the twin drains from injp and injn in a copy of the cell, through two zero-volt sources, for the twin's own current and capacitance on n1 in every state of en, ent and enlb |
| `servo_edge` | the servo in the stand-in of `servo_loop` with the twin switched by a `bw_driver` while running |

`servo_cm` edits its copy of the cell with `shell` lines, because the bar sits inside the cell. ngspice drops quotes, backslashes, braces and everything after `//` from a shell line, so the edits are written without them, and the two probe lines are taken from a subcircuit in the deck. signoff strips comments from the composed deck, so they can't carry the probe lines.

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| 2.2 µA a side of excess pmos current into n1 | the injector tail sat at 0.22 V, out of saturation, because a 4 µm pair needed 1.04 V of VGS with its body effect | 20 µm pair, which lifts the tail to 0.42 V |
| g_s 11.7 µS instead of 15 µS | the body effect of the pair scales the degeneration by about 1.25 | XRSP, XRSN shortened from 237 µm to 174 µm |
| 0.6 µA a side of CM error after that | XRCP at w = 6 µm gave 6.2 times XRPD, not 6 | same width as XRPD, a sixth of the length plus 4% |
| CM margin 6° | comparing the output CM with the integrator input nodes put C_i inside the loop, because the inputs follow the outputs above a few hertz | sense the senp/senn CM through XRKP, XRKN instead |
| CM margin 54.5° after that | the loop crossed near the pole at da | XMA, XMB at 1/8 µm, crossing 96 kHz and 77° at tt |
| n1 common mode moved 21.5 mV at fast_hot | wide followers (20/4 µm) lowered fp and the injector tail left saturation | followers at 10/8 µm, same area (they were later replaced by the CM shift) |
| off operating point failed at slow_cold | floating internal nodes with the servo off | pull-downs on da, x1 and x2, and pull-ups on ti and qs, driven with the servo pin |
| `alter ... dc={vdd}` failed in `servo_loop` | `{vdd}` inside `.control` reads a vector named vdd, which was not saved | read v(vdd) into a variable first |
| the first cut added 32.3 nV/√Hz at 10 kHz at fast_hot, and the channel read 50.9 nV/√Hz against 50 | besides R_i (20.9), the complementary sources over 0.2 V of 1 µm rhigh (13.8, mostly the flicker of the short bars and of the pmos), the pmos level-shift followers and their sources (13.6), the input pair and loads (11), and the injector pair's flicker (9.5) | own bias line vbc with 0.4 V on 4 µm bars and 4 µm long sources, the level shift moved into the CM loop so the integrator drives the injector directly, a 40/2 µm injector pair, an 80/4 µm input pair and C_i of 25 pF. The cell now adds 21.0 nV/√Hz, and the channel reads 45.4 nV/√Hz |
| `servo_stability` stopped at slow_cold with a positive loop at 1 Hz | first-stage loads at 4/40 µm put the CM loop's dominant pole far below 1 Hz, so a small extra lag took the phase at 1 Hz past -90° | loads back at 4/20 µm, phase at 1 Hz -76° and margin 81° |
| with the servo on from a 100 ns supply ramp at code 7, gfb of biquad_2 reached 1.505 V of VCE at slow_cold (`servo_startup`) | the integrator's output common mode follows the channel's output, which rises slowly at code 7, so the injector pair stayed off for about 15 µs while the complementary sources, on their own bias, fed n1 about 22 µA. n1 of biquad_2 rose to 1.79 V with the bases of gfb near 1.0 V | vbc comes from a replica of one injector side with its gate on the injector gates' common mode, so the sources follow the pair. The worst servo start-up VCE fell to 1.273 V at slow_cold |
| with the replica's source on the injector's own tail node, the servo's common-mode loop read -180° at 1 mHz in `servo_stability` (an open-loop right-half-plane pole), so the margin could not be taken | the replica and the pair shared ti, which closed a second path from the injector gates' common mode into the bias of the sources | the replica has its own eighth of a tail unit. The loop reads 0° at 1 mHz again, and the sweep starts there |
| in `bash .ci/run` on 8ca049a, sample 3 of the 30 slow_cold mismatch samples of `servo_offset` fell back to a transient operating point. Run again by hand on the schematic, that fall-back read 9.3 mV of output offset | Newton's method, gmin stepping and source stepping all failed on the closed servo loop from a cold start (singular matrix at the Miller nodes z1, z2 and at qm). The transient fall-back stopped long before the integrator, with its 48 ms time constant, had settled. The servo itself was not at fault: n1 of biquad_2 sits at 1.616 V with the servo off in that sample too | the servo benches reach each servo-on point from the servo-off point by a DC sweep of the pin's source in 20 steps, each starting from the one before. Sample 3 converges at 0.057 mV, and the other 29 samples give the same figures as a plain op. `signoff sim signoff/mbagmc.toml servo_offset --corner slow_cold --samples 30` on commit 79d8de4 gives 0.463 mV of sigma (extracted biquad_1, every other block schematic), as does the CI run on 6532583. The sweep cost a servo-on point about 20 s against 5 s for a plain op. With `noopiter` in the channel's options (gmin stepping without the failing plain Newton attempt first) the plain servo-on op of sample 3 converges too, at the same 0.057 mV; the benches now try the plain op first and repeat a run with the sweep only where it falls back to a transient one. `signoff sim signoff/mbagmc.toml servo_offset --corner slow_cold` gives 0.463 mV of sigma with no sweep, and every sample's output within 3e-11 V of the sweep's, in 58 s against 217 s |

## 2 MHz mode

In the 2 MHz mode every channel transconductor is joined by its twin, so G doubles. The servo then needs twice the g_s to keep g_s / G, and hence its high-pass corner, and twice the injected current to keep the same correction range at the output. `dc_servo` therefore contains a twin injector, a copy of XMIP, XMIN and their bars on a tail of three units of its own (XMJT, XRJT), with complementary sources XMDP, XMDN on vbc of the same size as XMCP, XMCN. The twin shares the injector gates' drive, the vbc line and n1, and nothing of the main injector's bias changes, so the 1 MHz mode runs on exactly the devices it had before.

The twin is on only while en is high in the 2 MHz mode. Its tail is opened by two series nmos switches, XMJS on en and XMJE on ent, each twice the width of XMIS, so the pair drops what XMIS drops and the two tails stay matched. Its sources are opened at the supply end of their bars by XSDP, XSDN on enlb, as in `gm_twin`. XSDP adds about 140 Ω, so XRDP and XRDN are 0.4 µm shorter than XRCP. While en is low, vbc sits at vdd and stops the twin sources in both modes.

The twin gates are not tied to qp and qn. A transmission gate (XMGP with XMKP, XMGN with XMKN) joins them to the integrator outputs while enlb is low, and XMHP, XMHN ground them otherwise. The nmos half of each gate is driven by enl, a local inverter on enlb (XMEP, XMEN). Because enlb falls after ent rises and rises before ent falls, the twin pair conducts only while its sources are on, and the bw edge gap passes with the twin drawing no current from n1. The twin tail is held at vdd while either enable is low (XMYS, XMYE), and the nodes between open switches are held while the servo is off (XMZT, XMUP, XMUN).

You connect `ent` and `enlb` to the outputs of the one `bw_driver` of the channel. The twin adds about 10 µm² of switch gate to `ent` and 37 µm² to `enlb`.

### Results

Every figure comes from `signoff sim benches/blocks/servo.toml BENCH --corner CORNER --out /tmp/servo_runs/new_BENCH_CORNER`, run from the project root on commit 0c3a5ad. Figures are given for the 1 MHz mode (ent low, enlb high) and the 2 MHz mode (ent high, enlb low). In the 2 MHz mode `servo_dc` takes G from a units = 8 gm_cell and its gm_twin together, and the stand-in of `servo_loop` has G = 250 µS and its pole at 2 MHz. A positive current flows into n1.

| Figure | Bench | Mode | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| g_s, µS | `servo_dc` | 1 MHz | 15.73 | 13.84 | 17.43 |
| | | 2 MHz | 31.46 | 27.68 | 34.87 |
| g_s in the 2 MHz mode over the 1 MHz mode | `servo_dc` | | 2.0000 | 2.0000 | 2.0000 |
| G, µS | `servo_dc` | 1 MHz | 123.07 | 112.97 | 135.21 |
| | | 2 MHz | 246.04 | 225.87 | 270.28 |
| g_s / G | `servo_dc` | 1 MHz | 0.1278 | 0.1225 | 0.1289 |
| | | 2 MHz | 0.1279 | 0.1225 | 0.1290 |
| injected current at ±0.67 V of integrator output, as output correction, mV | `servo_dc` | 1 MHz | 83.8 | 82.0 | 85.3 |
| | | 2 MHz | 83.9 | 82.1 | 85.3 |
| largest injected current, as output correction, mV | `servo_dc` | 1 MHz | 124.8 | 96.8 | 148.9 |
| | | 2 MHz | 124.9 | 96.9 | 149.0 |
| injector CM current into n1 at 1.5 V, µA a side | `servo_dc` | 1 MHz | -0.058 | +0.152 | -0.312 |
| | | 2 MHz | -0.119 | +0.312 | -0.651 |
| twin alone, on, µA a side | `servo_twin` | 2 MHz | -0.061 | +0.160 | -0.339 |
| off twin into each n1, servo on, n1 from 1.2 V to 1.8 V, nA | `servo_twin` | 1 MHz | 0.0022 | 0.0000021 | 0.489 |
| off twin into each n1, servo off, nA | `servo_twin` | both | 0.00004 | 0.0000001 | 0.012 |
| twin CM current in the edge gap (tail on, enlb high), µA a side | `servo_twin` | | 0.000002 | 0.000000 | 0.0004 |
| twin capacitance on each n1, fF | `servo_twin` | 1 MHz | 23.2 | 23.5 | 22.9 |
| | | 2 MHz | 42.1 | 38.1 | 47.6 |
| drop on XSDP, mV | `servo_dc` | 2 MHz | 2.19 | 1.81 | 2.52 |
| supply current with the servo on, µA | `servo_dc` | 1 MHz | 42.05 | 30.38 | 54.63 |
| | | 2 MHz | 72.35 | 52.33 | 93.90 |
| supply current with the servo off, nA | `servo_dc` | 1 MHz | 0.002 | 0.00004 | 0.36 |
| | | 2 MHz | 0.002 | 0.00004 | 0.34 |
| residual output offset with 30 mV at the input, µV | `servo_loop` | both | 5.3 | 3.8 | 8.7 |
| residual with ±100 mV at the input, mV | `servo_loop` | both | 0.019 | 12.5 | 0.030 |
| n1 common mode, on against off, 44 µS a side, mV | `servo_loop` | 1 MHz | -1.36 | +3.41 | -7.10 |
| | | 2 MHz | -2.76 | +7.00 | -14.80 |
| high-pass corner in the stand-in, Hz | `servo_loop` | 1 MHz | 418.6 | 236.7 | 781.2 |
| | | 2 MHz | 421.5 | 238.4 | 786.1 |
| output offset 3 ms after en rises, against final, mV | `servo_loop` | 1 MHz | 0.0108 | 0.336 | 0.00001 |
| | | 2 MHz | 0.0108 | 0.338 | 0.00001 |
| CM loop phase margin, deg | `servo_cm` | 1 MHz | 78.58 | 80.25 | 76.78 |
| | | 2 MHz | 78.39 | 80.07 | 76.57 |
| CM loop crossing, kHz | `servo_cm` | both | 77.6 | 65.7 | 89.9 |
| cell noise at the channel output, 10 kHz, nV/√Hz | `servo_noise` | 1 MHz | 14.21 | 9.93 | 20.99 |
| | | 2 MHz | 13.18 | 8.97 | 19.96 |

The twin adds 30.3 µA at tt, 21.9 µA at slow_cold and 39.3 µA at fast_hot in the 2 MHz mode, and nothing measurable in the 1 MHz mode. The twin's own CM current follows the main injector's within 0.03 µA at every corner, so the CM current into n1 doubles with the mode, as does the n1 shift in the stand-in, whose common-mode hold stays at 44 µS a side. The corner moves by 0.7% because the stand-in's pole at 2 MHz attenuates the 100 kHz reference less (0.9989 against 0.9954 at tt), while g_s / G changes by 0.04%.

Every 1 MHz figure of the four older benches was compared with a run of the same benches on d4fa827. The figures agree within 0.1%, apart from figures at the solver's resolution (differential currents of pA, offsets below 1 µV, currents with the servo off below 1 nA) and the fast_hot CM current, which moves by 0.5 nA a side (the off twin's leakage, 11 µV at n1).

### Problems met

| Problem | Cause | Fix |
|---|---|---|
| With the twin gates on qp and qn, the largest injected current in the 1 MHz mode fell from 20.13 µA to 18.87 µA at fast_hot, and the CM margin by 0.19° | the off pair's tail was held at vdd, so an integrator output near vdd turned the pair on backwards from its tail into n1. The off gates also loaded qp and qn. | twin gates switched on enlb and grounded in the 1 MHz mode. Both figures are back to their values on d4fa827 |
| with a pmos alone as gate switch, `servo_loop` fell back to a transient operating point at ±100 mV of input in the 2 MHz mode at slow_cold | at the end of the range one integrator output fell below about 1 V, which turned the pmos off and left the twin gate floating | an nmos on a local complement of enlb beside each pmos |
| the servo-off operating point of `servo_dc` failed at slow_cold in the 1 MHz mode | the node between XMJS and XMJE and the nodes between XSDP, XSDN and their bars floated with every switch open | XMZT pulls the first low on enb, and XMUP, XMUN pull the others up on en |
| with XRDP at the 78.4 µm of XRCP, the twin's CM current was -0.116 µA a side at tt against -0.058 µA for the main injector | the 140 Ω of XSDP in series with the bar | XRDP and XRDN shortened to 78.0 µm. The twin now reads within 0.03 µA of the main injector at every corner. At 77.6 µm it read -0.004, +0.204 and -0.274 µA, further from the main injector at every corner |
| a plain servo-on operating point with the `bw` pin high failed on tt mismatch sample 7 of `servo_offset_wide` after five minutes | dynamic and true gmin stepping, source stepping and the transient operating point all failed, with a NaN in the self-heating of the bias core's xq1 | the point is reached by a DC sweep of the `bw` pin's source from the 1 MHz servo-on point in steps of vdd/10 |
| that sweep failed on tt samples 3 and 6, at exactly vdd/2, and steps of vdd/50 failed at the same point. Steps of vdd/3 failed on sample 7 | at vdd/2 the bw_driver sits at its threshold, and the Newton steps end in the same NaN in the bias core's xq1 | where the sweep fails, a plain operating point follows. That converged on four of the five samples whose sweep failed among samples 1 to 15, but not on sample 10, where it ended in the same NaN. Each failed sweep costs about seven minutes. Not fixed |
| `servo_stability_wide` at slow_cold stopped with a positive loop at the lowest frequency | the servo's common-mode loop reads -180° at 1 mHz with 108.6 dB of gain and turns to -90° by 10 Hz, which is an open-loop right-half-plane pole near 0.3 Hz. The 1 MHz loop reads 0° there on the same tree, and the 2 MHz loop reads 0° at tt and fast_hot. The cause was not found. The twin's complementary sources double the path from the injector gates' common mode through vbc into n1, which is the path that gave the same sign in the first cut of the replica | open |
| `servo_settling_wide` and `servo_dc_wide` failed at slow_cold | the servo-off operating point at code 3 with the `bw` pin high fails gmin and source stepping and falls back to a transient one. The settling transient then stopped at 18 µs (time step too small in the bias core's xqg), and the pin sweep of `servo_dc_wide` starts from the same point. `servo_response_wide` converges at slow_cold at its searched code 0 | open |

### Mode edges

`servo_edge` closes the servo around the stand-in of `servo_loop` with 30 mV at the input, adds 10 pF to each n1 node, and drives `ent` and `enlb` from a `bw_driver` whose pin rises at 20 µs and falls at 60 µs through 1 kΩ. The stand-in's G doubles with `ent`. The bias is the lone diode of the other block benches, so its vbn moves far more than the channel's, which carries every tail gate. The figures come from `signoff sim benches/blocks/servo.toml servo_edge --corner CORNER --out /tmp/servo_runs/new_servo_edge_CORNER` on commit d9b5bdf.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| integrator output CM, dip at the rising edge, mV | -282 | -271 | -292 |
| n1 common mode, rising edge, dip / peak against rest, mV | -91.1 / +1.1 | -47.2 / +3.6 | -134.6 / +1.0 |
| n1 common mode, falling edge, peak against rest, mV | +38.3 | +24.0 | +64.4 |
| output, rising edge, least / largest, mV | -5.45 / +7.68 | -12.84 / +10.66 | -5.62 / +6.51 |
| output, falling edge, largest, mV | 5.30 | 6.14 | 4.48 |
| output 39 µs after the rising / falling edge, µV | 8.4 / -0.6 | -7.4 / -13.2 | 11.8 / -0.5 |
| vbn, dip / peak, mV | -112 / +131 | -110 / +108 | -112 / +151 |

The twin gates charge from ground to about 1.7 V off the integrator outputs when enlb falls, which pulls the output CM down by about 0.28 V for a few microseconds. The n1 dip on the rising edge comes at the same moment. How it splits between the vbc replica, whose gate follows that CM, and the injector tails was not run. The dip adds to the channel twins' own rising-edge dip of n1 in the same direction. The output is back within 20 µV of its rest 39 µs after each edge.

### Channel rows in the 2 MHz mode

Every servo row of the channel has a twin row in `signoff/mbagmc.toml` with a `wide_` prefix and the same limit. Each twin row reads a bench of its own, named after its 1 MHz bench with `_wide` added, which runs the same deck with the `bw` pin high from the start. `servo_response_wide` runs the trim search at 1 MHz and then the AC and `.noise` runs with the pin high at the held code. `servo_startup_wide` runs the four cases of `servo_startup` (the servo on from a 100 ns supply ramp and the servo pin rising after a 10 µs ramp, codes 0 and 7). `servo_offset_wide` solves only the servo-on point of each sample. It reaches that point by sweeping the `bw` pin's source from 0 V to vdd in ten steps, starting from the servo-on point of the 1 MHz mode, and solves a plain operating point where that sweep fails.

The figures come from `/usr/bin/time taskset -c 0,1 signoff sim -j 2 signoff/mbagmc.toml BENCH --corner CORNER --out DIR`, run from the project root on commits d2f4b94 to a3ba305, which differ only in `servo_offset_wide` (extracted biquad_1, every other block schematic). A dash marks a run that failed (see "Problems met" below).

| Row | Bench | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| `wide_servo_offset_sigma`, mV | `servo_offset_wide` | at most 1.5 | 0.411 over 14 of samples 1 to 15, sample 10 failed | not run | not run |
| `wide_servo_input_offset`, mV | `servo_dc_wide` | at most 2 | 0.0103 | - | 0.0187 |
| `wide_servo_n1_shift`, mV | `servo_dc_wide` | at most 20 | 4.725 | - | 14.049 |
| `wide_servo_highpass`, kHz | `servo_response_wide` | 0.2 to 2 | 0.4312 | 0.2678 | 0.7308 |
| `wide_servo_gain_100k`, dB | `servo_response_wide` | ±0.5 | -0.0613 | -0.0540 | -0.0605 |
| `wide_servo_noise_10k`, nV/√Hz | `servo_response_wide` | at most 50 | 31.29 | 27.71 | 34.72 |
| `wide_servo_noise_ratio` (reported) | `servo_response_wide` | none | 4.235 | 3.143 | 5.983 |
| `wide_servo_settling`, mV | `servo_settling_wide` | at most 1 | 0.0099 | - | 0.0001 |
| `wide_servo_loop_margin`, deg | `servo_stability_wide` | at least 55 | 78.54 | - | 76.75 |
| `wide_servo_vce`, V | `servo_startup_wide` | at most 1.5 | 1.3516 | 1.3198 | 1.4350 |
| `wide_servo_startup_current` | `servo_startup_wide` | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| `wide_servo_supply_off`, µA (reported) | `servo_dc_wide` | none | 1277.2 | - | 1696.3 |
| `wide_servo_supply_on`, µA (reported) | `servo_dc_wide` | none | 1351.6 | - | 1794.7 |
| `wide_servo_current`, µA (reported) | `servo_dc_wide` | none | 74.4 | - | 98.5 |

The high-pass corner matches that of the 1 MHz mode to the three digits of the CI run of 6532583 (0.431, 0.268 and 0.730 kHz), so the twin keeps g_s / G. The residual offset of the tt samples lies within 1 µV of the 1 MHz figure where both were printed (samples 3 and 7), as expected where the residual is almost all the servo's own (see "Open items"). The 0.411 mV is the sample standard deviation of the 14 samples that converged before the run was stopped after sample 15, not signoff's statistic over 30. The sweep failed on samples 3, 6, 10, 11 and 13, and the plain point that followed converged on all of them but sample 10, whose failure fails the row.

The n1 shift at fast_hot, 14.0 mV against 6.9 mV in the 1 MHz mode, is about twice the 1 MHz figure, as is the injected common-mode current error of the block in the `servo_dc` table above. Whether the channel's common-mode hold of n1 changes with the mode was not run. It uses 70% of the 20 mV limit at the nominal sample, and the shift was not run over mismatch samples in the 2 MHz mode. The largest start-up VCE at fast_hot, 1.435 V in xqp of biquad_1's gin cell at code 0, leaves 65 mV to the limit, against 1.335 V in the 1 MHz mode.

The CPU time (user plus system) of each `signoff sim` includes about 10 s in which signoff extracts biquad_1. The runs shared the machine with other work, and at fast_hot and for the offset bench two runs shared the same two cores, so the figures may run high.

| Bench | tt, s | slow_cold, s | fast_hot, s |
|---|---|---|---|
| `servo_offset_wide` | 30 to 60 a converged sample, about 420 a sample whose sweep fails | not run | not run |
| `servo_dc_wide` | 68.7 | stopped after 436 s of wall time | 66.1 |
| `servo_response_wide` | 99.3 | 95.8 | 71.6 |
| `servo_settling_wide` | 75.2 | 100.0 (failed) | 89.2 |
| `servo_stability_wide` | 69.6 | 70.4 (failed) | 54.4 |
| `servo_startup_wide` | 465.5 | 457.3 | 454.0 |

Without `servo_offset_wide`, the five benches took 12.8 CPU minutes at tt and 12.3 at fast_hot, about 37 minutes over the three corners, of which `servo_startup_wide` takes 60%. At 20 to 30 s a converged sample, the 90 samples of `servo_offset_wide` add 30 to 45 minutes, and about 7 more for each sample whose sweep fails. The 2 MHz rows therefore add about 70 to 80 CPU minutes to `.ci/run`, which already took 176 to 232 CPU minutes against the target of 200.

`signoff sim signoff/mbagmc.toml servo_stability --corner slow_cold`, run the same way for comparison, took 43.1 s and gave 80.27°. Each 2 MHz bench runs the same decks as its 1 MHz twin, apart from `servo_offset_wide`, whose sweep of eleven points replaces the servo-off point and the plain servo-on point of `servo_offset`.

### Limits

Power-up with `bw` high is run in the channel by `servo_startup_wide` with the servo on, from a 100 ns supply ramp only. The rising-edge dip of n1 has not been run in the channel, and the vbn kick has not been run on the channel's bias. The twin's mismatch against the main injector and the n1 shift over mismatch samples in the 2 MHz mode were not run. The off twin adds about 23 fF to each n1 of `biquad_2`, which C_fix does not include yet. The channel's `Xservo` line needs `ent` and `enlb` after `enb`.

## Open items

- The residual offset with the servo on is almost all the servo's own. `make offset-split OFFSET_BENCH=servo_offset` on the CI run of 6532583 gives 0.413 mV of sigma from dc_servo alone and under 0.01 mV from every other block, against 0.469 mV with every block together, at tt. The remainder comes with the blocks together and was not split further.

- n1 of biquad_2 moves with the servo by +6.2 mV on average and 7.8 mV of sigma over the 30 slow_cold mismatch samples (from -15.0 to +19.8 mV), against 5.7 mV at the nominal sample, from the same `signoff sim` run on commit 79d8de4 (extracted biquad_1, every other block schematic). The `servo_n1_shift` row judges the nominal sample only. The spread comes from the complementary sources' mismatch against the injector tail, by estimate about 4.6% of sigma a side (7.8 mV times the 44 µS a side of n1's common-mode loop, over 7.5 µA). The n1 common mode itself spreads from 1.405 to 1.618 V over those samples with the servo off, from biquad_2's own mismatch.

- The input offset has not been run with mismatch samples.
- The CM loop was checked with the integrator at zero output only, not at the ends of its range.
- The servo current at fast_hot (57.3 µA in the channel) leaves 2.7 µA to the 60 µA limit.
- By estimate, the wider injector pair adds about 15 fF of drain capacitance a side on n1 against the first cut. This was not extracted, and C_fix of `biquad_2` does not include it.
