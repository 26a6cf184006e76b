"""Run logs that pass and fail"""

from mbagmc import spice


def test_recovered_singular_matrix_passes():
    log = "Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 173\n"
    assert spice.failure(log, 0) is None


def test_aborted_or_broken_runs_fail():
    assert spice.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-6\ntran simulation(s) aborted\n", 0)
    assert spice.failure("Error: no such vector out\n", 0)
    assert spice.failure("No. of Data Rows : 10\n", 1) == "exit 1"
