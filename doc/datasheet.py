#!/usr/bin/env python3
"""mbagmc datasheet"""

import argparse
import ast
import csv
import json
import math
import operator
import os
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "doc/datasheet.py"
TARGET_MHZ = 1.0
PNG_LIMIT = 100_000

# Files that make long leaves for each corner, with the columns each must have
LONG_RECORDS = {
    "hd3": ("hd3.txt", ("output_mvpp", "hd3_dbc")),
    "spectrum": ("spectrum_power.txt", ("frequency_hz", "power_v2_per_bin")),
}
# A record of 2^16 points gives 2^15 + 1 bins
SPECTRUM_BINS = 2 ** 15 + 1

UNITS = {"nV/rtHz": "nV/√Hz", "uVrms": "µVrms", "uV": "µV", "deg": "°", "um2": "µm²"}
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "npn13g2",
               "rppd", "rhigh", "rsil", "cap_cmim")


class DatasheetError(RuntimeError):
    pass


def need(condition, message):
    if not condition:
        raise DatasheetError(message)


def step(message):
    print(f"datasheet: {message}", flush=True)


# configuration

def load_config(path):
    """A sign-off configuration with its included limits merged in, limits first."""
    need(path.is_file(), f"{path} is missing")
    with open(path, "rb") as handle:
        own = tomllib.load(handle)
    merged = {"corner": [], "spec": [], "bench": own.get("bench", [])}
    if "include" in own:
        with open(ROOT / own["include"], "rb") as handle:
            limits = tomllib.load(handle)
        merged["corner"] += limits.get("corner", [])
        merged["spec"] += limits.get("spec", [])
    merged["corner"] += own.get("corner", [])
    merged["spec"] += own.get("spec", [])
    return merged


def read_values(path):
    """spec/values.csv as {row: [(where, value, unit, netlist)]}."""
    need(path.is_file(), f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        need(reader.fieldnames == ["row", "where", "value", "unit", "netlist"],
             f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: row {line['row']} at {line['where']} is not a number") from None
            need(math.isfinite(value), f"{path}: row {line['row']} at {line['where']} is not finite")
            found.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    return found


# reduction over corners and samples

def corner_of(where):
    return where.split(",")[0].split(" sample ")[0].strip()


def reduce_row(entries, typical="tt"):
    """Least, typical and greatest of one row's (where, value) pairs.

    The typical figure is a (low, high) pair, equal when the typical corner has one value.
    """
    need(entries, "a row has no values")
    least = min(entries, key=lambda entry: entry[1])
    greatest = max(entries, key=lambda entry: entry[1])
    at_typical = [value for where, value in entries if corner_of(where) == typical]
    span = (min(at_typical), max(at_typical)) if at_typical else None
    return {"least": least, "typical": span, "greatest": greatest}


def half_step(cutoffs, code):
    """Half the larger step from the held code to a neighbouring code, as a share of the target."""
    need(code in cutoffs, f"held code {code} has no cutoff")
    steps = [abs(cutoffs[code] - cutoffs[other]) for other in (code - 1, code + 1) if other in cutoffs]
    need(steps, "the trim has a single code")
    return max(steps) / 2 / TARGET_MHZ


def share(value, reference):
    return (value - reference) / reference


# formatting

def number(value, digits=4):
    return f"{value:.{digits}g}"


def unit_text(unit):
    return UNITS.get(unit, unit)


def limit_text(row):
    unit = unit_text(row.get("unit", ""))
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"±{high:g}" if low == -high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        return "none (reported)"
    spacer = "" if unit in ("°", "%") else " "
    text += f"{spacer}{unit}" if unit else ""
    return text + (" (stretch)" if row.get("stretch") else "")


def percent(value):
    return f"{value * 100:+.2f}%"


# run folders

def bench_runs(signoff, bench):
    folder = signoff / "spec" / bench
    need(folder.is_dir(), f"{folder} is missing")
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    need(runs, f"{folder} holds no run")
    return runs


def row_source(signoff, row, netlist):
    """Which netlist a row was simulated on: model, extracted section or schematic."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    runs = bench_runs(signoff, bench)
    extracted = [(run / "cells.spice").is_file() and "extracted by Magic" in (run / "cells.spice").read_text()
                 for run in runs]
    if netlist == "layout" and all(extracted):
        return "extracted section alone"
    if all(extracted):
        return "extracted"
    need(not any(extracted), f"bench {bench} ran on the extraction at some corners only")
    return "schematic"


def search_log(run):
    """The cutoff at each code and the held code from one response run."""
    path = run / "command.log"
    need(path.is_file(), f"{path} is missing")
    text = path.read_text()
    cutoffs = {int(code): float(value) for code, value in re.findall(r"(?m)^code (\d+): cutoff (\S+) MHz", text)}
    held = re.findall(r"(?m)^trim_code = (\d+)", text)
    need(cutoffs and len(held) == 1, f"{path}: no search result or no single trim_code")
    need(sorted(cutoffs) == list(range(len(cutoffs))), f"{path}: codes missing from the search")
    return cutoffs, int(held[0])


def read_table(path):
    """Columns of a wrdata table with its vector names on the first line."""
    need(path.is_file(), f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    need(len(lines) > 2, f"{path}: no table")
    names = [name for name in lines[0] if name != "#"]
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError:
        raise DatasheetError(f"{path}: a value is not a number") from None
    need(all(len(row) == len(names) for row in rows), f"{path}: ragged table")
    need(all(math.isfinite(value) for row in rows for value in row), f"{path}: a value is not finite")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def held_tables(run):
    """Map (temp, vdd, code) to each AC table that the search and held-code decks wrote.

    The held grid takes 27 C and 2.5 V from the search, so that point's table is a search table.
    """
    tables = {}
    for deck in sorted(run.glob("search.sp")) + sorted(run.glob("held_*.sp")):
        temp = vdd = code = None
        for line in deck.read_text().splitlines():
            if match := re.match(r"^\.temp\s+(\S+)", line):
                temp = float(match.group(1))
            elif match := re.match(r"^\.param vdd=(\S+)", line):
                vdd = float(match.group(1))
            elif match := re.match(r"^alterparam (\w+)=(\S+)", line):
                if match.group(1) == "vdd":
                    vdd = float(match.group(2))
                elif match.group(1) == "code":
                    code = int(float(match.group(2)))
            elif match := re.match(r"^wrdata (\S+)", line):
                tables[(temp, vdd, code)] = run / match.group(1)
    need(tables, f"{run}: no held-code deck")
    return tables


# layout note

def layout_note(path, corners):
    """The schematic and extracted cutoff at each code and corner from the layout note."""
    need(path.is_file(), f"{path} is missing")
    text = path.read_text()
    title = re.search(r"(?m)^# (.+)$", text)
    section = re.search(r"(?ms)^## (Schematic against extraction)\s*$(.*?)(?=^## |\Z)", text)
    need(title and section, f"{path}: no title or no section 'Schematic against extraction'")
    commit = re.search(r"commit ([0-9a-f]{7,40})", section.group(2))
    need(commit, f"{path}: the section names no commit")
    header = None
    shifts = {}
    for line in section.group(2).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells and cells[0] == "Code":
            header = cells
            continue
        if header and cells[0].isdigit() and len(cells) == len(header):
            code = int(cells[0])
            for corner in corners:
                try:
                    schematic = float(cells[header.index(f"{corner} schematic")])
                    extracted = float(cells[header.index(f"{corner} extracted")])
                except ValueError:
                    raise DatasheetError(f"{path}: no {corner} column or a cell is not a number") from None
                shifts[(corner, code)] = share(extracted, schematic)
        elif header and not cells[0]:
            break
    need(shifts, f"{path}: no cutoff table under 'Schematic against extraction'")
    return {"title": title.group(1), "section": section.group(1), "commit": commit.group(1), "shifts": shifts}


# README pins

def pin_table(path):
    text = path.read_text()
    section = re.search(r"(?ms)^## Pins\s*$(.*?)(?=^## |\Z)", text)
    need(section, f"{path}: no Pins section")
    rows = [line for line in section.group(1).splitlines() if line.startswith("|")]
    need(len(rows) > 2, f"{path}: no pin table")
    return rows


# device areas

SUFFIX = {"t": "e12", "g": "e9", "meg": "e6", "k": "e3", "m": "e-3", "u": "e-6", "n": "e-9", "p": "e-12", "f": "e-15"}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?(?![\w(])", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "floor": math.floor, "ceil": math.ceil, "abs": abs, "min": min, "max": max}


def spice_value(text, names):
    """A SPICE number or {expression} evaluated against names."""
    text = text.strip().strip("{}'")

    def scaled(match):
        return match.group(1) + (match.group(2) or "") + ("" if not match.group(3) else SUFFIX[match.group(3).lower()])

    expression = NUMBER.sub(scaled, text)
    if re.fullmatch(r"[\d.]+(e[-+]?\d+)?", expression, re.I):
        return float(expression)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            need(node.id.lower() in names, f"unknown parameter {node.id} in {text!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return float(FUNCTIONS[node.func.id](*[walk(argument) for argument in node.args]))
        raise DatasheetError(f"cannot evaluate {text!r}")

    try:
        return walk(ast.parse(expression.replace("^", "**"), mode="eval"))
    except SyntaxError:
        raise DatasheetError(f"cannot parse {text!r}") from None


def parse_cells(folder):
    """Every .subckt under folder as {name: (defaults, body lines)}."""
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        joined = re.sub(r"\n\+", " ", path.read_text())
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)(.*?)$(.*?)^\.ends\b", joined):
            words = match.group(2).split()
            defaults = dict(word.split("=", 1) for word in words if "=" in word)
            lines = [line.split(";")[0].strip() for line in match.group(3).splitlines()]
            cells[match.group(1).lower()] = (defaults, [line for line in lines if line and not line.startswith("*")])
    need(cells, f"{folder}: no subcircuit")
    return cells


def device_footprint(model, values, npn_um2):
    """Estimated footprint of one kit device in µm², before the overhead factor."""
    micron = 1e6
    if model.startswith("sg13_"):
        fingers = values.get("ng", 1.0)
        width, length = values["w"] * micron, values["l"] * micron
        return (width / fingers + 1.0) * (fingers * (length + 1.0) + 1.0)
    if model == "npn13g2":
        return npn_um2 * values.get("nx", 1.0)
    if model in ("rppd", "rhigh", "rsil"):
        legs = values.get("b", 0.0) + 1.0
        return legs * (values["w"] * micron + 0.5) * (values["l"] * micron + 2.0)
    if model == "cap_cmim":
        return (values["w"] * micron + 1.2) * (values["l"] * micron + 1.2)
    raise DatasheetError(f"no footprint for {model}")


def device_area(cells, name, parameters, npn_um2):
    """Count and estimated footprint of the kit devices under one subcircuit."""
    need(name in cells, f"no subcircuit {name} under cells/")
    defaults, lines = cells[name]
    names = {}
    for key, value in defaults.items():
        names[key.lower()] = spice_value(value, names)
    names.update(parameters)
    count, area = 0, 0.0
    for line in lines:
        words = line.split()
        if words[0].lower() == ".param":
            for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                names[key.lower()] = spice_value(value, names)
            continue
        if words[0][0] not in "xX":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1].lower()
        values = {key.lower(): spice_value(value, names)
                  for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line)}
        if model in KIT_DEVICES:
            count += 1
            area += device_footprint(model, values, npn_um2)
        else:
            inner_count, inner_area = device_area(cells, model, values, npn_um2)
            count += inner_count
            area += inner_area
    return count, area


def measure_layout(gds):
    """Top cell name, its bounding box in µm and the npn13G2 cell's footprint in µm²."""
    need(gds.is_file(), f"{gds} is missing (make layout)")
    code = ("import sys, klayout.db as db\n"
            "layout = db.Layout(); layout.read(sys.argv[1])\n"
            "tops = layout.top_cells()\n"
            "assert len(tops) == 1, 'not one top cell'\n"
            "box = tops[0].bbox()\n"
            "npn = [c.bbox() for c in layout.each_cell() if c.name.lower().startswith('npn13g2')]\n"
            "print(tops[0].name, box.width() * layout.dbu, box.height() * layout.dbu,"
            " max((b.width() * b.height() for b in npn), default=0) * layout.dbu ** 2)\n")
    python = sys.executable
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        python = os.environ.get("PYTHON_EXE", "")
        need(python, "the klayout module is not installed under this python and PYTHON_EXE is not set")
    done = subprocess.run([python, "-c", code, str(gds)], capture_output=True, text=True)
    need(done.returncode == 0, f"measuring {gds} failed: {done.stderr.strip()}")
    name, width, height, npn = done.stdout.split()
    need(float(width) > 0 and float(height) > 0 and float(npn) > 0, f"{gds}: empty top cell or no npn13G2 cell")
    return name, float(width), float(height), float(npn)


# long records

def long_records(folder, corners):
    """Each corner's long-record tables and commit, failing when any is missing or short."""
    need(folder.is_dir(), f"long-records folder {folder} is missing")
    found = {}
    for corner in corners:
        tables = {}
        for key, (name, columns) in LONG_RECORDS.items():
            table = read_table(folder / corner / name)
            need(all(column in table for column in columns), f"{folder / corner / name}: needs {', '.join(columns)}")
            tables[key] = table
        bins = len(tables["spectrum"]["frequency_hz"])
        need(bins >= SPECTRUM_BINS, f"{folder / corner}: {bins} spectrum bins, fewer than {SPECTRUM_BINS}")
        need(min(tables["spectrum"]["power_v2_per_bin"][1:]) > 0, f"{folder / corner}: a spectrum bin is not positive")
        records = folder / corner / "records.json"
        need(records.is_file(), f"{records} is missing")
        tables["commit"] = json.loads(records.read_text()).get("commit") or "unknown"
        found[corner] = tables
    return found


# plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed under python3, so no plot can be drawn") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, path, stamp):
    figure.text(0.995, 0.005, stamp, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(path, dpi=90, metadata={"Description": stamp, "Software": SCRIPT})
    plt.close(figure)
    size = path.stat().st_size
    need(size < PNG_LIMIT, f"{path} is {size} bytes, over {PNG_LIMIT}")
    step(f"wrote {path.name} ({size // 1024} kB)")


def plot_response(plt, curves, path, stamp):
    figure, (whole, near) = plt.subplots(1, 2, figsize=(7.2, 3.4), gridspec_kw={"width_ratios": (3, 2)})
    for label, (frequency, magnitude) in curves.items():
        megahertz = [f / 1e6 for f in frequency]
        gain = [20 * math.log10(m) for m in magnitude]
        whole.semilogx(megahertz, gain, label=label, lw=1)
        near.semilogx(megahertz, gain, lw=1)
    whole.set_xlim(0.01, 20)
    whole.set_ylim(-90, 5)
    whole.set_ylabel("differential gain (dB)")
    whole.legend(fontsize=7, loc="lower left")
    near.set_xlim(0.3, 2)
    near.set_xticks([0.3, 0.5, 1, 2], labels=["0.3", "0.5", "1", "2"])
    near.set_xticks([], minor=True)
    near.set_ylim(-12, 1)
    near.axhline(-3.0103, color="0.5", lw=0.8, ls="--")
    for axes in (whole, near):
        axes.set_xlabel("frequency (MHz)")
        axes.grid(True, which="both", lw=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, stamp)


def plot_noise(plt, curves, limit, path, stamp):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for label, (frequency, density) in curves.items():
        axes.loglog(frequency, [value * 1e9 for value in density], label=label)
    if limit is not None:
        axes.plot([1e4], [limit], "kv", label=f"limit at 10 kHz ({number(limit, 3)} nV/√Hz)")
    axes.set_xlim(100, 2e6)
    axes.set_ylim(20, 300)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/√Hz)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, stamp)


def plot_hd3(plt, records, limit, path, stamp):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, tables in records.items():
        axes.plot(tables["hd3"]["output_mvpp"], tables["hd3"]["hd3_dbc"], "o-", ms=3, label=corner)
    if limit is not None:
        axes.axhline(limit, color="0.5", ls="--", lw=0.8, label=f"limit at 200 mVpp ({number(limit, 3)} dBc)")
    axes.set_xlabel("differential output amplitude (mVpp)")
    axes.set_ylabel("HD3 (dBc)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, stamp)


def plot_spectrum(plt, tables, corner, path, stamp):
    frequency = tables["spectrum"]["frequency_hz"][1:]
    power = [10 * math.log10(value) for value in tables["spectrum"]["power_v2_per_bin"][1:]]
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(frequency, power, lw=0.4, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output power per bin (dBV²)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, stamp)


# document

def sigma_text(value):
    return number(value, 3) if value >= 0.01 else "below 0.01"


def block_name(block):
    if block in ("gm_cell", "cmfb_amp", "cap_array"):
        return f"{block} (every one in biquad_2)"
    if block == "biquad_1":
        return "biquad_1 (extracted, every device)"
    return block


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def spec_rows(config, values, signoff, run_name, commit, absent, typical):
    """One datasheet line for every configured row."""
    lines = []
    for row in config["spec"]:
        name = row["name"]
        about = row.get("about", name)
        limit = limit_text(row)
        if name not in values:
            need(name in absent, f"row {name} has no figure in {signoff / 'spec/values.csv'}")
            lines.append((about, limit, "not in this run", "", "", "", f"{run_name} {commit}"))
            continue
        entries = [(where, value) for where, value, _, _ in values[name]]
        reduced = reduce_row(entries, typical)
        unit = unit_text(values[name][0][2])
        source = row_source(signoff, row, values[name][0][3])
        least, greatest = reduced["least"], reduced["greatest"]
        span = reduced["typical"]
        if span is None:
            middle = "not run at tt"
        elif span[0] == span[1]:
            middle = number(span[0])
        else:
            middle = f"{number(span[0])} to {number(span[1])}"
        if "statistic" in row:
            about += f" ({row['statistic']} of {row.get('samples', '?')} samples)"
        lines.append((about, limit, f"{number(least[1])} ({least[0].split(',')[0]})", middle,
                      f"{number(greatest[1])} ({greatest[0].split(',')[0]})", unit, f"{run_name} {commit}, {source}"))
    return lines


# rows of the default mode beside those of the servo mode
SERVO_PAIRS = (("passband gain at 100 kHz", "gain_100k", "servo_gain_100k", "dB"),
               ("input-referred noise at 10 kHz", "noise_10k", "servo_noise_10k", "nV/√Hz"),
               ("noise at 1 kHz over noise at 100 kHz", "flicker_ratio", "servo_noise_ratio", ""),
               ("output offset, one sigma over mismatch", "offset_sigma", "servo_offset_sigma", "mV"),
               ("channel supply current", "servo_supply_off", "servo_supply_on", "µA"),
               ("high-pass corner", None, "servo_highpass", "kHz"),
               ("output 3 ms after the pin rises, against its final value, 30 mV at the input", None,
                "servo_settling", "mV"),
               ("output with ±60 mV of differential DC at the input", None, "servo_input_offset", "mV"))


# rows of the 1 MHz mode beside those of the 2 MHz mode, at the code of the 1 MHz search
WIDE_PAIRS = (("cutoff at 27 C and 2.5 V", "cutoff_trimmed", "wide_cutoff", "MHz"),
              ("cutoff with the code held, 2.375 to 2.625 V, -40 to 85 C", "cutoff_held", "wide_cutoff_held", "MHz"),
              ("passband gain at 100 kHz", "gain_100k", "wide_gain_100k", "dB"),
              ("attenuation at four times the cutoff (4 or 8 MHz)", "attenuation_4m", "wide_attenuation_8m", "dB"),
              ("input-referred noise at 10 kHz", "noise_10k", "wide_noise_10k", "nV/√Hz"),
              ("HD3, 100 kHz at 200 mVpp differential output", "hd3", "wide_hd3", "dBc"),
              ("supply power, tt", "power", "wide_power", "mW"),
              ("model against transistors on the cutoff", "model_cutoff", "model_wide_cutoff", "%"))


def span_text(values, name, corners):
    """Least to greatest of one row over the corners, with the corner of each end."""
    if name is None:
        return "none"
    need(name in values, f"row {name} has no figure in the run")
    entries = [(corner_of(where), value) for where, value, _, _ in values[name] if corner_of(where) in corners]
    need(entries, f"row {name} has no figure at the sign-off corners")
    least = min(entries, key=lambda entry: entry[1])
    greatest = max(entries, key=lambda entry: entry[1])
    if least[1] == greatest[1]:
        return number(least[1])
    return f"{number(least[1])} ({least[0]}) to {number(greatest[1])} ({greatest[0]})"


def read_split(folder):
    """The rows of offset_split.csv in a folder written by make offset-split, or None without one."""
    if folder is None:
        return None
    path = folder / "offset_split.csv"
    need(path.is_file(), f"{path} is missing")
    with open(path, newline="") as handle:
        split = list(csv.DictReader(handle))
    try:
        sigmas = [float(line["sigma_mv"]) for line in split if line["block"] != "no mismatch"]
    except (KeyError, ValueError):
        raise DatasheetError(f"{path}: a sigma is missing or not a number") from None
    need(sigmas and min(sigmas) >= 0, f"{path}: no split or a negative sigma")
    need(any(line["block"] == "every block" for line in split), f"{path}: no row for every block")
    return split


def split_table(split):
    """The split's blocks by falling sigma, with their share, the root sum of squares and every block together."""
    blocks = [line for line in split if line["block"] not in ("every block", "no mismatch")]
    blocks.sort(key=lambda line: -float(line["sigma_mv"]))
    every = next(line for line in split if line["block"] == "every block")
    total = math.sqrt(sum(float(line["sigma_mv"]) ** 2 for line in blocks))
    need(total > 0, "the split's blocks add up to no sigma")
    rows = [(block_name(line["block"]), sigma_text(float(line["sigma_mv"])),
             f"{float(line['sigma_mv']) ** 2 / total ** 2 * 100:.0f}%") for line in blocks]
    rows.append(("root sum of squares", number(total, 3), ""))
    rows.append(("every block together", number(float(every["sigma_mv"]), 3), ""))
    return table(("Block", "Sigma (mV)", "Share of variance"), rows) + "\n"


def mode_table(values, corners, pairs, modes):
    """Each figure's span over the corners in two modes, side by side."""
    rows = [(label, span_text(values, first, corners), span_text(values, second, corners), unit)
            for label, first, second, unit in pairs]
    return table(("Figure", *modes, "Unit"), rows) + "\n"


def servo_section(values, corners, split):
    out = ["## Servo mode\n",
           "With the `servo` pin high, the DC-offset servo senses the output pins, integrates their differential DC "
           "and injects a correcting current into the first integrating nodes of the low-Q section. The channel then "
           "has a first-order high-pass corner near 0.4 kHz, and the output's differential DC, from the channel and "
           "from the mixer alike, is held near zero. The table gives each figure over the three corners in both "
           "modes, from the same run.\n"]
    out.append(mode_table(values, corners, SERVO_PAIRS, ("Servo off", "Servo on")))
    out.append("Turn the servo on when your receiver tolerates losing the band below about 1 kHz: a zero-IF channel "
               "whose modulation carries little energy near DC, where the servo keeps the ADC's range for the signal "
               "and removes the DC of LO self-mixing and of the mixer, up to about ±80 mV at the output together with the channel's own offset. Leave it off for a signal "
               "with content near DC, or while you measure the channel's own offset. After the pin rises, allow "
               "3 ms for the output to settle within 1 mV. The pin is static and a floating pin reads low.\n")
    if split:
        every = next(line for line in split if line["block"] == "every block")
        out.append(f"The residual offset with the servo on splits as below. The split reruns the servo's offset "
                   f"testbench of the same run on its {every['samples']} samples at {every['corner']}, with mismatch "
                   "on one block at a time, as for the offset with the servo off.\n")
        out.append(split_table(split))
    else:
        out.append("The split of the residual offset with the servo on was not run for this build of the "
                   "datasheet.\n")
    return out


def wide_section(values, corners):
    out = ["## 2 MHz mode\n",
           "With the `bw` pin high, a switched twin beside every transconductor turns on, so the cutoff doubles at "
           "the same Q. The trim code found for 1 MHz is kept. The table gives each figure over the three corners in "
           "both modes, from the same run.\n"]
    out.append(mode_table(values, corners, WIDE_PAIRS, ("1 MHz mode", "2 MHz mode")))
    return out


def main(arguments):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md and its plots from a sign-off run")
    parser.add_argument("signoff", type=Path, help="sign-off folder of mbagmc")
    parser.add_argument("section", type=Path, help="sign-off folder of biquad_1")
    parser.add_argument("commit", help="commit the run was made on")
    parser.add_argument("long", type=Path, nargs="?", help="long-records folder (make long)")
    parser.add_argument("--not-in-run", default="", help="comma-separated rows that may be missing from the run")
    parser.add_argument("--layout", type=Path, default=ROOT / "build/layout/biquad_1.gds")
    parser.add_argument("--offset-split", type=Path, help="folder written by make offset-split")
    parser.add_argument("--servo-offset-split", type=Path,
                        help="folder written by make offset-split OFFSET_BENCH=servo_offset")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(arguments)
    absent = {name for name in options.not_in_run.split(",") if name}
    commit = options.commit[:7]
    stamp = f"generated by {SCRIPT} from the sign-off run of commit {commit}"

    # configuration and figures
    step(f"reading the configuration and {options.signoff}")
    config = load_config(ROOT / "signoff/mbagmc.toml")
    section_config = load_config(ROOT / "signoff/biquad_1.toml")
    corners = [corner["name"] for corner in config["corner"]]
    need("tt" in corners and len(corners) >= 3, "the configuration needs tt and two extremes")
    values = read_values(options.signoff / "spec/values.csv")
    section_values = read_values(options.section / "spec/values.csv")
    configured = {row["name"] for row in config["spec"]} | {row["name"] for row in section_config["spec"]}
    for name in sorted(set(values) | set(section_values)):
        if name not in configured:
            step(f"note: row {name} is in the run but no longer configured, left out")
    for name in sorted(absent & (set(values) | set(section_values))):
        step(f"note: row {name} was allowed to be absent but is in the run")

    rows = spec_rows(config, values, options.signoff, "mbagmc", commit, absent, "tt")
    rows += spec_rows(section_config, section_values, options.section, "biquad_1", commit, absent, "tt")
    missing = [row[0] for row in rows if row[2] == "not in this run"]
    step(f"{len(rows)} rows, {len(missing)} not in this run")

    # trim search
    step("reading the trim search")
    searches = {}
    for corner in corners:
        searches[corner] = search_log(options.signoff / "spec/response" / corner)
    codes = sorted(set().union(*(cutoffs for cutoffs, _ in searches.values())))
    sample_codes = {}
    for run in bench_runs(options.signoff, "response"):
        if "_sample_" in run.name:
            corner = run.name.split("_sample_")[0]
            sample_codes.setdefault(corner, []).append(search_log(run)[1])

    # cutoff error budget
    step("working out the cutoff budget")
    note = layout_note(ROOT / "doc/notes/layout.md", corners)
    need("cutoff_held" in values and "cutoff_trimmed" in values, "the run lacks cutoff_trimmed or cutoff_held")
    budget = {}
    for corner in corners:
        cutoffs, code = searches[corner]
        trimmed = [value for where, value, _, _ in values["cutoff_trimmed"] if where == corner]
        held = [value for where, value, _, _ in values["cutoff_held"] if corner_of(where) == corner]
        need(len(trimmed) == 1 and held, f"no trimmed or held cutoff at {corner}")
        mismatch = [value for where, value, _, _ in values.get("cutoff_trimmed_mismatch", [])
                    if corner_of(where) == corner]
        need(mismatch, f"no mismatch samples of cutoff_trimmed at {corner}")
        need((corner, code) in note["shifts"], f"the layout note has no code {code} at {corner}")
        budget[corner] = {
            "code": code,
            "quantisation": half_step(cutoffs, code),
            "trimmed": share(trimmed[0], TARGET_MHZ),
            "held": (share(min(held), trimmed[0]), share(max(held), trimmed[0])),
            "mismatch": (share(min(mismatch), trimmed[0]), share(max(mismatch), trimmed[0])),
            "mismatch_sigma": statistics.stdev(mismatch) / trimmed[0],
            "extraction": note["shifts"][(corner, code)],
            "total": (share(min(held), TARGET_MHZ) + share(min(mismatch), trimmed[0]),
                      share(max(held), TARGET_MHZ) + share(max(mismatch), trimmed[0])),
        }

    # responses and noise
    step("reading the AC and noise tables")
    corner_conditions = {corner["name"]: corner for corner in config["corner"]}
    responses = {}
    for corner in corners:
        tables = held_tables(options.signoff / "spec/response" / corner)
        condition = corner_conditions[corner]
        key = (float(condition["temp"]), float(condition["vdd"]), searches[corner][1])
        need(key in tables, f"no AC table at {corner} for {key[0]:g} C, {key[1]:g} V, code {key[2]}")
        table_data = read_table(tables[key])
        need("frequency" in table_data and "mag" in table_data, f"{tables[key]}: no frequency or mag column")
        need(min(table_data["mag"]) > 0, f"{tables[key]}: a magnitude is not positive")
        label = f"{corner} ({condition['process']}, {condition['vdd']:g} V, {condition['temp']:g} C), code {key[2]}"
        responses[label] = (table_data["frequency"], table_data["mag"])
    noises = {}
    for corner in corners:
        table_data = read_table(options.signoff / "spec/noise" / corner / "noise.txt")
        need("inoise_spectrum" in table_data, f"{corner} noise.txt: no inoise_spectrum column")
        noises[corner] = (table_data["frequency"], table_data["inoise_spectrum"])

    # offset
    offset_row = next((row for row in config["spec"]
                       if row.get("statistic") and row["figure"].startswith("offset.")), None)
    need(offset_row is not None and offset_row["name"] in values, "no offset sigma row in the run")
    offset = {corner_of(where): value for where, value, _, _ in values[offset_row["name"]]}
    split = read_split(options.offset_split)
    servo_split = read_split(options.servo_offset_split)

    # area
    step(f"measuring {options.layout}")
    top, width, height, npn_um2 = measure_layout(options.layout)
    drawn = width * height
    cells = parse_cells(ROOT / "cells")
    _, section_devices = device_area(cells, "biquad_1", {}, npn_um2)
    overhead = drawn / section_devices
    estimates = []
    _, channel_lines = cells["mbagmc"]
    for line in channel_lines:
        words = line.split()
        if words[0][0] not in "xX":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        block = nodes[-1].lower()
        if block == "biquad_1":
            continue
        count, area = device_area(cells, block, {}, npn_um2)
        estimates.append((block, count, area, area * overhead))
    report = options.section / "report.json"
    need(report.is_file(), f"{report} is missing")
    recorded = json.loads(report.read_text())
    checks = recorded["checks"]
    recorded_area = recorded.get("figures", {}).get(f"{top}.area_um2")
    area_remark = ""
    if recorded_area and abs(recorded_area - drawn) > 1e-3 * drawn:
        step(f"note: the layout measures {drawn:.0f} um2 against {recorded_area:.0f} um2 in the run")
        area_remark = f" (the run itself recorded {recorded_area:,.0f} µm²)"
    layout_checks = {name: checks[name]["items"][0]["text"] for name in ("drc", "lvs")
                     if checks.get(name, {}).get("status") == "pass" and checks[name]["items"]}
    need(len(layout_checks) == 2, f"{report}: DRC or LVS did not pass")

    # long records
    if options.long:
        step(f"reading the long records in {options.long}")
        long_tables = long_records(options.long, corners)
    else:
        step("no long-records folder given")
        long_tables = None

    # plots
    plt = pyplot()
    out = options.out
    out.mkdir(parents=True, exist_ok=True)
    pictures = {"response": "datasheet_response.png", "noise": "datasheet_noise.png",
                "hd3": "datasheet_hd3.png", "spectrum": "datasheet_spectrum.png"}
    plot_response(plt, responses, out / pictures["response"], stamp)
    noise_limit = next((row.get("max") for row in config["spec"] if row["figure"] == "noise.input_10k_nv"), None)
    plot_noise(plt, noises, noise_limit, out / pictures["noise"], stamp)
    if long_tables:
        hd3_limit = next((row.get("max") for row in config["spec"]
                          if row["figure"] == "distortion.hd3_dbc" and not row.get("stretch")), None)
        long_commits = ", ".join(sorted({tables["commit"] for tables in long_tables.values()}))
        long_stamp = f"generated by {SCRIPT} from make long on commit {long_commits}"
        spectrum_points = 2 * (len(long_tables["tt"]["spectrum"]["frequency_hz"]) - 1)
        plot_hd3(plt, long_tables, hd3_limit, out / pictures["hd3"], long_stamp)
        plot_spectrum(plt, long_tables["tt"], "tt", out / pictures["spectrum"], long_stamp)
    else:
        for key in ("hd3", "spectrum"):
            if (out / pictures[key]).exists():
                (out / pictures[key]).unlink()
                step(f"removed the stale {pictures[key]}")

    # write the document
    text = document(locals())
    (out / "datasheet.md").write_text(text)
    step(f"wrote {out / 'datasheet.md'}")


def document(facts):
    options, commit, config = facts["options"], facts["commit"], facts["config"]
    corners, searches, budget, note = facts["corners"], facts["searches"], facts["budget"], facts["note"]
    pictures, offset, split = facts["pictures"], facts["offset"], facts["split"]
    out = []

    out.append("# mbagmc, 1 MHz baseband channel filter\n")
    out.append(f"Generated by `{SCRIPT}` from the sign-off run of commit {commit} "
               "(configurations mbagmc and biquad_1). Do not edit it by hand.\n")
    out.append("mbagmc is the I or Q baseband channel-select filter of a direct-conversion receiver on IHP SG13G2. "
               "It is a fully differential fourth-order Butterworth gm-C low-pass filter with a 1.00 MHz cutoff. "
               "You connect it between the downconversion mixer and a SAR ADC, whose sampling capacitance it drives. "
               "Two biquads (Q 1.3066 and 0.5412) of emitter-degenerated npn13G2 transconductors set the response, "
               "and an npn follower buffers the output. The transconductance tracks one resistor and the "
               "integrating capacitors carry a 3-bit trim, so you set the cutoff once per part with a static code "
               "on three pins.\n")

    # pins and conditions
    out.append("## Pins\n")
    out.append("\n".join(pin_table(ROOT / "README.md")) + "\n")
    out.append("## Operating conditions\n")
    vdds = [float(corner["vdd"]) for corner in config["corner"]]
    temps = [float(corner["temp"]) for corner in config["corner"]]
    out.append(f"The channel works from {min(vdds):g} to {max(vdds):g} V and from {min(temps):g} to {max(temps):g} C. "
               "Every figure below holds at the three sign-off corners, which take the process, supply, temperature "
               "and the passive and HBT corners together:\n")
    corner_rows = []
    for corner in config["corner"]:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
        corner_rows.append((corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                            passives or "typical"))
    header = ("Corner", "MOS process", "Supply", "Temperature", "Resistor, capacitor, HBT")
    out.append(table(header, corner_rows) + "\n")
    out.append("The figures hold with each input driven through 500 Ω from the mixer and each output loaded by "
               "2 pF, as in every testbench.\n")

    # specification
    out.append("## Specification\n")
    out.append(f"Every row comes from the sign-off run of commit {commit}. The least and greatest figures are taken "
               "over the three corners, and at each corner over every condition that the row sweeps. The typical "
               "figure is the one at tt, given as a range where the row has several conditions or mismatch samples "
               "there. \"extracted\" means biquad_1 as extracted from its layout (capacitance only) with every other "
               "block on its schematic, \"extracted section alone\" means biquad_1 simulated by itself from its "
               "extraction, and \"model\" means the Verilog-A channel. A stretch row gates nothing.\n")
    header = ("Row", "Limit", "Least", "Typical (tt)", "Greatest", "Unit", "Run, netlist")
    out.append(table(header, facts["rows"]) + "\n")
    if facts["missing"]:
        out.append("Rows marked \"not in this run\" were configured after the run was made, so the run holds no "
                   "figure for them.\n")

    # trim
    out.append("## Setting the cutoff\n")
    out.append("The cutoff code is read from `trim2..trim0` (binary, `trim2` the most significant bit). A higher code "
               "adds capacitance and lowers the cutoff. The pins are static, so set the code before you rely on the "
               "response. To pick the code, "
               "measure the cutoff of each part at 27 C and 2.5 V and keep the code nearest 1.00 MHz. The code then "
               "holds over supply and temperature.\n")
    held_text = ", ".join(f"code {searches[corner][1]} at {corner}" for corner in corners)
    out.append(f"In sign-off the same search holds {held_text}. The cutoff at every code at 27 C and 2.5 V, in MHz, "
               "with the held code in bold:\n")
    code_rows = []
    for code in facts["codes"]:
        cells = []
        for corner in corners:
            cutoffs, held = searches[corner]
            value = f"{cutoffs[code]:.4f}" if code in cutoffs else "not run"
            cells.append(f"**{value}**" if code == held else value)
        code_rows.append([str(code)] + cells)
    out.append(table(["Code"] + corners, code_rows) + "\n")
    sample_text = []
    for corner in corners:
        held = facts["sample_codes"].get(corner, [])
        if held:
            counts = ", ".join(f"code {code} in {held.count(code)}" for code in sorted(set(held)))
            sample_text.append(f"{corner} {counts}")
    if sample_text:
        out.append(f"Over the mismatch samples the search held {'; '.join(sample_text)} "
                   f"of {len(facts['sample_codes'][corners[0]])} samples.\n")

    # budget
    out.append("### Cutoff error budget\n")
    out.append("The table splits the cutoff error at each corner. Quantisation is half the step from the held code "
               "to its farther neighbour, as a share of 1.00 MHz. Supply and temperature are the held-code cutoffs "
               "over the whole supply and temperature grid against the trimmed cutoff. Mismatch is the spread of the "
               "trimmed cutoff over the mismatch samples against the nominal one (the search runs again on each "
               "sample). The extraction shift is the change from the schematic to the extracted section at the "
               f"held code, taken from the table in the layout note (\"{note['title']}\", section "
               f"\"{note['section']}\", commit {note['commit']}). The search already takes that shift out, so it "
               "does not add to the total.\n")
    budget_rows = [
        ("held code", *(str(budget[c]["code"]) for c in corners)),
        ("trim quantisation, half step", *(f"±{budget[c]['quantisation'] * 100:.2f}%" for c in corners)),
        ("trimmed cutoff against 1.00 MHz", *(percent(budget[c]["trimmed"]) for c in corners)),
        ("supply and temperature, code held",
         *(f"{percent(budget[c]['held'][0])} to {percent(budget[c]['held'][1])}" for c in corners)),
        ("mismatch, range over samples",
         *(f"{percent(budget[c]['mismatch'][0])} to {percent(budget[c]['mismatch'][1])}" for c in corners)),
        ("mismatch, one sigma", *(f"{budget[c]['mismatch_sigma'] * 100:.2f}%" for c in corners)),
        ("extraction shift, taken out by the search", *(percent(budget[c]["extraction"]) for c in corners)),
        ("total against 1.00 MHz, worst case",
         *(f"{percent(budget[c]['total'][0])} to {percent(budget[c]['total'][1])}" for c in corners)),
    ]
    out.append(table(["Contribution"] + corners, budget_rows) + "\n")
    held_limit = next((row for row in config["spec"] if row["name"] == "cutoff_held"), None)
    if held_limit:
        out.append(f"The total adds the worst supply and temperature excursion to the worst mismatch sample, which "
                   f"is pessimistic. Compare it with the held-code limit ({limit_text(held_limit)}).\n")

    # response plot
    out.append("### Response\n")
    out.append("The response at each corner's own supply and temperature, at the code held there:\n")
    out.append(f"![response at the three corners]({pictures['response']})\n")

    # noise
    out.append("## Noise\n")
    out.append("The input-referred noise density at the held code, with the 500 Ω source noiseless:\n")
    out.append(f"![input-referred noise]({pictures['noise']})\n")

    # linearity
    out.append("## Linearity\n")
    if options.long:
        out.append("HD3 of a 100 kHz tone against the differential output amplitude, and the output spectrum of "
                   f"the model channel at tt over {facts['spectrum_points']} points. Both come from the long "
                   f"records made on commit {facts['long_commits']}, on the Verilog-A channel at each corner's "
                   "held code:\n")
        out.append(f"![HD3 against output amplitude]({pictures['hd3']})\n")
        out.append(f"![long output spectrum]({pictures['spectrum']})\n")
    else:
        out.append("The long records (HD3 against output amplitude and the long output spectrum) were not given to "
                   "this build of the datasheet, so neither plot is shown. The HD3 rows in the specification table "
                   "give the figure at 200 mVpp.\n")

    # offset
    out.append("## Output offset\n")
    offset_text = ", ".join(f"{number(offset[corner], 3)} mV at {corner}" for corner in corners if corner in offset)
    out.append(f"The differential output offset at the default code, before any trim, has a sigma of {offset_text} "
               f"over {facts['offset_row'].get('samples', '?')} mismatch samples with the servo off. With the servo "
               "off your ADC or the digital baseband must remove it; the servo mode below removes it in the "
               "channel.\n")
    if split:
        every = next(line for line in split if line["block"] == "every block")
        out.append(f"The split below reruns the offset testbench of the same run on its {every['samples']} samples at "
                   f"{every['corner']}, with mismatch on one block at a time (the kit's `mm_ok` switched off on every "
                   "other device). The blocks of biquad_2 are taken by kind, and biquad_1 is one extracted block. "
                   "A block that moves only the common mode adds nothing to the differential offset.\n")
        out.append(split_table(split))
    else:
        out.append("The split of this sigma by block was not run for this build of the datasheet.\n")

    # servo mode
    out.extend(servo_section(facts["values"], corners, facts["servo_split"]))

    # 2 MHz mode
    out.extend(wide_section(facts["values"], corners))

    # area
    out.append("## Area\n")
    width, height, drawn = facts["width"], facts["height"], facts["drawn"]
    out.append(f"biquad_1 is drawn. Its top cell `{facts['top']}` measures {width:.1f} × {height:.1f} µm "
               f"({drawn:,.0f} µm²) in the layout built from the tree{facts['area_remark']}, and the section "
               f"passes DRC ({facts['layout_checks']['drc']}) and LVS ({facts['layout_checks']['lvs']}) in the run. "
               "The other blocks are not drawn, so their area is estimated from their devices in the schematics: "
               "each device's footprint (gate plus 1 µm of diffusion per finger, resistor legs plus 2 µm of heads, "
               "MIM plates plus 1.2 µm, and the kit's npn13G2 cell as drawn) is multiplied by an overhead factor of "
               f"{facts['overhead']:.2f}. That factor is the drawn area of biquad_1 over the same sum for its own "
               "schematic, so it carries that section's wiring, spacing and matching into the estimate.\n")
    area_rows = [(facts["top"], "drawn", f"{drawn:,.0f}")]
    for block, count, devices, estimate in facts["estimates"]:
        area_rows.append((block, f"estimated from {count} devices", f"{estimate:,.0f}"))
    total = drawn + sum(estimate for *_, estimate in facts["estimates"])
    area_rows.append(("channel", "drawn and estimated", f"{total:,.0f}"))
    out.append(table(("Block", "Source", "Area (µm²)"), area_rows) + "\n")
    out.append("![biquad_1 layout](biquad_1_layout.png)\n")

    # provenance
    out.append("## Files\n")
    listed = [pictures["response"], pictures["noise"]]
    if options.long:
        listed += [pictures["hd3"], pictures["spectrum"]]
    out.append(f"This datasheet and the plots {', '.join(f'`{name}`' for name in listed)} are generated by "
               f"`{SCRIPT}` from the sign-off run of commit {commit}, and each plot carries the same note. "
               "The layout picture `biquad_1_layout.png` is drawn separately from the layout.\n")
    return "\n".join(out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: failed: {error}", file=sys.stderr)
        sys.exit(1)
