"""Each bit's step of pll_bank alone at 5 GHz, against bit 4's sixteenth, on the netlist the benches simulate."""

import sys

import spice

CODES = (0, 1, 2, 4, 8, 16)


def deck():
    lines = ["* pll_bank step of each bit", spice.header(), spice.netlist(["pll_bank"]),
             ".param vcm={0.42*vdd}", "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 0"]
    for code in CODES:
        lines += [f"vp{code} p{code} 0 dc {{vcm}} ac 0.5", f"vn{code} n{code} 0 dc {{vcm}} ac 0.5 180"]
        pins = []
        for bit in (4, 3, 2, 1, 0):
            lines.append(f"r{code}_{bit} {'high' if (code >> bit) & 1 else 'low'} band{code}_{bit} 1k")
            pins.append(f"band{code}_{bit}")
        lines.append(f"x{code} vdd 0 p{code} n{code} {' '.join(pins)} pll_bank")
    lines += [".control", "set num_threads=1", "ac lin 1 5e9 5e9"]
    lines += [f"let c{code} = -1e15*imag(i(vp{code}))/(2*pi*5e9)\nprint c{code}" for code in CODES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        found = spice.measures(spice.run(deck(), spice.workdir("bank_steps"), "bank_steps"))
        values = {code: found[f"c{code}"] for code in CODES}
    except (spice.SimulationError, KeyError) as error:
        sys.exit(f"bank steps: {error}")
    unit = (values[16] - values[0]) / 16
    print(f"c_off_ff = {values[0]:.2f}")
    for code in CODES[1:]:
        step = values[code] - values[0]
        print(f"step_{code}_ff = {step:.2f}")
        print(f"weight_{code} = {step / unit / code:.3f}")


if __name__ == "__main__":
    main()
