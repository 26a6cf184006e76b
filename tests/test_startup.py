"""Start-up cases and the probed deck"""

import pytest

from mbagmc import benches, spice


def seconds(text):
    return float(text)


def test_startup_covers_codes_ramps_and_orders():
    runs = dict(benches.startup_runs())
    print(f"{len(runs)} start-up runs")
    assert len(runs) == 12
    for code in (0, 7):
        for label, ramp, _ in benches.STARTUP_RAMPS:
            before = runs[f"startup_{code}_{label}_before"]
            after = runs[f"startup_{code}_{label}_after"]
            assert before["code"] == after["code"] == code
            assert seconds(before["tramp"]) == seconds(after["tramp"]) == pytest.approx(ramp)
            # input up before the supply starts, or only once the supply is up
            assert seconds(before["tinput"]) + 1e-6 <= seconds(before["tsupply"])
            assert seconds(after["tinput"]) >= seconds(after["tsupply"]) + ramp


def test_low_input_runs_hold_the_mixer_output_at_zero_well_past_the_ramp():
    runs = dict(benches.startup_low_runs())
    print(f"{len(runs)} low-input start-up runs")
    assert "startup_low" in benches.BENCHES
    assert sorted(runs) == sorted(f"startup_{code}_{label}_low" for code in (0, 7) for label in ("100n", "10u"))
    for name, parameters in runs.items():
        assert parameters["vin"] == 0, name
        up = seconds(parameters["tsupply"]) + seconds(parameters["tramp"])
        assert seconds(parameters["tstop"]) >= up + 30e-6, name
        # the measurement window of the core current closes before the run ends
        assert up < seconds(parameters["tdrop"]) - 10e-6 < seconds(parameters["tdrop"]) <= seconds(parameters["tstop"])


def test_startup_benches_split_the_runs_by_ramp():
    split = [name for label in benches.STARTUP_BENCHES.values() for name, _ in benches.startup_runs(label)]
    print(f"{len(split)} runs over {len(benches.STARTUP_BENCHES)} benches")
    assert sorted(split) == sorted(dict(benches.startup_runs()))
    for bench, label in benches.STARTUP_BENCHES.items():
        assert len(benches.startup_runs(label)) == 4, bench
        assert bench in benches.BENCHES
    assert "startup" in benches.STARTUP_BENCHES


def test_startup_drop_comes_after_settling():
    for name, parameters in benches.startup_runs():
        settled = max(seconds(parameters["tsupply"]) + seconds(parameters["tramp"]),
                      seconds(parameters["tinput"]) + 1e-6)
        assert seconds(parameters["tdrop"]) >= settled + 30e-6, name
        assert seconds(parameters["tstop"]) > seconds(parameters["tdrop"]), name


def test_probes_and_saves_go_in_their_places():
    probes = [("xdut.x1.xq1", "xdut.c1", "xdut.e1"), ("xdut.x1.xq2", "vdd", "0")]
    text = benches.with_probes("tran\n* saved nodes\nrun\n* npn probes\n", probes, ["v(out)"])
    assert "save v(vdd) v(xdut.c1) v(xdut.e1) v(out)\n" in text
    assert "let vce_0 = vecmax(v(xdut.c1)-v(xdut.e1))" in text
    assert "let vce_1 = vecmax(v(vdd)-0)" in text
    assert text.index("save") < text.index("run") < text.index("vce_0")


def test_probes_need_their_placeholders():
    with pytest.raises(spice.SimulationError):
        benches.with_probes("tran\n* npn probes\n", [("a", "1", "0")])
    with pytest.raises(spice.SimulationError):
        benches.with_probes("tran\n* saved nodes\n", [("a", "1", "0")])

