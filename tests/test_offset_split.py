"""Output readings of the offset split"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("offset_split", ROOT / "doc/offset_split.py")
offset_split = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset_split)


def test_each_bench_reads_its_own_line_in_mv():
    log = "Doing analysis\nout_0 = 4.5e-03\nout_1 = -1.25e-03\nn1_1 = 1.51\noutput_mv = 7.5\n"
    assert offset_split.read_output(log, "servo_offset") == -1.25
    assert offset_split.read_output(log, "offset") == 7.5


def test_a_missing_or_garbled_line_reads_none():
    assert offset_split.read_output("out_0 = 4.5e-03\nn1_1 = 1.51\n", "servo_offset") is None
    assert offset_split.read_output("output_mv =\n", "offset") is None
