#!/usr/bin/env python3
"""Output offset split by block"""

import argparse
import concurrent.futures
import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "npn13g2",
               "rppd", "rhigh", "rsil", "cap_cmim"}
OUTPUT = re.compile(r"^\s*output_mv\s*=\s*(\S+)", re.M)
# the servo bench prints the differential output in volts as out_0 with the servo off and as
# out_1 with it on
SERVO_OUTPUT = re.compile(r"^\s*out_1\s*=\s*(\S+)", re.M)
BENCHES = {"offset": ("run", OUTPUT, 1.0), "servo_offset": ("servo_offset", SERVO_OUTPUT, 1e3)}
SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)")


class SplitError(RuntimeError):
    pass


def device_model(line):
    """The subcircuit a device line instantiates, or None for other lines."""
    words = line.split(";")[0].split()
    if not words or words[0][0] not in "xX":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[-1].lower() if nodes else None


def only_in(cells, keep):
    """The cells text with the kit's mismatch turned off in every subcircuit but keep."""
    lines = []
    inside = None
    for line in cells.splitlines():
        opened = SUBCKT.match(line)
        if opened:
            inside = opened.group(1).lower()
        elif re.match(r"(?i)^\.ends\b", line):
            inside = None
        if inside != keep and device_model(line) in KIT_DEVICES:
            code, _, comment = line.partition(";")
            line = code.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_output(text, bench):
    """The differential output in mV that a run of the bench printed, or None."""
    _, pattern, scale = BENCHES[bench]
    found = pattern.search(text)
    return float(found.group(1)) * scale if found else None


def run_one(source, folder, cells, bench="offset"):
    name = BENCHES[bench][0]
    folder.mkdir(parents=True, exist_ok=True)

    # Point the deck at the local copy of the cells, since a command bench includes them by absolute path.
    deck = (source / f"{name}.sp").read_text().replace(f'"{source / "cells.spice"}"', "cells.spice")
    (folder / "run.sp").write_text(deck)

    # Carry the sign-off's own .spiceinit, because the kit's resistors and MOS devices are OSDI
    # models that it loads.
    shutil.copy(source.parents[2] / "spice/.spiceinit", folder / ".spiceinit")
    (folder / "cells.spice").write_text(cells)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    value = read_output(done.stdout, bench)
    if done.returncode != 0 or value is None:
        raise SplitError(f"{folder}: ngspice gave no output (exit {done.returncode})")
    return value


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main(arguments):
    parser = argparse.ArgumentParser(description="offset with mismatch on one block at a time")
    parser.add_argument("signoff", type=Path, help="sign-off folder of mbagmc")
    parser.add_argument("out", type=Path, help="folder for the runs and offset_split.csv")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=8, help="ngspice runs side by side, one thread each")
    parser.add_argument("--bench", choices=sorted(BENCHES), default="offset",
                        help="offset (servo off) or servo_offset (servo on)")
    options = parser.parse_args(arguments)
    bench = options.bench
    log = BENCHES[bench][0] + ".log"

    # find the sign-off samples
    samples = sorted((options.signoff / "spec" / bench).glob(f"{options.corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 2:
        raise SplitError(f"no {bench} samples at {options.corner} under {options.signoff}")
    cells = (samples[0] / "cells.spice").read_text()
    groups = [name.lower() for name in SUBCKT.findall(cells)]
    print(f"{len(samples)} samples at {options.corner}, blocks {', '.join(groups)}", flush=True)

    # check the switch against one sample as signed off
    reference = read_output((samples[0] / log).read_text(), bench)
    if reference is None:
        raise SplitError(f"{samples[0]}: no output in {log}")
    again = run_one(samples[0], options.out / "all" / samples[0].name, cells, bench)
    if abs(again - reference) > 1e-3 * max(1.0, abs(again)):
        raise SplitError(f"rerun of {samples[0].name} gives {again} mV against {reference} mV")
    nominal = run_one(samples[0], options.out / "none", only_in(cells, None), bench)
    print(f"rerun {again:.4f} mV as signed off, {nominal:.4f} mV with no mismatch", flush=True)

    # run each block alone
    def one(group, sample):
        text = (sample / "cells.spice").read_text()
        return run_one(sample, options.out / group / sample.name, only_in(text, group), bench)

    rows = []
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        for group in groups:
            values = list(pool.map(lambda sample: one(group, sample), samples))
            rows.append((group, sigma(values), len(values)))
            print(f"{group}: sigma {rows[-1][1]:.3f} mV over {len(values)} samples", flush=True)

    # write the table
    signed = []
    for sample in samples:
        found = read_output((sample / log).read_text(), bench)
        if found is None:
            raise SplitError(f"{sample}: no output in {log}")
        signed.append(found)
    with open(options.out / "offset_split.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "sigma_mv", "samples", "corner"])
        for group, value, count in rows:
            writer.writerow([group, f"{value:.5g}", count, options.corner])
        writer.writerow(["every block", f"{sigma(signed):.5g}", len(signed), options.corner])
        writer.writerow(["no mismatch", f"{nominal:.5g}", 1, options.corner])
    total = math.sqrt(sum(value ** 2 for _, value, _ in rows))
    print(f"root sum of squares {total:.3f} mV against {sigma(signed):.3f} mV with every block", flush=True)
    print(f"wrote {options.out / 'offset_split.csv'}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SplitError, OSError, subprocess.SubprocessError) as error:
        print(f"offset_split: {error}", file=sys.stderr)
        sys.exit(1)
