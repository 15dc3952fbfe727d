# ------------------------------------------------------------------
# extblock.py   add EXTBlock over rppd SalBlock in Magic GDS
# ------------------------------------------------------------------

# Magic writes rppd without EXTBlock (111/0), and the kit's LVS then
# sees no resistor. Every SalBlock (28/0) shape is copied to EXTBlock.
# Only rppd cells carry SalBlock in these layouts.

import sys

import klayout.db as db

SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(paths):
    for path in paths:
        layout = db.Layout()
        layout.read(path)
        source = layout.find_layer(*SALBLOCK)
        if source is None:
            continue
        target = layout.layer(*EXTBLOCK)
        for cell in layout.each_cell():
            for shape in cell.shapes(source).each():
                cell.shapes(target).insert(shape)
        layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1:])
