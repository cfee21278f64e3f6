# Merged mask layers of a slice GDS across its hierarchy, printed as
# "name = value" lines for tests/build.test
import klayout.db as db

LAYERS = {"thickox": (44, 0), "psd": (14, 0), "nwell": (31, 0), "metal1": (8, 0)}

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()
print(f"bbox = {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
for name, (number, datatype) in LAYERS.items():
    index = layout.find_layer(number, datatype)
    if index is None:
        print(f"{name}_pieces = 0")
        continue
    region = db.Region(top.begin_shapes_rec(index)).merged()
    print(f"{name}_pieces = {region.count()}")
    for k, polygon in enumerate(region.each()):
        b = polygon.bbox().to_dtype(layout.dbu)
        print(f"{name}_{k} = {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} {polygon.num_points()}")
