# Common-mode amplifier for the 2 MHz mode

## Design

`cmfb_twin` is `cmfb_amp` with a twin diode that is switched in with the 2 MHz mode. In that mode every node carries twice the load units, because each transconductor has a twin in parallel. The twin diode XMD3 sits beside XMD2 on `drive`, so the amplifier drives twice the load gates from twice the diode conductance. The mirror ratio from a diode to the loads, the pair's gm and the pole on `vcmfb` then stay as in the 1 MHz mode.

The twin diode gets its own unit current from a sink on `drive` (XM3, XMT3 and XRT3), outside the pair. Without it the twin would share the 5.25 µA of XM2 with XMD2, every load unit would mirror about 2.6 µA against 5.25 µA per tail unit, and the node would fall to its clamps (the `shared` case below). XM3 is a copy of XM2 with its gate on `vcm`, so XMT3 sees the same VDS as XMT2 and the sink matches the pair's drive-side current.

The switches are placed so that the 1 MHz mode is today's circuit with a few added parasitics:

- XSD3 connects the twin diode's degeneration to `vdd`. An off twin has no current, its source falls to its gate, and it leaves little more than overlap capacitance on `drive`. At 80/0.45 µm it adds under 0.1 kΩ to 57.6 kΩ of degeneration.
- XST3 is in the sink's drain leg, above XM3. When off, it leaves 3 fF of junction on `drive`.

The degeneration zero (XCC, 2 pF against 400 kΩ, 0.2 MHz) is not changed for the 2 MHz mode. The pole that it cancels is set by the load gate capacitance over the diode conductance on `drive`, and both double together. The margins below confirm this, because the 2 MHz mode has more margin than the 1 MHz mode at every corner and code.

| Port | Description |
|---|---|
| `outp`, `outn` | node being regulated |
| `vcm` | reference, 1.50 V |
| `vbn` | tail bias, also the twin sink's gate |
| `vcmfb` | to the load gates of every cell on the node, through XRO |
| `ent` | twin sink switch, high in the 2 MHz mode |
| `enlb` | twin diode switch, low in the 2 MHz mode |
| `vdd`, `vss` | supply |

The parameters (`rdeg`, `rs`, `wl`, `ll`) are those of `cmfb_amp`. The driver must turn the twin loads and the twin diode (`enlb` high) off before the twin tails and the sink (`ent` low), and turn them on after. In the 2 MHz mode the amplifier draws one more diode current (5.25 µA at tt), so the four amplifiers add 21 µA.

The figures in this note were made with a stand-in for the switched twin transconductor: a `gm_cell` with an nmos switch in the tail's drain leg and pmos switches between `vdd` and the two R_S bars. The testbenches now use the twin of "Twin transconductors and the bw driver", which has the same ports and splits its tail switch between the drain and the foot of the bar. Only `cmfb_twin_edge` at tt was run again with it (`signoff sim benches/blocks/cmfb_twin.toml cmfb_twin_edge --corner tt`): the node falls 489 mV when bw rises and rises 398 mV when it falls at code 0 (338 and 207 mV at code 7), vbn dips 31 mV, and the largest VCE is 1.188 V. The other testbenches either hold no twin or were not run again.

## Testbenches

You run each testbench from the project root with `signoff sim benches/blocks/cmfb_twin.toml BENCH --corner CORNER --out DIR`. Every node holds two 8-unit `gm_cell`s and has its own `bias_core`. The loop testbenches load each side with the common-mode part of biquad_1's C1 array at code 0 or 7 (4.09 pF or 26.65 pF, nominal at every corner). `cmfb_twin_edge` carries the array itself, because the off trim switches' junctions conduct when the node falls far.

| Case | Loads on the node | Amplifier |
|---|---|---|
| `today` | two cells | `cmfb_amp` |
| `low` | two cells | `cmfb_twin`, 1 MHz mode |
| `idle` | two cells, two `gm_twin` off | `cmfb_twin`, 1 MHz mode |
| `high` | two cells, two always-on cells as twins | `cmfb_twin`, 2 MHz mode |
| `plain` | as `high` | `cmfb_amp`, no twin diode |
| `shared` | as `high` | `cmfb_twin`, twin diode on, sink off |

The `cmfb_twin_loop_CASE` benches cut the loop at the XRO bar with a Tian probe, as `cmfb_loop` does, and print the margin at the first unity crossing. Each case is its own deck, because one deck holding all cases had no operating point at fast_hot. `cmfb_twin_dc` prints the operating point of four cases. `cmfb_twin_edge` toggles `bw` while running. `ent` and `enlb` move in 10 ns through 1 kΩ, 10 ns apart in the order above, with `bw` rising at 2 µs and falling at 32 µs.

## Results

Margins in degrees at code 0 / code 7, from `signoff sim benches/blocks/cmfb_twin.toml cmfb_twin_loop_CASE --corner CORNER`.

| Case | tt | slow_cold | fast_hot |
|---|---|---|---|
| `today` | 81.6 / 80.5 | 79.7 / 90.4 | 77.2 / 69.5 |
| `low` | 81.5 / 79.8 | 79.8 / 89.8 | 76.8 / 68.9 |
| `idle` | 88.6 / 70.9 | 95.4 / 80.1 | 78.2 / 61.0 |
| `high` | 101.8 / 86.1 | 103.5 / 94.9 | 93.5 / 76.0 |
| `plain` | 95.5 / 74.1 | 95.2 / 84.0 | 88.8 / 63.4 |

Crossings at code 0 are 0.51 to 0.54 MHz in `low` and 0.36 to 0.39 MHz in `high`. The high mode's crossing is lower because the node's output conductance doubles with the twins, which also costs 3 dB of gain at 10 Hz.

Operating point from `signoff sim benches/blocks/cmfb_twin.toml cmfb_twin_dc --corner CORNER`.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| load / tail current per unit and side, `low` and `high` (µA) | 5.238 / 5.244 | 3.674 / 3.678 | 6.963 / 6.970 |
| node common mode, `today` / `low` / `high` (V) | 1.516 / 1.516 / 1.536 | 1.522 / 1.522 / 1.547 | 1.510 / 1.510 / 1.524 |
| `drive`, every case but `shared` (V) | 1.3205 | 1.2027 | 1.4461 |
| XMD2 / XMD3 current, `high` (µA) | 5.241 / 5.242 | 3.677 / 3.678 | 6.968 / 6.969 |
| amplifier supply, `low` / `high` (µA) | 10.54 / 15.82 | 7.41 / 11.12 | 13.99 / 20.99 |
| `shared`: load over tail current, node common mode (V) | 0.593, 0.601 | 0.611, 0.559 | 0.593, 0.638 |

`drive` in `low` is within 1 µV of `today` at every corner, and the node within 0.3 mV.

`bw` edges from `signoff sim benches/blocks/cmfb_twin.toml cmfb_twin_edge --corner CORNER`, code 0 / code 7. At fast_hot the testbench has no operating point with the array on the node (see "Problems met"). The fast_hot column comes from the same testbench with ideal caps of the array's common-mode value, which overstates the drop at code 0 (882 mV against 572 mV at tt).

| Figure | tt | slow_cold | fast_hot, ideal caps |
|---|---|---|---|
| node common mode drop after `bw` rises (mV) | 572 / 372 | 600 / 334 | 850 / 340 |
| node common mode rise after `bw` falls (mV) | 510 / 223 | 375 / 159 | 600 / 280 |
| settled within 5 mV after the rise / fall, code 0 (µs) | 6.6 / 5.8 | 10.1 / 8.6 | 3.8 / 3.2 |
| largest npn13G2 VCE over both edges (V) | 1.282 / 0.995 | 1.224 / 1.008 | 1.302 / 0.982 |
| vbn dip (mV) | 83 | 67 | 98 |

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| Node common mode 84 mV above `today` in the 2 MHz mode at tt | the sink's drain sat on `drive`, 0.6 V above XMT2's, and its current ran 3 % high | XM3, a copy of XM2, in series with the sink |
| 1 MHz margin 55.6° at code 7 at tt with the twin cells off | the off twins' loads, switched in their drain legs, sat in strong inversion on `vcmfb` | the `gm_twin` load switches moved to the supply end (70.9°) |
| No operating point at fast_hot in the loop testbench | `cap_array` on the nodes, then the size of one deck holding all cases | ideal caps of the array's common-mode value, one deck per case |
| No operating point at fast_hot in `cmfb_twin_edge` | `cap_array` on the nodes | open |
| The largest VCE came out wrong | the control language's `? :` returned the wrong branch | maximum built from `abs` |

## Caveats

The large swings of the node at each `bw` edge come from the stand-in twin, not from `cmfb_twin`. A twin tail draws its 84 µA a side at once, while its load waits for its source node to charge through R_S, so the node falls at about 20 mV/ns at code 0. With the two edges 0, 5 or 20 ns apart the drop stays between 550 and 590 mV at tt. With the load switches in the drain legs instead, the drop at tt falls to 353 mV and the rise to 17 mV at code 0 (ideal caps), but the largest VCE rises to 1.437 V and the `idle` margin falls as above. The largest VCE stays below 1.5 V, but the node is far from vcm for several microseconds after each change. The twin transconductor must bring its load current up with its tail current, which the loop cannot do for it.

The `idle` case at code 7 (61.0° at fast_hot) is the lowest margin of the 1 MHz mode, and it depends on the twin transconductor's switch placement. `stability` on the channel must be run in both modes once the twins are drawn.

The testbench caps do not follow the cap corner (±10%), as in `cmfb_loop`.
