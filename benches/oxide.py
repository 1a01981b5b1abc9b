"""Thin-oxide stress: the largest voltage across any two terminals of every sg13_lv device that a deck holds."""

import itertools
import re
import typing
from pathlib import Path

# The kit's process specification (its Process Control Parameters for NMOS and PMOS) rates the thin-oxide gate at
# 1.65 V from gate to source at 125 C and the other terminals only by breakdown, so every pair of terminals of an
# sg13_lv device is held to the nominal 1.2 V plus 10 %, which is stricter.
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
    commands = False
    for line in logical_lines(text):
        # a control block holds commands, and what it includes is read when it runs
        if line.startswith(".control"):
            commands = True
        if commands:
            commands = not line.startswith(".endc")
            continue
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


def devices(deck, base, cells=None):
    """The thin-oxide devices of a deck's text, whose .include paths are read from `base`. With `cells`, only
    those under top-level instances of these subcircuits."""
    subcircuits, top = read(deck, Path(base))
    if cells is not None:
        missing = sorted(set(cells) - set(subcircuits))
        if missing:
            raise OxideError(f"no subcircuit {', '.join(missing)} in the deck")
        top = [line for line in top if line.startswith("x") and instance(line)[2] in cells]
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


def commands(spans, out, start=None):
    """Control-block lines that append each node pair's largest voltage from `start` to the end of a transient
    to the file `out`. `start` is a time in seconds or the name of a vector of the deck that holds one.

    They suit decks that run several transients or hold more than the 99 par() calls that ngspice allows. The
    figures go to a file because ngspice's buffered output and its unbuffered notes share the log and can break a
    line apart."""
    window = f" * (time ge {start})" if start else ""
    lines = []
    for index, pair in enumerate(spans):
        name = f"{PREFIX}{index:04d}"
        difference = " - ".join(f"v({node})" for node in pair if node not in GLOBAL)
        lines += [f"let {name} = vecmax(abs({difference}){window})", f'echo "{name} = $&{name}" >> {out}']
    return "\n".join(lines)


def worst(values, spans, within=None):
    """Largest stress and the device behind it, from measures by lower-case name. A missing measure raises.
    With `within`, a set of node pairs, only those pairs are judged, each under its name in `spans`."""
    best = None
    for index, key in enumerate(spans):
        if within is not None and key not in within:
            continue
        name = f"{PREFIX}{index:04d}"
        value = values.get(name)
        if value is None or not value == value:
            raise OxideError(f"measure {name} ({' '.join(key)}) gave no value")
        if best is None or value > best[0]:
            best = (value, spans[key])
    if best is None:
        raise OxideError("no node pair to judge")
    return best


def peaks(log, runs):
    """Largest value of every oxide measure over the runs of one deck, from the text that commands() wrote.
    Each must appear once a run."""
    printed = {}
    for name, value in re.findall(rf"(?im)^[ \t]*({PREFIX}\d{{4}})[ \t]*=[ \t]*(\S*)", log):
        try:
            number = float(value)
        except ValueError:
            raise OxideError(f"measure {name} printed {value!r}") from None
        printed.setdefault(name.lower(), []).append(number)
    if not printed:
        raise OxideError("the log holds no oxide measure")
    uneven = sorted(name for name, values in printed.items() if len(values) != runs)
    if uneven:
        raise OxideError(f"{len(uneven)} measures, first {uneven[0]}, were not printed once in each of {runs} runs")
    return {name: max(values) for name, values in printed.items()}
