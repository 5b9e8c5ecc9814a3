import sys

import klayout.db as db

# width and height of each GDS's top cell in um, one line each: name width height
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{top.name} {box.width():.2f} {box.height():.2f}")
