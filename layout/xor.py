# ==============================================================================
# xor.py  Geometry XOR of the named cells of two GDS files of the core
# ==============================================================================
# Run as klayout -zz -r layout/xor.py -rd a=OLD.gds -rd b=NEW.gds -rd cells=bias,banktank
# Each named cell is flattened in both files and XORed layer by layer. It prints
# one line a cell, "equal" or the layers that differ with their area, and exits 1
# if a cell is missing from a file or any cell differs.

import sys

import klayout.db as db

a = globals().get("a")
b = globals().get("b")
cells = globals().get("cells")
if not a or not b or not cells:
    raise SystemExit("xor.py: give -rd a=FILE -rd b=FILE -rd cells=NAME,NAME")

layouts = []
for path in (a, b):
    layout = db.Layout()
    layout.read(path)
    layouts.append(layout)

failed = False
for name in cells.split(","):
    tops = [layout.cell(name) for layout in layouts]
    if None in tops:
        print(f"{name}: missing from {a if tops[0] is None else b}")
        failed = True
        continue
    keys = set()
    for layout in layouts:
        keys |= {(info.layer, info.datatype) for info in layout.layer_infos()}
    diffs = []
    for layer, datatype in sorted(keys):
        regions = []
        for layout, top in zip(layouts, tops):
            index = layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(top.begin_shapes_rec(index))
            regions.append(region.merged())
        xor = regions[0] ^ regions[1]
        if not xor.is_empty():
            diffs.append(f"{layer}/{datatype} {xor.area() * layouts[0].dbu ** 2:.3f} um2")
    if diffs:
        failed = True
        print(f"{name}: differs on " + ", ".join(diffs))
    else:
        print(f"{name}: equal")

sys.exit(1 if failed else 0)
