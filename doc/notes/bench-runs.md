# Running the channel benches

## Design

The channel benches that need the trim search are Python commands in `mbagmc/benches.py`, and the model bench is `mbagmc/model.py`. Each writes its decks into the run folder that signoff gives it, runs ngspice once per deck, and exits non-zero when a run fails. A run fails when ngspice exits non-zero, or when its log holds an error line, an aborted analysis, a time step that became too small, a missing vector or a file that could not be opened. Block testbenches and their configurations live under `benches/blocks/`, so that `make signoff` runs only the configurations under `signoff/`.

## Problems met

The first run-log check also failed any log that contained "singular matrix". The held-code grid of `response` at 85 C printed that warning while gmin stepping recovered the operating point, and all four of its AC sweeps were written and correct (0.962 MHz cutoff, -0.12 dB at 100 kHz). The warning no longer fails a run. A singular matrix that stops an analysis still prints an abort or an error line, which fails it. `tests/test_spice.py` holds both cases.

The block configurations first lived under `signoff/`, where `make signoff` would have run them whole against the channel's locked rows, none of whose benches they hold. They moved to `benches/blocks/` (`bias.toml`, `cap.toml`, `gm.toml`).

## Sign-off time

signoff starts the benches of a configuration in the order of its rows, the locked rows first, and keeps eight running. The run is therefore bounded by its CPU time over eight cores and by the last long bench to start. Before the servo, `.ci/run` took 25.3 minutes in a fresh clone of cb6db01 (154 CPU minutes), with `startup` the longest path at 420 to 530 s a corner and the faults check rerunning all of it for `clamp_from_supply`.

Three changes shortened it, with no row, corner, condition or sample dropped:

| Change | Effect |
|---|---|
| `startup` split by ramp into `startup` (1 ms), `startup_medium` (10 µs) and `startup_fast` (100 ns), each running its four runs side by side | the 1 ms runs, about 4 minutes each, no longer queue behind the others |
| `clamp_from_supply` judged on `startup_fast_vce` | the fault reruns four 100 ns runs a corner instead of twelve (it reads 1.918 V at slow_cold) |
| the held grid of `response` sets code and supply in one step and takes 27 C and 2.5 V from the search | eight AC runs a sample in place of twelve, with the same figures to five digits |

`bash .ci/run` in a fresh clone of 3d0c2c8, which has all three changes, gave SIGNOFF PASS on both configurations in 19 minutes 35 s, 113.6 CPU minutes (user plus system), with the spec check at 846 s and the faults at 309 s. Two simulations of other work ran beside it. In that run the 1 ms ramps still started last, at 422 to 454 s, and ended at 843 s. The 1 ms ramps now belong to the bench of the locked row `startup`, so they start among the first.

With the servo in, the runs grew again. The table gives the summed run time of each bench, from the time stamps of its run folders (the spans of the runs, not CPU time, so a bench that runs its own decks side by side counts once), for the CI runs on 8ca049a and on 6532583.

| Bench | 8ca049a, min | 6532583, min |
|---|---|---|
| `response` (33 runs) | 25.1 | 30.1 |
| `servo_offset` (90 runs) | 6.5 | 25.3 |
| `channel` | 18.6 | 23.3 |
| `startup` (1 ms ramps) | 20.0 | 14.1 |
| `distortion` | 7.7 | 10.5 |
| `offset` (90 runs) | 9.1 | 10.2 |
| `model` | 14.4 | 5.2 |
| `model_tanh_over_vt` fault, its three runs | 10.6 | 3.0 |

Two changes shortened their benches. The 1 ms start-up ramps run with a step of 1/10000 of the run in place of 1/20000, with the same figures (see "Start-up and the npn13G2 VCE limit"). The model's channel HD3 is compared inside the `distortion` bench on its own transistor run, so the `model` bench and the fault aimed at `model_cutoff` no longer run the 3.5-minute transistor tone. Against that, each servo-on operating point of `servo_offset` and `servo_dc` is now reached by a DC sweep of the pin from the servo-off point (see "DC-offset servo"), which took a run of that bench from 4.3 s to 16.9 s on average. The benches that did not change ran about 20% longer in the later run, which was not explained. No other work ran beside it.

`bash .ci/run` in a fresh clone of 6532583 ended SIGNOFF PASS on both configurations in 23 min 15 s and 176.1 CPU minutes (user plus system), with the spec check at 1184 s and the faults at 188 s. That is over the target of 150 CPU minutes. Shorter sweeps do not help: on the slow_cold sample that needed it, a sweep in 4 or 8 steps took as long as one in 20, because the first points of every sweep fall back to gmin stepping. Starting the sweep at 0.4 vdd, below the pin's threshold, took 25.3 s against 32.5 s on slow_cold sample 1, with the same output to the last printed digit, which was not enough to try in CI. The next step is to find why the first points fall back to gmin stepping, or to start the servo-on point from the servo-off solution in another way.

A second run in a fresh clone of 19b96c1, with the same benches, ended SIGNOFF PASS in 30 min 30 s and 231.8 CPU minutes, with the spec check at 1548 s and the faults at 254 s. That is over the 30-minute target as well. Only light editing ran beside it.

### Operating points without the plain Newton attempt

Timed by hand on slow_cold sample 3 of `servo_offset` (extracted biquad_1, one ngspice run at a time): loading the channel takes about 1.5 s, and one operating point about 5.2 s, in 539 Newton iterations. The first 100 are ngspice's plain attempt, which failed in every run looked at, with 400 plain iterations as well, before dynamic gmin stepping found the point in 439. An AC sweep of 175 points adds well under a second, so the trim search and the held grid cost their operating points. With `noopiter` in the channel's `[spice]` options, gmin stepping starts at once: one operating point takes about 2.9 s, an AC run of the search deck 4.4 s against 7.2 s, and the output agrees to seven digits (0.320753 mV servo off in both). Larger or smaller gmin factors (100, 3) and source stepping alone were slower, and the last did not converge.

The nodes that stop the plain attempt are spread over biquad_1 and the output followers: a `.nodeset` of every node of the solution converged in 14 iterations, one of only the thermal nodes, or of any one block's nodes, did not help. A nodeset of the whole channel would be a stored solution, so it was not used.

With `noopiter`, the plain servo-on operating point of slow_cold sample 3 converges as well, at the same 0.057 mV as the sweep. `servo_offset` and `servo_dc` therefore solve each servo-on point as a plain op and repeat a run with the pin sweep only where it falls back to a transient one. `signoff sim signoff/mbagmc.toml servo_offset --corner slow_cold` (30 samples) took 58 s in place of 217 s, with no sweep run and every sample within 3e-11 V of the sweep's output, and `servo_dc`, `servo_response`, `servo_settling` and `stability` at slow_cold gave the figures of the CI run on 6532583.

### Transients from zero and the off twins' nodes

`noopiter` also reaches the first time point of a transient started with `uic`. With it, every run of `startup_fast` and `startup_wide` at fast_hot stopped there ("Timestep too small; initial timepoint" in the bias core), while the same deck without it ran through. The decks that start from zero (`benches/startup.sp`, `benches/channel.sp`, `benches/distortion.sp`) set `noopiter=0` after the channel's options. `signoff sim signoff/mbagmc.toml startup_fast --corner fast_hot` then gave 1.368 V of largest VCE, and `startup_wide` 1.435 V.

An off twin leaves its load sources (between the load switch and R_S) and its tail legs on open switches, held only by leakage. With `rshunt=1e12` on every node, the held grid of `response` at fast_hot (code 7, 2.375 V) and the 2 MHz search of `response_wide` at tt still failed: the plain attempt, dynamic and true gmin stepping and source stepping all failed, and the transient fall-back stopped. The same held-grid deck without `noopiter` failed too, and so did one without `rshunt`. With `rshunt=1e10` both of its operating points converged, with or without `noopiter`, in 12.7 s for two AC runs, but the 2 MHz held grid of `response_wide` at tt then failed at 2.625 V, with or without `noopiter` and with `gmin=1e-13`. With `rshunt=1e9` (the channel's option now) both decks converged at every point without a gmin-stepping failure. 1 GΩ draws at most 2.6 nA from any node, and the same on both sides of every differential pair, but the shunts of one net add up where the net has many instances: the kit's MOS models have an internal gate node, and the drawn section has one instance per finger. biquad_1's n1 load-gate line carries 168 of them, whose 0.24 µA holds the drawn n1 105 mV above vcm at fast_hot and 196 mV above it at slow_cold in every bench that solves an operating point, against 2.4 mV and 13 mV with 1 TΩ (operating points at codes 3 and 0, run by hand from the decks of `signoff sim`). The start-up deck starts from `uic`, needs no shunt and sets `rshunt=1e12` (see the note "Start-up and the npn13G2 VCE limit"). The other benches keep 1 GΩ, with that offset on the drawn section's n1, until the off twins' nodes have a path of their own.

In `bash .ci/run` on 9a3be00 the 1 ms start-up at slow_cold with the input rising after the supply (`startup_0_1m_after`, `startup_7_1m_after`) stopped with "Timestep too small" in the output buffer's xqn about 0.9 µs into the input's rise, after a NaN in its self-heating. Run by hand from the CI's deck, it stopped at the same point with `rshunt=1e12` and with no `rshunt`. In `bash .ci/run` on f2cc234, with four-emitter followers, `startup_0_1m_after` still stopped there. With `rshunt=1e12` in the start-up deck, `signoff sim signoff/mbagmc.toml startup --corner slow_cold` runs all four 1 ms cases through at the first attempt, largest VCE 1.290 V. Why the runs with 1 GΩ stop is not found.
