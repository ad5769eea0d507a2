import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)

# rppd bodies under their salicide block
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        body = db.Region(cell.shapes(salblock))
        cell.shapes(extblock).insert(body)

layout.write(sys.argv[1])
