import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
EPS_OXIDE = 4.1 * EPS0      # inter-metal oxide of the kit's typical parasitic stack
EPS_SILICON = 11.7 * EPS0

# SG13G2 Process Specification, Substrate Resistivity: 50 ohm cm nominal
SUBSTRATE_RESISTIVITY = 0.50    # ohm m

# The kit gives no substrate network, so the path under the coil is taken as a slab this deep, with
# G_sub = 1/(rho * depth) and C_sub = eps_Si / depth. Their ratio does not depend on the depth.
SUBSTRATE_DEPTH = 65e-6

FREQUENCY = 5.0e9
LS_WINDOW = (1.10e-9, 1.20e-9)      # tank budget of the PLL architecture, Budgets
BAND_LIMITS = (4.9e9, 5.1e9)        # oscillator range row of the specification
CORNERS = ("bcs", "typ", "wcs")

# The kit gives no temperature coefficient for TopMetal2, so the series resistors take aluminium's, referred to
# the temperature at which the sheet resistance is quoted.
METAL_TC1 = 3.9e-3          # per kelvin
METAL_TNOM = 27.0           # C

# TopMetal2 layout rules (TM2.a, TM2.b, TM2.bR, Slt.c)
MIN_WIDTH = 2e-6
MIN_SPACING = 2e-6
WIDE_WIDTH = 5e-6
WIDE_SPACING = 5e-6
MAX_WIDTH = 30e-6

# ENUMERATION GRID
MAX_TURNS = 8
OUTER_GRID = np.arange(40e-6, 300e-6 + 1e-9, 2e-6)
WIDTH_GRID = np.arange(MIN_WIDTH, MAX_WIDTH + 1e-9, 0.5e-6)
SPACING_GRID = np.arange(MIN_SPACING, 50e-6 + 1e-9, 0.5e-6)
CURVE_RANGE = (0.5e-9, 4.0e-9)
CURVE_BIN = 0.025e-9

KIT_STACK_FILE = Path("ihp-sg13g2/libs.tech/klayout/tech/d25/sg13g2_beol.lyd25")
KIT_EXTRACT_FILE = Path("ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech")
MAGIC_PLANE = {"TopMetal2": "metal7", "TopMetal1": "metal6"}

ROOT = Path(__file__).resolve().parent.parent
TANK_FILE = ROOT / "model" / "tank.toml"


class CoilError(Exception):
    pass


@dataclass(frozen=True)
class Stack:
    sheet: float            # ohm/sq of the spiral metal
    thickness: float
    height: float           # bottom of the spiral above the substrate
    underpass_gap: float    # oxide between the underpass and the spiral
    resistivity: float = SUBSTRATE_RESISTIVITY


@dataclass(frozen=True)
class Tank:
    fixed: float
    varactor: float
    bank_off: float
    bank_on: float
    cmim_share: float
    cap_corner: dict


# KIT DATA

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CoilError(f"{path}: cannot read ({error})") from None


def read_layer(path, layer):
    """Return (zstart, height) in metres of one layer of a KLayout 2.5D stack."""
    text = read_text(path)
    number = r"([-+0-9.eE]+)"
    match = re.search(rf"z\(\s*{re.escape(layer)}\s*,[^)]*?zstart:\s*{number}\s*,\s*height:\s*{number}", text)
    if not match:
        raise CoilError(f"{path}: no layer {layer} with zstart and height")
    try:
        zstart, height = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise CoilError(f"{path}: layer {layer} has an unreadable zstart or height") from None
    if not (zstart > 0 and height > 0):
        raise CoilError(f"{path}: layer {layer} has zstart {zstart} and height {height}")
    return zstart * 1e-6, height * 1e-6


def read_sheet_resistance(path, layer):
    """Typical sheet resistance in ohm/sq from Magic's extraction rules (values there are in mohm/sq)."""
    plane = MAGIC_PLANE[layer]
    variants = {""}
    pattern = re.compile(rf"^\s*resist\s+\S+/{plane}\s+(\S+)")
    for line in read_text(path).splitlines():
        words = line.split()
        if words and words[0] == "variants":
            variants = {name.strip("()") for name in "".join(words[1:]).split(",")}
            continue
        match = pattern.match(line)
        if match and "" in variants:
            try:
                value = float(match.group(1))
            except ValueError:
                raise CoilError(f"{path}: unreadable sheet resistance of {plane}") from None
            if not value > 0:
                raise CoilError(f"{path}: sheet resistance of {plane} is {value}")
            return value * 1e-3
    raise CoilError(f"{path}: no typical sheet resistance for {plane} ({layer})")


def kit_stack(pdk_root):
    if not pdk_root:
        raise CoilError("PDK_ROOT is not set and no --pdk-root was given")
    stack_file = Path(pdk_root) / KIT_STACK_FILE
    spiral_start, spiral_thickness = read_layer(stack_file, "TopMetal2")
    underpass_start, underpass_thickness = read_layer(stack_file, "TopMetal1")
    gap = spiral_start - underpass_start - underpass_thickness
    if not gap > 0:
        raise CoilError(f"{stack_file}: TopMetal1 does not lie below TopMetal2")
    sheet = read_sheet_resistance(Path(pdk_root) / KIT_EXTRACT_FILE, "TopMetal2")
    return Stack(sheet=sheet, thickness=spiral_thickness, height=spiral_start, underpass_gap=gap)


# TANK

def load_tank(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise CoilError(f"{path}: cannot read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise CoilError(f"{path}: not valid TOML ({error})") from None

    def number(table, key):
        value = data.get(table, {}).get(key) if isinstance(data.get(table), dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CoilError(f"{path}: [{table}] {key} is missing or not a number")
        return float(value)

    capacitance = {key: number("capacitance", key) for key in ("fixed", "varactor", "bank_off", "bank_on")}
    for key, value in capacitance.items():
        if not 0 <= value < 10:
            raise CoilError(f"{path}: [capacitance] {key} = {value} pF is out of range")
    if capacitance["bank_on"] <= capacitance["bank_off"]:
        raise CoilError(f"{path}: bank_on must exceed bank_off")
    share = number("bank", "cmim_share")
    if not 0 <= share <= 1:
        raise CoilError(f"{path}: [bank] cmim_share = {share} lies outside 0 to 1")
    corner = {"typ": 0.0, "bcs": number("cap_corner", "bcs"), "wcs": number("cap_corner", "wcs")}
    if not -0.5 < corner["bcs"] <= 0 <= corner["wcs"] < 0.5:
        raise CoilError(f"{path}: [cap_corner] bcs must lie in (-0.5, 0] and wcs in [0, 0.5)")
    return Tank(**{key: value * 1e-12 for key, value in capacitance.items()}, cmim_share=share, cap_corner=corner)


def tank_range(tank, inductance, coil_capacitance, corner):
    """Lowest and highest band frequency of one side at a cap_cmim corner."""
    scale = 1 + tank.cmim_share * tank.cap_corner[corner]
    base = tank.fixed + tank.varactor + coil_capacitance
    low = 1 / (2 * math.pi * math.sqrt(inductance * (base + tank.bank_on * scale)))
    high = 1 / (2 * math.pi * math.sqrt(inductance * (base + tank.bank_off * scale)))
    return low, high


def check_range(tank, inductance, coil_capacitance):
    ranges = {corner: tank_range(tank, inductance, coil_capacitance, corner) for corner in CORNERS}
    misses = [f"{corner} spans {low / 1e9:.3f} to {high / 1e9:.3f} GHz"
              for corner, (low, high) in ranges.items()
              if not (low < BAND_LIMITS[0] and high > BAND_LIMITS[1])]
    if misses:
        raise CoilError(f"tank cannot span {BAND_LIMITS[0] / 1e9:.1f} to {BAND_LIMITS[1] / 1e9:.1f} GHz: "
                        + "; ".join(misses))
    return ranges


# SPIRAL MODEL
# Square spiral of "On the Selection of On-Chip Inductors for the Optimal VCO Design" (Zhan, Harjani,
# Sapatnekar), Section II. Arguments broadcast, lengths in metres.

def inner_length(turns, outer, width, spacing):
    return outer - 2 * turns * width - 2 * (turns - 1) * spacing


def wheeler_inductance(turns, outer, width, spacing):
    """Modified Wheeler expression for a square spiral from "Simple Accurate Expressions for Planar
    Spiral Inductances" (Mohan et al.), used in place of the paper's monomial fit."""
    inner = inner_length(turns, outer, width, spacing)
    average = 0.5 * (outer + inner)
    fill = (outer - inner) / (outer + inner)
    return 2.34 * MU0 * turns ** 2 * average / (1 + 2.75 * fill)


def turn_sides(turns, outer, width, spacing):
    """Centre-line side of every turn, outermost first, as an array (..., turns); turns is an int."""
    pitch = np.asarray(width + spacing)[..., None]
    side = np.asarray(outer - width)[..., None]
    return side - 2 * pitch * np.arange(turns)


def turn_fields(turns, outer, width, spacing):
    """Normal field per ampere, K(i), at the middle of one side of every turn.

    The paper takes K(i) from "Improvement of the Quality Factor of RF Integrated Inductors by Layout
    Optimization" (Lopez-Villegas et al.). Here it is evaluated by Biot-Savart with every turn as a
    closed square of straight filaments on its centre line. A conductor's own field is left out,
    because it only redistributes current across its width (the skin term covers that).
    """
    half = 0.5 * turn_sides(turns, outer, width, spacing)
    x = half[..., :, None]          # observation point on turn i
    a = half[..., None, :]          # source loop j
    near = a - x
    far = a + x
    root_near = np.sqrt(near ** 2 + a ** 2)
    root_far = np.sqrt(far ** 2 + a ** 2)
    self_side = np.eye(turns, dtype=bool)
    with np.errstate(divide="ignore", invalid="ignore"):
        near_side = np.where(self_side, 0.0, 2 * a / (near * root_near))
    field = (near_side + 2 * a / (far * root_far)
             + 2 / a * (near / root_near + far / root_far))
    return MU0 / (4 * math.pi) * np.abs(field.sum(axis=-1))


def series_resistance(turns, outer, width, spacing, stack, frequency, eddy=True):
    """Series resistance with the skin term of eq. (6) and the proximity term of eqs. (9) and (10).

    The proximity term follows "Analysis of Current Crowding Effects in Multiturn Spiral Inductors"
    (Kuhn and Ibrahim) and Lopez-Villegas et al. as the paper uses them.
    """
    sigma = 1 / (stack.sheet * stack.thickness)
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    depth = np.sqrt(2 / (omega * MU0 * sigma))
    turn_lengths = 4 * turn_sides(turns, outer, width, spacing)
    length = turn_lengths.sum(axis=-1)
    resistance = length / (sigma * width * depth * (1 - np.exp(-stack.thickness / depth)))
    if eddy:
        fields = turn_fields(turns, outer, width, spacing)
        proximity = (turn_lengths * fields ** 2).sum(axis=-1) * np.asarray(width) ** 3 / (12 * stack.sheet)
        resistance = resistance + omega ** 2 * proximity
    return resistance


def substrate_network(turns, outer, width, spacing, stack):
    """C_s, C_ox, R_Si and C_Si of eqs. (2) to (5), the latter three at each end of the spiral.

    The footprint l*w is shared between the two ends, as eqs. (4) and (5) and "Physical Modeling of
    Spiral Inductors on Silicon" (Yue and Wong) do, so C_ox is halved here as well.
    """
    length = 4 * turn_sides(turns, outer, width, spacing).sum(axis=-1)
    area = length * width
    conductance = 1 / (stack.resistivity * SUBSTRATE_DEPTH)
    capacitance = EPS_SILICON / SUBSTRATE_DEPTH
    c_s = EPS_OXIDE * turns * np.asarray(width) ** 2 / stack.underpass_gap
    c_ox = EPS_OXIDE * area / (2 * stack.height)
    r_si = 2 / (conductance * area)
    c_si = capacitance * area / 2
    return c_s, c_ox, r_si, c_si


def parallel_substrate(c_ox, r_si, c_si, frequency):
    """Parallel form R_p, C_p of the substrate branch, eqs. (11) and (12) of the paper, Section III."""
    omega = 2 * math.pi * frequency
    denominator = 1 + (omega * r_si * (c_si + c_ox)) ** 2
    r_p = denominator / (omega ** 2 * r_si * c_ox ** 2)
    c_p = (c_ox + omega ** 2 * r_si ** 2 * (c_si + c_ox) * c_si * c_ox) / denominator
    return r_p, c_p


def tank_figures(inductance, resistance, r_p, frequency):
    """L_tank and g_tank of two spirals in series, eqs. (13) and (14) of the paper, Section III."""
    omega = 2 * math.pi * frequency
    l_tank = 2 * inductance + (2 * resistance) ** 2 / (2 * omega ** 2 * inductance)
    g_tank = 1 / (2 * r_p) + 1 / (2 * resistance + omega ** 2 * (2 * inductance) ** 2 / (2 * resistance))
    return l_tank, g_tank


@dataclass
class Coil:
    turns: int
    outer: float
    width: float
    spacing: float
    inductance: float
    resistance: float
    c_s: float
    c_ox: float
    r_si: float
    c_si: float
    r_p: float
    c_p: float
    l_tank: float
    g_tank: float

    @property
    def merit(self):
        return (self.l_tank * self.g_tank) ** 2

    @property
    def quality(self):
        return 2 * math.pi * FREQUENCY * self.inductance / self.resistance

    @property
    def side_capacitance(self):
        """Coil capacitance seen by one side of the tank, the other end being the virtual ground."""
        return self.c_s + self.c_p

    @property
    def side_inductance(self):
        return 0.5 * self.l_tank


def evaluate(turns, outer, width, spacing, stack, frequency=FREQUENCY):
    """Every model figure for designs of one turn count."""
    inductance = wheeler_inductance(turns, outer, width, spacing)
    resistance = series_resistance(turns, outer, width, spacing, stack, frequency)
    c_s, c_ox, r_si, c_si = substrate_network(turns, outer, width, spacing, stack)
    r_p, c_p = parallel_substrate(c_ox, r_si, c_si, frequency)
    l_tank, g_tank = tank_figures(inductance, resistance, r_p, frequency)
    return dict(inductance=inductance, resistance=resistance, c_s=c_s, c_ox=c_ox, r_si=r_si, c_si=c_si,
                r_p=r_p, c_p=c_p, l_tank=l_tank, g_tank=g_tank)


# OPTIMISER
# Enumeration of the paper's Section III, binned by L_s.

def candidates(turns):
    outer, width, spacing = (grid.ravel() for grid in np.meshgrid(OUTER_GRID, WIDTH_GRID, SPACING_GRID,
                                                                   indexing="ij"))
    legal = (spacing >= np.where(width > WIDE_WIDTH, WIDE_SPACING, MIN_SPACING) - 1e-12)
    legal &= inner_length(turns, outer, width, spacing) > 0
    outer, width, spacing = outer[legal], width[legal], spacing[legal]
    inductance = wheeler_inductance(turns, outer, width, spacing)
    keep = (inductance >= CURVE_RANGE[0]) & (inductance < CURVE_RANGE[1])
    return outer[keep], width[keep], spacing[keep]


def optimise(stack, frequency=FREQUENCY):
    """Return the curve (bin centres, least merit per bin) and the best coil inside LS_WINDOW."""
    edges = np.arange(CURVE_RANGE[0], CURVE_RANGE[1] + 0.5 * CURVE_BIN, CURVE_BIN)
    best = np.full(len(edges) - 1, np.inf)
    chosen = None
    for turns in range(1, MAX_TURNS + 1):
        outer, width, spacing = candidates(turns)
        if outer.size == 0:
            continue
        figures = evaluate(turns, outer, width, spacing, stack, frequency)
        merit = (figures["l_tank"] * figures["g_tank"]) ** 2
        bins = np.digitize(figures["inductance"], edges) - 1
        valid = (bins >= 0) & (bins < best.size)
        np.minimum.at(best, bins[valid], merit[valid])

        window = (figures["inductance"] >= LS_WINDOW[0]) & (figures["inductance"] <= LS_WINDOW[1])
        if window.any():
            index = np.flatnonzero(window)[np.argmin(merit[window])]
            if chosen is None or merit[index] < chosen.merit:
                chosen = Coil(turns=turns, outer=float(outer[index]), width=float(width[index]),
                              spacing=float(spacing[index]),
                              **{key: float(value[index]) for key, value in figures.items()})
    if chosen is None:
        raise CoilError("no coil on the grid falls inside the L_s window")
    centres = 0.5 * (edges[:-1] + edges[1:])
    found = np.isfinite(best)
    return centres[found], best[found], chosen


# OUTPUT

def spice_model(coil):
    value = "{:.6g}".format
    lines = [
        "* Generated by model/coil.py from model/tank.toml and the kit's layer data. Do not edit.",
        f"* Each spiral: {coil.turns} turns, outer {coil.outer * 1e6:.1f} um, width {coil.width * 1e6:.1f} um, "
        f"spacing {coil.spacing * 1e6:.1f} um on TopMetal2, underpass on TopMetal1",
        f"* L_s {coil.inductance * 1e9:.4f} nH, R_s {coil.resistance:.4f} ohm and Q {coil.quality:.2f} at "
        f"{FREQUENCY / 1e9:g} GHz",
        f"* R_s follows the temperature with aluminium's {METAL_TC1:g} per kelvin from {METAL_TNOM:g} C, since the "
        "kit gives none for TopMetal2",
        ".subckt pll_coil p n sub",
        f".model pll_coil_metal r tc1={METAL_TC1:g} tnom={METAL_TNOM:g}",
    ]
    for section, (start, end) in enumerate((("p", "mid"), ("mid", "n")), start=1):
        lines += [
            f"* {start} to {end}",
            f"l{section} {start} s{section} {value(coil.inductance)}",
            f"r{section} s{section} {end} pll_coil_metal r={value(coil.resistance)}",
            f"cs{section} {start} {end} {value(coil.c_s)}",
        ]
        for end_name, node in (("a", start), ("b", end)):
            tap = f"x{section}{end_name}"
            lines += [
                f"cox{section}{end_name} {node} {tap} {value(coil.c_ox)}",
                f"rsi{section}{end_name} {tap} sub {value(coil.r_si)}",
                f"csi{section}{end_name} {tap} sub {value(coil.c_si)}",
            ]
    lines.append(".ends pll_coil")
    return "\n".join(lines) + "\n"


def plot_curve(path, centres, merits, coil, resistivity):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.axvspan(LS_WINDOW[0] * 1e9, LS_WINDOW[1] * 1e9, color="0.9", label="L_s window")
    axes.plot(centres * 1e9, merits * 1e24, color="tab:blue", lw=1.2,
              label=f"least per bin, {resistivity * 100:g} ohm cm")
    axes.plot(coil.inductance * 1e9, coil.merit * 1e24, "o", color="tab:red",
              label=f"chosen: {coil.turns} turns, {coil.outer * 1e6:.0f}/{coil.width * 1e6:.1f}/"
                    f"{coil.spacing * 1e6:.1f} um")
    axes.set_xlabel("L_s of each spiral (nH)")
    axes.set_ylabel("least L_tank² g_tank² at 5 GHz (ps²)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def report(coil, stack, ranges):
    rows = [
        f"kit: TopMetal2 {stack.thickness * 1e6:.2f} um thick at {stack.height * 1e6:.2f} um, "
        f"{stack.sheet * 1e3:.1f} mohm/sq; underpass gap {stack.underpass_gap * 1e6:.2f} um",
        f"coil: {coil.turns} turns, outer {coil.outer * 1e6:.1f} um, width {coil.width * 1e6:.1f} um, "
        f"spacing {coil.spacing * 1e6:.1f} um",
        f"coil: L_s {coil.inductance * 1e9:.4f} nH, R_s {coil.resistance:.3f} ohm, Q {coil.quality:.2f}, "
        f"L_tank^2 g_tank^2 {coil.merit * 1e24:.3f} ps^2 at {FREQUENCY / 1e9:g} GHz",
        f"coil: C_s {coil.c_s * 1e15:.2f} fF, C_ox {coil.c_ox * 1e15:.2f} fF, R_Si {coil.r_si:.1f} ohm, "
        f"C_Si {coil.c_si * 1e15:.2f} fF at each end; R_p {coil.r_p:.0f} ohm, "
        f"{coil.side_capacitance * 1e15:.1f} fF a side",
    ]
    for corner in CORNERS:
        low, high = ranges[corner]
        rows.append(f"range {corner}: {low / 1e9:.3f} to {high / 1e9:.3f} GHz")

    # A grid edge that is no layout rule means the grid, not the model, picked the coil
    if coil.spacing >= SPACING_GRID[-1] - 1e-12:
        rows.append("warning: the chosen spacing lies on the upper edge of the spacing grid")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.coil")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--tank", type=Path, default=TANK_FILE)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)

    try:
        tank = load_tank(args.tank)
        stack = kit_stack(args.pdk_root)
        centres, merits, coil = optimise(stack)
        ranges = check_range(tank, coil.side_inductance, coil.side_capacitance)
    except CoilError as error:
        print(f"coil: error: {error}", file=sys.stderr)
        return 1

    print(report(coil, stack, ranges))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(spice_model(coil))
    if args.plot:
        args.plot.parent.mkdir(parents=True, exist_ok=True)
        plot_curve(args.plot, centres, merits, coil, stack.resistivity)
    return 0


if __name__ == "__main__":
    sys.exit(main())
