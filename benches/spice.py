"""Corner headers, netlists and ngspice runs shared by the benches."""

import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
LIMITS = ROOT / "signoff/pll.limits.toml"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"no such (command|vector)|could not find a valid modelname", re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    """The locked corners, by name."""
    if not LIMITS.exists():
        raise SimulationError(f"no corner table: {LIMITS} is missing")
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def mismatch_sample():
    """The mismatch sample of this run (signoff's seed), or None for a nominal run."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    return int(seed) if seed else None


def corner():
    """The corner of this run: signoff's variables where it runs us, else the locked table."""
    name = corner_name()
    if "SIGNOFF_VDD" in os.environ:
        return {"name": name, "process": os.environ["SIGNOFF_PROCESS"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "res": os.environ.get("SIGNOFF_RES", "typ"),
                "cap": os.environ.get("SIGNOFF_CAP", "typ"), "hbt": os.environ.get("SIGNOFF_HBT", "typ")}
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; the locked ones are {', '.join(table)}")
    return {"res": "typ", "cap": "typ", "hbt": "typ"} | table[name]


def header():
    """Model cards, temperature and vdd of the corner."""
    if "SIGNOFF_HEADER" in os.environ:
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    here = corner()
    process, res, cap, hbt = here["process"], here["res"], here["cap"], here["hbt"]
    dio = process if process in ("ss", "ff") else "tt"
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{res}", f".lib {MODELS}/cornerCAP.lib cap_{cap}",
             f".lib {MODELS}/cornerHBT.lib hbt_{hbt}", f".lib {MODELS}/cornerDIO.lib dio_{dio}",
             f".temp {here['temp']}", f".param vdd={here['vdd']}"]
    return "\n".join(lines) + "\n"


# Drawn cells are simulated from their extraction, as signoff does.
DRAWN = {"pll_bank": "build/layout/pll_bank.spice"}


def netlist(cells):
    """The leaf cells: signoff's netlist where it runs us, else our own build of schematics and layouts."""
    if "SIGNOFF_NETLIST" in os.environ:
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    lines = []
    for cell in cells:
        path = ROOT / DRAWN.get(cell, f"build/cells/{cell}.spice")
        if not path.exists():
            raise SimulationError(f"{path} is missing; run make netlists layout")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def include(*paths):
    """The levels above the leaves and the coil, which signoff does not supply."""
    lines = []
    for path in paths:
        path = ROOT / path
        if not path.exists():
            raise SimulationError(f"{path} is missing; run make")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def workdir(name):
    """signoff's run folder, or a folder of our own under build/work."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/work" / corner_name()
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _environment():
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        folder = ROOT / "build/ngspice"
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
        # Runs in parallel threads read this file while others write it, so it is replaced whole.
        text = "\n".join(lines) + "\n"
        path = folder / ".spiceinit"
        if not path.exists() or path.read_text() != text:
            spare = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
            spare.write_text(text)
            os.replace(spare, path)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment.setdefault("PDK", "ihp-sg13g2")
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def run(deck, folder, name="run"):
    """Run a whole deck in batch mode and return its log. Any ngspice error raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=_environment())
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise SimulationError(f"ngspice failed in {path}: {found[0] if found else 'exit code ' + str(done.returncode)}")
    return text


def measures(text):
    """Values printed as 'name = number' by meas and print, by lower-case name. A failed measure raises."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", text)
    if failed:
        names = sorted({first or second for first, second in failed})
        raise SimulationError(f"measure {', '.join(names)} found nothing")
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", text):
        found[name.lower()] = float(value)
    return found
