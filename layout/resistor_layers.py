# ----------------------------------------------------------------------------
# resistor_layers.py  nSD and EXTBlock over the rhigh bodies
# ----------------------------------------------------------------------------
# Magic writes the rhigh body (128/0) without the nSD (7/0) and EXTBlock
# (111/0) layers that the kit's rules and LVS need, so they are added over
# it, grown by 0.18 um.
import sys

import klayout.db as db

BODY  = (128, 0)
ADDED = [(7, 0), (111, 0)]
GROW  = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    body = db.Region(top.begin_shapes_rec(layout.layer(*BODY)))
    if body.is_empty():
        print(f"resistor_layers: no rhigh body in {path}", file=sys.stderr)
        return 1
    grown = body.sized(round(GROW / layout.dbu))
    for layer in ADDED:
        top.shapes(layout.layer(*layer)).insert(grown)
    layout.write(path)
    print(f"resistor_layers: {body.count()} rhigh bodies marked in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
