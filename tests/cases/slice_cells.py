# Instances of each cell in the top cell of a slice GDS, a line each, for
# tests/build.test
import klayout.db as db

layout = db.Layout()
layout.read(gds)
counts = {}
for instance in layout.top_cell().each_inst():
    counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
for name in sorted(counts):
    print(name, counts[name])
