"""The filled row as GDS: each instance of the dump placed from its cell's own GDS.

    $PYTHON_EXE row/gds.py DUMP CELLS_FOLDER OUT.gds
"""

import sys

import klayout.db as kdb

ORIENTS = {"R0": (0, False), "R180": (2, False), "MX": (0, True), "MY": (2, True)}


def fail(message):
    print(f"row: {message}", file=sys.stderr)
    sys.exit(2)


def read_dump(path):
    row = None
    insts = []
    ended = False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "row" and len(fields) == 7:
                row = [int(value) for value in fields[1:]]
            elif fields[0] == "inst" and len(fields) == 8:
                name, master, x, y, orient = fields[1:6]
                if orient not in ORIENTS:
                    fail(f"{path}:{number}: orientation {orient} is not R0, R180, MX or MY")
                insts.append((name, master, int(x), int(y), orient))
            elif fields == ["end"]:
                ended = True
            else:
                fail(f"{path}:{number}: garbled line '{line.strip()}'")
    if row is None or not insts or not ended:
        fail(f"{path}: no row, no instance or no end line")
    return row, insts


def main(argv):
    if len(argv) != 4:
        fail("usage: gds.py DUMP CELLS_FOLDER OUT.gds")
    dump, folder, out = argv[1:]
    row, insts = read_dump(dump)
    units = row[5]

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ROW")
    masters = {}
    for name, master, x, y, orient in insts:
        if master not in masters:
            source = kdb.Layout()
            path = f"{folder}/{master}/{master}.gds"
            try:
                source.read(path)
            except RuntimeError as error:
                fail(f"{path}: {error}")
            cell = source.cell(master)
            if cell is None:
                fail(f"{path} has no cell {master}")
            target = layout.create_cell(master)
            target.copy_tree(cell)
            masters[master] = target
        rotation, mirror = ORIENTS[orient]
        shift = kdb.DVector(x / units, y / units)
        top.insert(kdb.DCellInstArray(masters[master].cell_index(),
                                      kdb.DTrans(rotation, mirror, shift)))
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv)
