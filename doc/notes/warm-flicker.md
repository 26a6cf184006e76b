# Flicker at the slow process when warm

The base current of an npn13G2 carries 1/f noise, and an emitter-degenerated pair carries it to its input multiplied by R_E and by the impedance at its bases. The kit gives each emitter a flicker coefficient that falls as 1/Nx for the same base current, and at the HBT's wcs corner the base current rises steeply with temperature. Every transconductor pair (gm_cell and gm_twin) therefore uses npn13G2 with four emitters, drawn with the kit's npn13G2 PCell at Nx = 4, because `sg13g2_pr.gds` holds only the single-emitter cell. The output followers also have four emitters, and the output tails are drawn at twice the unit's W and L for four times its gate area.

The configuration `signoff/warm_noise.toml` runs the `noise` bench at ss/wcs at 85 C and 2.375 V (slow_hot), at ss/wcs at 27 C and 2.5 V (slow_warm), and at tt at 85 C (typical_hot), with the row `warm_flicker_ratio` at 1.5.

| Corner | 1 kHz over 100 kHz | 10 kHz, nV/√Hz |
|---|---|---|
| slow_hot | 1.3406 | 45.12 |
| slow_warm | 1.2330 | 40.37 |
| typical_hot | 1.2361 | 42.21 |

These figures come from `signoff run signoff/warm_noise.toml` on the tree of this change, with biquad_1 extracted. `signoff sim` of single benches on the same tree gave, with biquad_1 extracted: flicker ratio 1.1457 at slow_cold and 1.1983 at fast_hot, HD3 -55.51 dBc at slow_cold, power 1.802 mW at tt, the worst loop margin 56.14° at fast_hot, startup_fast VCE 1.4899 V at fast_hot, cutoff after trim 1.0145 MHz at slow_cold (code 0) and 0.9889 MHz at fast_hot (code 7), and `biquad_1.toml` passed DRC, LVS and section_q (1.286 to 1.291). The whole of CI was not run on it.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| flicker ratio 1.7936 at ss/wcs, 85 C, code 0 | base-current 1/f of the single-emitter pairs, largest in biquad_2's gin, whose bases sit on biquad_1's output node | four emitters in every pair (1.4158), then four-emitter followers and larger output tails (1.3406) |
| `power` found no operating point at tt with the four-emitter pairs, at 0 V of supply, in the bias core's npn13G2 | gmin and source stepping failed at zero current | the bench starts with uic from every node at 0 V, which is the state at 0 V of supply, and gives 1.802 mW |
