"""Adds the rhigh layers that Magic leaves out of its GDS: EXTBlock (111/0) and nSD (7/0), each as the
resistor's poly and body (5/0, 128/0) grown by 0.18 um, as Magic's pSD, in every rhigh cell. Usage: rhigh_layers.py GDS"""
import sys
import klayout.db as db

path = sys.argv[1]
ly = db.Layout()
ly.read(path)
poly, body = ly.layer(5, 0), ly.layer(128, 0)
for name, (l, d) in (("nSD", (7, 0)), ("EXTBlock", (111, 0))):
    target = ly.layer(l, d)
    for cell in ly.each_cell():
        if cell.name.startswith("rhigh"):
            grown = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged().sized(180)
            cell.shapes(target).insert(grown)
ly.write(path)
