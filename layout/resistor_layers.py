# ------------------------------------------------------------------
# resistor_layers.py   adds EXTBlock and nSD to Magic's resistors
# ------------------------------------------------------------------
"""Magic's IHP generators draw rppd and rhigh without EXTBlock (111/0), and
rhigh without nSD (7/0). Both are added here as the kit's own cells draw them:
EXTBlock over the resistor's pSD and SalBlock, nSD equal to the rhigh's pSD."""

import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def main(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"resistor_layers.py: cannot read {path}: {error}")

    psd = layout.layer(*PSD)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)

    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        implant = db.Region(cell.shapes(psd))
        body = implant + db.Region(cell.shapes(salblock))
        if implant.is_empty():
            sys.exit(f"resistor_layers.py: {cell.name} has no pSD")
        cell.shapes(extblock).insert(body.merged())
        if kind == "rhigh":
            cell.shapes(nsd).insert(implant.merged())
        marked += 1

    layout.write(path)
    print(f"resistor_layers.py: {marked} resistor cells marked in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: resistor_layers.py GDS")
    main(sys.argv[1])
