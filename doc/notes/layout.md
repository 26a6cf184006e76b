# Drawn section (biquad_1)

## Design

biquad_1 is drawn whole by `layout/biquad_1.py`, which `make layout` runs with the KLayout Python module to write `build/layout/biquad_1.gds`. The script draws one cell of each kind and places them by hand on two rows that face one routing channel:

- The bottom row holds the transconductors gin, gfb and gfw, each followed on its right by its twin (gint, gfbt, gfwt), each with its pins on its upper edge.
- The top row holds four stacks, built up from the channel. The C1 array stands upright with its pins on its lower edge. The C2 array, the two common-mode amplifiers (n2 below n1) and the damping transconductor gq with its twin gqt above it lie on their sides, with their pins on their right edges.
- The channel between the rows carries one horizontal Metal3 track for each of the 18 nets of the section, `ent` and `enlb` included. The supply tracks are 1.4 µm wide and the signal tracks 0.5 µm on a 0.9 µm pitch. Every pin of the bottom row rises to its track in Metal2, and every pin of C1 drops to its track in Metal4, so a rise and a drop never meet.
- Right of each stack on its side, a strip holds one vertical Metal4 lane for each net of the stack (0.4 µm, or 1 µm for vdd and vss, 0.4 µm apart). Each pin runs out to its lane in Metal2 and drops onto it through a Metal3 pad, and the lane goes down to its track. Each lane of a p/n pair (n1p and n1n, outp and outn) runs as high as its partner, so both carry the same wire.

C1 sets the height of the top row, and a transconductor standing in that row would leave about 80 µm of it empty. On their sides, C2 (247.9 µm tall), gq over its twin (246.2 µm) and the two amplifiers (201.9 µm) use most of it. The kit's npn13G2 passes DRC and LVS on its side, which was checked by turning the whole two-row section by 90° before this floorplan was drawn.

The sub-cells are drawn by one function each under `layout/parts/`: `draw_cap_array`, `draw_gm_cell` and `draw_gm_twin` (each once at 8 and once at 5 tail units) and `draw_cmfb_twin`. Every device is a kit PCell, and the npn13G2 is the kit's own cell from `sg13g2_pr.gds`. Ports are labelled on their Metal3 tracks in the top cell.

A gm_cell is drawn from its pin edge down: the load pmos row with its four Metal2 buses (outp, outn, sp, sn) over the lower end of the fingers, the RS column, the npn pair, the RE stack with a clamp on each side, and the tail nmos. In the 8-unit cell the load row is wider than the RS column, and RT lies in the room beside the column. In the 5-unit cell the RS column fills the core, so RT lies beside the tail nmos. Both cells come out equally tall.

A gm_twin is the same drawing (`draw_gm_cell` with a `Twin` from `layout/parts/gm_twin.py`), so its load row, RS column, npn pair, RE stack and clamps are those of its base cell. It differs in three places:

- A band of 14.5 µm between the load row and the RS column holds the load switches XSLP and XSLN in one well between three ntap columns. The outer heads of the upper RS halves reach their switch drains (tp, tn) in Metal3 instead of the vdd track.
- The tail stripe holds XSTS, XSTD, XMTS and XMTD from left to right, with RTS over RTD at its left end in both sizes. The links td, us, ts and ub run in Metal3, which no base cell uses.
- `ent` and `enlb` come up in Metal3 to short Metal2 stubs 12 µm inside the left and the right edge.

A cmfb_twin is the cmfb_amp drawing (`draw_cmfb_amp` with a `CmfbTwin` from `layout/parts/cmfb_twin.py`). The sink XST3, XM3, XMT3, its substrate tie and XRT3 (on its side) sit right of the pair's tail tie, below the coupling cap. The twin diode XMD3, XRD3 and the switch XSD3 sit in a row below channel c, where XMD3 takes drive in Metal3 from the lane of XRO. The `ent` and `enlb` pins sit 3 µm left of a vdd lane that is moved out by as much.

![biquad_1](../biquad_1_layout.png)

The picture is written by `make picture` (`layout/picture.py`) from the GDS.

| Cell | Width × height (µm), upright, as drawn in `build/layout/biquad_1.gds` |
|---|---|
| C1 array (cfix 20.01 pF) | 308.6 × 251.4 |
| C2 array (cfix 11.70 pF) | 247.9 × 200.4 |
| gm_cell, 8 units | 154.0 × 151.9 |
| gm_cell, 5 units | 121.6 × 151.9 |
| gm_twin, 8 units | 154.0 × 172.3 |
| gm_twin, 5 units | 121.6 × 169.3 |
| cmfb_twin | 99.4 × 174.5 |
| biquad_1 | 885.1 × 444.9 (393 792 µm²) |

The section is 1.6% under the plan's ceiling of 400 000 µm². The top row is 885.1 µm wide: C1 (308.6), C2 on its side (200.4), the amplifier stack (174.5), the gq stack (169.3), three lane strips (6.0, 11.4 and 9.0) and the gaps of 2 µm between the stacks. The bottom row is 874.2 µm wide with 3 µm gaps. The height is C1 (251.4 µm), the channel (21.2 µm) and the tallest twin (172.3 µm). `signoff run signoff/biquad_1.toml` reports the same area as `biquad_1.area_um2`.

The floorplan before this one laid no cell on its side. It held C1, the n1 amplifier, C2, gin and gint in the top row and the rest in the bottom row, and measured 975.9 × 452.0 µm (441 159 µm²) at commit fd772c9. Its cells added up to about 1 890 µm of row, so two rows of exactly half that would still have given 428 000 µm².

### Matching

| Devices | As drawn |
|---|---|
| C1, C2 | base and trim units in two groups, each trim bit's p and n units and the grounded units with their centroid at the centre of their group, floating halves 1.66 µm (C1) and 2.00 µm (C2) off the centre line, because a row may hold two runs of top net and the outer run drops through a plate gap (nine units a side under the mirror cannot reach zero), a ring of 2 µm dummy bars tied to vss, the right half the mirror of the left with p and n swapped. `layout/parts/cap_array.py` prints every centroid |
| npn pair | side by side in one orientation, a substrate tie between them |
| RE pair | stacked dummy, REN, REP, dummy |
| load pmos pair | two-finger devices alternating A and B |
| RS pair | each resistor split into two equal bent halves in series, placed A B B A with mirrored wiring |
| cmfb_amp and cmfb_twin nmos pair, pmos diodes | A B B A |
| cmfb_amp sense pair | one bent rhigh each, side by side and mirrored |
| twin against base cell | the same drawing in the same orientation, the twin right of its base cell in the bottom row and above it in the gq stack |
| n1 against n2 common-mode amplifier | the same drawing in the same orientation, one above the other |
| gm_twin tail halves | XMTS and XMTD side by side in one row at the density of the base tail, RTS over RTD 0.3 µm apart |
| gm_twin tail switches | XSTS and XSTD beside each other left of the tail halves, gates joined on one Metal2 bar |
| gm_twin load switches | XSLP and XSLN side by side in one orientation in one well, an ntap column on each side of each |
| cmfb_twin XM3 | a copy of XM2 (two 10 µm fingers) beside the pair, right of its tail tie |
| cmfb_twin XMD3 | one load unit below channel c, away from the XMD1 and XMD2 row |

The integrating nodes see nearly equal wiring. In the extraction of commit 12e7229, before the RS pair was split, n1p and n1n carry 372 and 380 fF to vss (2%), and outp and outn 257 and 263 fF (2%). With the compacted gm_cell and the narrower channel, `signoff run signoff/biquad_1.toml` extracts 351 and 358 fF (2%) and 247 and 251 fF (2%). With the twins, whose tracks run the 977 µm of the wider row, the same run extracts 411 and 426 fF (3.5%) on n1p and n1n and 271 and 278 fF (2.8%) on outp and outn, each the sum of the `Cw` capacitors to vss in `build/signoff/biquad_1/netlists/biquad_1.spice`. On the two-row floorplan of commit fd772c9 the same sums were 424.1 and 439.2 fF (3.6%) and 281.1 and 289.4 fF (2.9%). With the stacks on their sides and the balanced lanes, the run on commit c92b2d7 extracts 427.1 and 434.2 fF (1.6%) on n1p and n1n and 279.8 and 286.3 fF (2.3%) on outp and outn. It gives a Q of 1.2895 at tt, 1.2924 at slow_cold and 1.2876 at fast_hot for the section alone.

## Schematic against extraction

The extracted figures come from the CI run on commit 12e7229 (`bash .ci/run` in a fresh clone). The schematic figures come from the same benches with `--schematic` on that tree, where biquad_1 has no wire loads (`signoff sim signoff/mbagmc.toml BENCH --corner CORNER --schematic --samples 0`, and `signoff sim signoff/biquad_1.toml section --corner CORNER --schematic`).

| Code | tt schematic | tt extracted | slow_cold schematic | slow_cold extracted | fast_hot schematic | fast_hot extracted |
|---|---|---|---|---|---|---|
| 0 | 1.2072 | 1.1774 | 0.9955 | 0.9720 | 1.4926 | 1.4498 |
| 1 | 1.1185 | 1.0934 | 0.9207 | 0.9034 | 1.3804 | 1.3488 |
| 2 | 1.0404 | 1.0202 | 0.8574 | 0.8433 | 1.2855 | 1.2594 |
| 3 | 0.9732 | 0.9573 | 0.8026 | 0.7905 | 1.2033 | 1.1811 |
| 4 | 0.9143 | 0.9007 | 0.7543 | 0.7432 | 1.1309 | 1.1110 |
| 5 | 0.8622 | 0.8512 | 0.7113 | 0.7023 | 1.0666 | 1.0504 |
| 6 | 0.8156 | 0.8060 | 0.6728 | 0.6652 | 1.0089 | 0.9953 |
| 7 | 0.7739 | 0.7660 | 0.6381 | 0.6326 | 0.9570 | 0.9468 |

The cutoff at each code, in MHz, at 27 C and 2.5 V at the corner's process. The extraction lowers it by 2.5 to 2.9% at code 0 and by 0.9 to 1.1% at code 7, because the wiring adds a fixed capacitance, which weighs most where the trim units are off. At tt the search now holds code 2 (1.020 MHz) in place of code 3 (0.973 MHz). At slow_cold code 0 gives 0.972 MHz, and the worst mismatch sample 0.962 MHz, which leaves 1.2% to the 0.95 MHz limit at the top of the trim range.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| Q of biquad_1 alone, code 3 | tt | 1.2907 | 1.2860 |
| | slow_cold | 1.2934 | 1.2891 |
| | fast_hot | 1.2890 | 1.2838 |
| input-referred noise at 10 kHz, nV/√Hz | tt | 39.41 | 39.41 |
| | slow_cold | 36.06 | 36.06 |
| | fast_hot | 40.93 | 40.92 |
| worst common-mode loop margin, degrees | tt | 78.7 | 73.6 |
| | slow_cold | 80.3 | 81.3 |
| | fast_hot | 68.3 | 62.8 |
| largest start-up VCE, V | tt | 1.262 | 1.273 |
| | slow_cold | 1.257 | 1.266 |
| | fast_hot | 1.344 | 1.364 |

The start-up figures on the schematic come from the runs that checked the filtered cascode reference, before the layout's resistor changes (see the start-up note). The worst loop is n1 of biquad_1 at code 7 on both.

## Schematic changes for the layout

- `biquad_1.spice` lost its estimated wire loads, because the extraction gives them and an ideal capacitor fails LVS.
- RS of `gm_cell` is two bent halves in series on each side (through `spm` and `snm`), so the pair can be drawn A B B A. Every long resistor of `cmfb_amp` (sense, common-mode load, degeneration, tail and diode resistors) is one PCell with bends. Each leg is set so the kit's model gives the length of the former straight bar, and `l` and `b` in the cell files are the PCell's.
- `cmfb_amp` drives its `vcmfb` port through a 150 Ω rppd bar, which is where `stability` cuts the loop in the flat extraction.

## Problems met

- With C1's C_fix at 20.01 pF, DRC failed TM1.a (minimum TopMetal1 width) at ten places on the dummy ring. The kit's cmim cell centres its via field on the grid, so for some bar lengths its top plate ends 20 nm past the ring's own plate and leaves a notch. The ring plate now runs 50 nm past each end (`TM1_SKIRT` in `layout/parts/cap_array.py`), and `signoff run signoff/biquad_1.toml` passes DRC.
- The first join of the twins failed LVS on n1p and n1n, with ent and vclamp short of gates, because the channel tracks were laid as long as the bottom row before the wider top row was placed, so the drops of gint landed past their ends. The tracks now take the width of the wider row.
- With the twins off, the section bench's operating point fell back to a transient at tt and failed at slow_cold, on the schematic as well. Nodes between two open switches (tp, tn, ub) are held only by leakage. `benches/section.sp` sets `rshunt=1e12`, and dynamic gmin stepping then converges at every corner.

- Long resistors first folded into straight bars in series left 386 joint nets in the extraction, each with coupling capacitors to vcm, vbn, vdd and cm1. The fill-in of the sparse matrix grew from about 4 500 entries to 55 000, one operating point took 15 s, and `response` at -40 C did not finish on half of the mismatch samples. Bent PCells leave only the two joints of each split RS pair, and the operating point takes 1.2 s.
- The first join failed DRC on 19 via stacks from Metal2 to Metal4, whose Metal3 pad was under the minimum area. Each drop now carries a 0.6 × 0.8 µm Metal3 pad.
- The planted fault `re_half_width` first halved the RE bars about their lower edge, which left the heads off their contacts, so LVS failed before any row could. The patch halves each bar about its centre line.
- Closing the gaps of the RS column and the RE stack to 0.4 µm failed DRC on pSD.b and EXTB.b (0.31 µm), because the rppd PCell draws pSD 0.18 µm and EXTBlock 0.2 µm past the body. At 0.3 µm both layers merge and pass, and a gap that clears the rules would take 0.71 µm.
- A CI run on commit ce07b5c failed the faults check, because three fault builds ran side by side and the kit's PCell library deletes its preprocessed module from the shared temporary folder under a fixed name. `layout/biquad_1.py` gives the library a private temporary folder, and eight builds at once passed.
- The first join of the side stacks failed LVS with cm1 shorted to vdd. Each pin's Metal2 run to its lane started at the inner end of the pin box, 2 µm inside the cell, and a gm_twin runs its own Metal2 across that box below the tip of its vcmfb stub. The run now starts at the cell edge, as the bottom row's risers do.
- The same join failed M3.b on every supply pin of the side stacks, whose two cuts each had a Metal3 pad of their own, 0.1 µm apart. One pad now covers both cuts.
