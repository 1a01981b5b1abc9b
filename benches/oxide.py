"""Thin-oxide stress: the largest voltage across any two terminals of every sg13_lv device that a deck holds."""

import itertools
import re
import typing
from pathlib import Path

# The kit's process specification is a PDF that no tool here can read, so the sg13_lv devices are held to the
# nominal 1.2 V plus 10 %.
RATING = 1.32
THIN = ("sg13_lv_nmos", "sg13_lv_pmos")
GLOBAL = {"0", "gnd"}
PREFIX = "oxide"


class OxideError(RuntimeError):
    pass


class Device(typing.NamedTuple):
    path: str
    model: str
    nodes: tuple    # d, g, s, b as ngspice names them in the flat circuit


# NETLIST

def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case as ngspice reads them."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise OxideError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def included(line, base):
    found = re.match(r"\.include\s+\"?([^\"\s]+)\"?", line)
    if not found:
        return None
    path = Path(found[1])
    return path if path.is_absolute() else base / path


def read(text, base, subcircuits=None, top=None, seen=None):
    """Subcircuit bodies by name, and the top level's lines, following .include but not .lib."""
    subcircuits = {} if subcircuits is None else subcircuits
    top = [] if top is None else top
    seen = set() if seen is None else seen
    current = None
    for line in logical_lines(text):
        path = included(line, base)
        if path is not None:
            if path in seen:
                continue
            if not path.exists():
                raise OxideError(f"included file {path} is missing")
            seen.add(path)
            read(path.read_text(errors="replace"), path.parent, subcircuits, top, seen)
            continue
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise OxideError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise OxideError(".ends without a subcircuit")
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise OxideError(f"subcircuit {current} is never closed")
    return subcircuits, top


def instance(line):
    """Name, nodes and subcircuit of an X line. Parameters are the words with '='."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
    if len(words) < 3:
        raise OxideError(f"instance with no nodes: {line}")
    return words[0], words[1:-1], words[-1]


def flatten(subcircuits, lines, prefix="", mapping=None, found=None):
    """Every thin-oxide device under these lines, with its terminals named as in the flat circuit."""
    mapping = {} if mapping is None else mapping
    found = [] if found is None else found

    def flat(node):
        if node in GLOBAL or not prefix:
            return node
        return mapping.get(node, f"{prefix}.{node}")

    for line in lines:
        if not line.startswith("x"):
            continue
        name, nodes, model = instance(line)
        path = f"{prefix}.{name}" if prefix else name
        if model in THIN:
            if len(nodes) != 4:
                raise OxideError(f"{path} has {len(nodes)} terminals, 4 expected")
            found.append(Device(path, model, tuple(flat(node) for node in nodes)))
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise OxideError(f"{path} connects {len(nodes)} nodes to {model}, which has {len(ports)} ports")
            inner = dict(zip(ports, (flat(node) for node in nodes)))
            flatten(subcircuits, body, path, inner, found)
    return found


def devices(deck, base):
    """The thin-oxide devices of a deck's text, whose .include paths are read from `base`."""
    subcircuits, top = read(deck, Path(base))
    found = flatten(subcircuits, top)
    if not found:
        raise OxideError("no sg13_lv device in the deck")
    return found


# MEASURES

def pairs(found):
    """Each pair of distinct nodes that some device spans, with the first device and terminals that span it."""
    spans = {}
    for device in found:
        for (first, a), (second, b) in itertools.combinations(zip("dgsb", device.nodes), 2):
            if a != b:
                spans.setdefault(tuple(sorted((a, b))), f"{device.path} {first}{second}")
    return spans


def cards(spans, start=None):
    """One .meas a node pair, on a behavioural source that holds the difference, from `start` (s) if given.

    ngspice takes at most 99 par() calls in a deck, fewer than the pairs of one oscillator, so each difference gets
    its own source and saved node instead.
    """
    window = "" if start is None else f" from={start:.6e}"
    lines = []
    for index, (a, b) in enumerate(spans):
        name = f"{PREFIX}{index:04d}"
        lines += [f"b{name} n{name} 0 v=abs(v({a})-v({b}))", f".save v(n{name})",
                  f".meas tran {name} max v(n{name}){window}"]
    return "\n".join(lines)


def control(spans, start=None):
    """The .save cards and the control lines, after `run`, that print each pair's largest difference from `start`.

    Vector arithmetic after the run costs next to nothing, where a behavioural source a pair adds to every time
    point. The lines print 'oxideNNNN = value', which measures() and worst() read as they read .meas results.
    """
    nodes = sorted({node for pair in spans for node in pair if node not in GLOBAL})
    saves = [".save " + " ".join(f"v({node})" for node in nodes[index:index + 8]) for index in range(0, len(nodes), 8)]
    lines = []
    mask = ""
    if start is not None:
        lines.append(f"let {PREFIX}_late = time ge {start:.6e}")
        mask = f"*{PREFIX}_late"

    def vector(node):
        return "0" if node in GLOBAL else f"v({node})"

    for index, (a, b) in enumerate(spans):
        name = f"{PREFIX}{index:04d}"
        lines += [f"let {name} = vecmax(abs({vector(a)}-{vector(b)}){mask})", f'echo "{name} = $&{name}"']
    return "\n".join(saves), "\n".join(lines)


def worst(values, spans):
    """Largest stress and the device behind it, from measures by lower-case name. A missing measure raises."""
    best = None
    for index, key in enumerate(spans):
        name = f"{PREFIX}{index:04d}"
        value = values.get(name)
        if value is None or not value == value:
            raise OxideError(f"measure {name} ({' '.join(key)}) gave no value")
        if best is None or value > best[0]:
            best = (value, spans[key])
    if best is None:
        raise OxideError("no node pair to judge")
    return best
