# Running the channel benches

## Design

The channel benches that need the trim search are Python commands in `mbagmc/benches.py`, and the model bench is `mbagmc/model.py`. Each writes its decks into the run folder that signoff gives it, runs ngspice once per deck, and exits non-zero when a run fails. A run fails when ngspice exits non-zero, or when its log holds an error line, an aborted analysis, a time step that became too small, a missing vector or a file that could not be opened. Block testbenches and their configurations live under `benches/blocks/`, so that `make signoff` runs only the configurations under `signoff/`.

## Problems met

The first run-log check also failed any log that contained "singular matrix". The held-code grid of `response` at 85 C printed that warning while gmin stepping recovered the operating point, and all four of its AC sweeps were written and correct (0.962 MHz cutoff, -0.12 dB at 100 kHz). The warning no longer fails a run. A singular matrix that stops an analysis still prints an abort or an error line, which fails it. `tests/test_spice.py` holds both cases.

The block configurations first lived under `signoff/`, where `make signoff` would have run them whole against the channel's locked rows, none of whose benches they hold. They moved to `benches/blocks/` (`bias.toml`, `cap.toml`, `gm.toml`).
