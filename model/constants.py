import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl/pll_ctrl_pkg.sv"

NAMES = ("POWERUP_CYCLES", "BAND_SETTLE", "COARSE_WINDOW", "COARSE_STEPS", "FINE_WINDOW", "FINE_STEPS",
         "GAIN_SETTLE", "GAIN_WINDOW", "TRIM_CYCLES", "CLOSE_CYCLES", "LOCK_WINDOW", "LOCK_TIMEOUT",
         "COUNTS_PER_CYCLE", "LOCK_TARGET", "LOCK_TOLERANCE", "LOCK_WINDOWS", "K_T", "ICP_OFFSET", "ICP_DEFAULT",
         "DN_MIN", "DN_MAX", "BAND_DEFAULT")

DECLARATION = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([^;]+);", re.M)


class ConstantError(ValueError):
    pass


def _value(name, text, known):
    """An integer literal, or a product or sum of literals and earlier constants."""
    tokens = re.findall(r"\d+|\w+|[*+\-()]", text)
    if "".join(tokens) != re.sub(r"\s+", "", text):
        raise ConstantError(f"{name} = {text.strip()} is not an expression of integers")
    words = []
    for token in tokens:
        if token.isdigit() or token in "*+-()":
            words.append(token)
        elif token in known:
            words.append(str(known[token]))
        else:
            raise ConstantError(f"{name} refers to {token}, which is not declared before it")
    return int(eval(" ".join(words), {"__builtins__": {}}))


def read(path=PACKAGE, names=NAMES):
    """The logic's constants by name, from its SystemVerilog package. A missing name raises."""
    path = Path(path)
    if not path.exists():
        raise ConstantError(f"{path} is missing")
    known = {}
    for name, text in DECLARATION.findall(path.read_text()):
        known[name] = _value(name, text, known)
    missing = [name for name in names if name not in known]
    if missing:
        raise ConstantError(f"{path.name} declares no {', '.join(missing)}")
    return {name: known[name] for name in names}
