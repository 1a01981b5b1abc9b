"""Run a plain deck body at one corner with the models and the leaf netlists in front of it."""

import argparse
import os
import sys

import spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cells", nargs="*", default=[])
    parser.add_argument("--include", nargs="*", default=[])
    parser.add_argument("--param", nargs="*", default=[], help="name=value, after the corner's own")
    args = parser.parse_args()

    os.environ["SIGNOFF_CORNER"] = args.corner
    body = open(args.deck).read()
    title = body.split("\n", 1)[0] if body.startswith("*") else "* deck"
    deck = "\n".join([title, spice.header(), spice.netlist(args.cells), spice.include(*args.include),
                      *(f".param {item}" for item in args.param), body, ".end", ""])
    name = os.path.splitext(os.path.basename(args.deck))[0]
    try:
        text = spice.run(deck, spice.workdir(name), name)
        for key, value in spice.measures(text).items():
            print(f"{key} = {value:.6g}")
    except spice.SimulationError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
