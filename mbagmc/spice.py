"""ngspice runs for the channel benches"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Upper levels of the channel; the leaf cells come from the sign-off netlist
LEVELS = ["cells/biquad_1.spice", "cells/biquad_2.spice", "cells/mbagmc.spice"]

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# A singular matrix that gmin stepping recovers is only a warning; one that stops the
# analysis also prints an abort or an error, which these catch.
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open|could not find|doanalyses: ", re.I | re.M)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


class SimulationError(RuntimeError):
    pass


def number(word):
    """A SPICE number with its scale suffix (2.2f, 1meg, 3e-15)."""
    found = NUMBER.fullmatch(word.lower())
    if not found:
        raise SimulationError(f"{word!r} is not a number")
    return float(found[1]) * SCALE.get(found[2], 1.0)


class Setup:
    """Where the models and leaf cells of one corner and sample are."""

    def __init__(self, header=None, netlist=None, folder=None):
        self.header = Path(header or os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "2.5"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))

    def header_at(self, temp, vdd):
        """The corner's header text with its temperature and supply replaced."""
        text = self.header.read_text()
        if not re.search(r"(?m)^\.temp ", text) or not re.search(r"(?m)^\.param vdd=", text):
            raise SimulationError(f"{self.header}: no .temp or vdd line to replace")
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
        return re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)


def deck_body(path, params=None):
    """A bench deck without its title line, with parameters appended so that they win."""
    lines = Path(ROOT, path).read_text().splitlines()
    body = "\n".join(lines[1:])
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    return body + "\n" + extra


def subcircuit(text, name):
    """The match of one .subckt block in a netlist text."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text)
    if not found:
        raise SimulationError(f"no subcircuit {name}")
    return found


def missing_levels(netlist):
    """The upper levels that the sign-off netlist lacks. A drawn level comes from its extraction there."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text().lower()))
    return [level for level in LEVELS if Path(level).stem not in defined]


def compose(setup, title, body, temp=None, vdd=None, levels=True):
    temp = setup.temp if temp is None else temp
    vdd = setup.vdd if vdd is None else vdd
    parts = [title, setup.header_at(temp, vdd), f'.include "{setup.netlist}"']
    if levels:
        parts += [f'.include "{ROOT / level}"' for level in missing_levels(setup.netlist)]
    parts += [body, ".end\n"]
    return "\n".join(parts)


def run(setup, name, text, minutes=20):
    """Run one deck in batch mode and return what it printed."""
    folder = setup.folder
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {name} at {setup.corner}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice did not finish") from error
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    reason = failure(output, done.returncode)
    if reason:
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    return output


def failure(output, returncode):
    """Why an ngspice run failed, or None when it ran through."""
    found = ERROR.search(output)
    if found:
        return found.group(0).strip()
    if returncode != 0:
        return f"exit {returncode}"
    return None


def values(output):
    """The figures that a run printed as name = number."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_table(path):
    """Columns written by wrdata with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise SimulationError(f"{path}: no table or a ragged one")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}
