# Drawn section (biquad_1)

## Design

biquad_1 is drawn whole by `layout/biquad_1.py`, which `make layout` runs with the KLayout Python module to write `build/layout/biquad_1.gds`. The script draws one cell of each kind and places them by hand on two rows that face one routing channel:

- The top row holds the C1 array, the n1 common-mode amplifier (turned by 180°) and the C2 array, each with its pins on its lower edge.
- The bottom row holds the n2 common-mode amplifier and the four transconductors gin, gfb, gq and gfw, each with its pins on its upper edge.
- The channel between them carries one horizontal Metal3 track for each of the 16 nets of the section. Every pin of the bottom row rises to its track in Metal2, and every pin of the top row drops to its track in Metal4, so a rise and a drop never meet.

The sub-cells are drawn by one function each under `layout/parts/`: `draw_cap_array`, `draw_gm_cell` (once at 8 and once at 5 tail units) and `draw_cmfb_amp`. Every device is a kit PCell, and the npn13G2 is the kit's own cell from `sg13g2_pr.gds`. Ports are labelled on their Metal3 tracks in the top cell.

![biquad_1](../biquad_1_layout.png)

The picture is written by `make picture` (`layout/picture.py`) from the GDS.

| Cell | Width × height (µm) |
|---|---|
| C1 array (cfix 20.97 pF) | 314.7 × 256.6 |
| C2 array (cfix 12.26 pF) | 252.5 × 204.3 |
| gm_cell, 8 units | 154.0 × 169.6 |
| gm_cell, 5 units | 122.4 × 164.7 |
| cmfb_amp | 96.4 × 124.7 |
| biquad_1 | 673.6 × 469.4 (316 234 µm²) |

The section is 5% over the plan's ceiling of 300 000 µm² and 32% over its budget of 240 000 µm². The two rows are filled to within 1% of each other, so the excess is the channel (about 40 µm high) and the free space beside the lower cells of each row. By the cell sizes, one strip under both arrays side by side would be about 14% larger.

### Matching

| Devices | As drawn |
|---|---|
| C1, C2 | base and trim units in two groups, each trim bit's p and n units with their centroid at the array centre, grounded units common centroid, floating halves alternating by row, a ring of 2 µm dummy bars tied to vss, the right half the mirror of the left with p and n swapped |
| npn pair | side by side in one orientation, a substrate tie between them |
| RE pair | stacked dummy, REN, REP, dummy |
| load pmos pair | two-finger devices alternating A and B |
| RS pair | one bent rppd each, RSN drawn as the mirror of RSP below it |
| cmfb_amp nmos pair, pmos diodes | A B B A |
| cmfb_amp sense pair | one bent rhigh each, side by side and mirrored |

Note that the RS pair is no longer interdigitated. Bent devices of one topology must serve both cell sizes, and two bent bars can only be interleaved leg by leg with a single bend, which needs 168 µm legs at 5 units. The RS pair sets the load current of each side and so adds to the output offset, which is reported and not bound.

The integrating nodes see nearly equal wiring. In the extraction of commit 12e7229, n1p and n1n carry 372 and 380 fF to vss (2%), and outp and outn 257 and 263 fF (2%).

## Schematic changes for the layout

- `biquad_1.spice` lost its estimated wire loads, because the extraction gives them and an ideal capacitor fails LVS.
- Every long resistor of `gm_cell` (RS) and `cmfb_amp` (sense, common-mode load, degeneration, tail and diode resistors) is one PCell with bends. Each leg is set so the kit's model gives the length of the former straight bar, and `l` and `b` in the cell files are the PCell's.
- `cmfb_amp` drives its `vcmfb` port through a 150 Ω rppd bar, which is where `stability` cuts the loop in the flat extraction.

## Problems met

The first drawing folded every long resistor into straight bars in series, joined in Metal1. LVS merged the bars, but each joint stayed a net of its own in the extraction, 386 of them in the section. Magic gave each joint a coupling capacitor to the global nets beside it (vcm, vbn, vdd, cm1), and the fill-in of the channel's sparse matrix grew from about 4 500 entries (with those capacitors taken to ground in a test copy) to 55 000. One operating point took 15 s against 0.43 s on the schematic, and the held-code grid of `response` at -40 C did not finish in 20 minutes on half of the mismatch samples. With the resistors bent, the section has no joint nets, and the operating point takes 1.2 s.

The first join failed DRC on 19 via stacks from Metal2 to Metal4, whose Metal3 pad of 0.14 µm² is under the 0.144 µm² minimum area. Each drop now carries a 0.6 × 0.8 µm Metal3 pad.

The planted fault `re_half_width` first halved the RE bars about their lower edge, which left the heads of the narrow bars off their contacts, so LVS failed before any row could. The patch now halves each bar about its centre line.
