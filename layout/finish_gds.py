"""Add the EXTBlock layer that Magic leaves off its rppd resistors."""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()

    # The kit's own resistor cell draws EXTBlock over the whole pSD of the body and heads.
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if body.is_empty():
        sys.exit(f"{source}: no PolyRes, so no rppd to mark")
    block = psd.interacting(body)
    if block.count() != body.merged().count():
        sys.exit(f"{source}: {block.count()} pSD regions for {body.merged().count()} resistor bodies")
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
