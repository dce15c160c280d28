"""Add EXTBlock (111/0) to the rppd cells of a GDS written by Magic, which leaves it out."""
import sys
import klayout.db as db

path = sys.argv[1]
ly = db.Layout()
ly.read(path)
poly = ly.layer(5, 0)
body = ly.layer(128, 0)
ext = ly.layer(111, 0)
grow = int(round(0.18 / ly.dbu))
gap = int(round(0.155 / ly.dbu))
# cover each resistor's poly 0.18 um around, as the kit's own rppd cell does, closing gaps under 0.31 um
for cell in ly.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged()
    cell.shapes(ext).insert(region.sized(grow).sized(gap).sized(-gap))
ly.write(path)
