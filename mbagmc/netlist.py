"""Hierarchical names of the channel's npn13G2 terminals"""

import re
from pathlib import Path

from . import spice

NPN = "npn13g2"


class NetlistError(ValueError):
    pass


def _lines(text):
    """Logical lines, lower case, with continuations joined and comments dropped."""
    joined = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[;$]|^[;$]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError("a continuation line with nothing before it")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def _nodes(words):
    """The node words of an instance line, before its subcircuit name and parameters."""
    plain = [word for word in words if "=" not in word and word != "params:"]
    return plain[1:-1], plain[-1]


def parse(texts):
    """Subcircuits as {name: (ports, [(instance, nodes, model)])}."""
    cells, current = {}, None
    for text in texts:
        for line in _lines(text):
            words = re.sub(r"\s*=\s*", "=", line).split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = cells[words[1]] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("x") and current is not None:
                nodes, model = _nodes(words)
                current[1].append((words[0], nodes, model))
    return cells


def npn_probes(netlist, instance="xdut", top="mbagmc", top_nodes=None, levels=None):
    """Every npn13G2 in the channel as (name, collector net, emitter net)."""
    texts = [Path(netlist).read_text()] + [Path(spice.ROOT, level).read_text() for level in (levels or spice.missing_levels(netlist))]
    cells = parse(texts)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    ports = cells[top][0]
    outer = dict(zip(ports, top_nodes or ["vss" if port == "vss" else port for port in ports]))
    outer = {port: ("0" if node in ("0", "vss", "gnd") else node) for port, node in outer.items()}
    probes = []

    def walk(name, prefix, mapping):
        if name not in cells:
            raise NetlistError(f"no subcircuit {name} under {prefix}")
        for label, nodes, model in cells[name][1]:
            def net(node):
                if node in mapping:
                    return mapping[node]
                return "0" if node == "0" else f"{prefix}.{node}"
            if model == NPN:
                if len(nodes) != 4:
                    raise NetlistError(f"{prefix}.{label}: an npn13G2 needs four nodes")
                probes.append((f"{prefix}.{label}", net(nodes[0]), net(nodes[2])))
            elif model in cells:
                inner = cells[model][0]
                if len(inner) != len(nodes):
                    raise NetlistError(f"{prefix}.{label}: {len(nodes)} nodes for the {len(inner)} ports of {model}")
                walk(model, f"{prefix}.{label}", {port: net(node) for port, node in zip(inner, nodes)})

    walk(top, instance, outer)
    if not probes:
        raise NetlistError("the channel has no npn13G2")
    return probes


def _voltage(net):
    return "0" if net == "0" else f"v({net})"


def vce_lines(probes):
    """Control lines that print each npn13G2's largest VCE over the run."""
    lines = []
    for index, (_, collector, emitter) in enumerate(probes):
        lines.append(f"let vce_{index} = vecmax({_voltage(collector)}-{_voltage(emitter)})")
        lines.append(f"print vce_{index}")
    return "\n".join(lines) + "\n"


def worst_vce(values, probes):
    """The npn13G2 with the largest VCE, from the printed vce_N values; every probe must have printed."""
    missing = [name for index, (name, _, _) in enumerate(probes) if f"vce_{index}" not in values]
    if missing:
        raise NetlistError(f"no VCE printed for {', '.join(missing[:3])}")
    index = max(range(len(probes)), key=lambda k: values[f"vce_{k}"])
    return probes[index][0], values[f"vce_{index}"]
