# Magic leaves EXTBlock (111/0) out of the rppd cells it writes, so the resistor
# bodies are no devices to the kit's decks, and a cell written by an earlier
# 'gds write' of the same session comes out of the next one without its pSD (14/0).
# Both are drawn here as the kit's cifout rules do: the resistor's poly and body
# grown by 0.18 um.
# klayout -b -r layout/extblock.py -rd gds=FILE rewrites FILE in place.
import klayout.db as db

layout = db.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(body))
    cover = region.merged().sized(180).merged()
    for layer in (layout.layer(111, 0), layout.layer(14, 0)):
        present = db.Region(cell.shapes(layer))
        cell.shapes(layer).clear()
        cell.shapes(layer).insert((present + cover).merged())
    count += 1
if count == 0:
    raise RuntimeError(f"{gds}: no rppd cell")
layout.write(gds)
