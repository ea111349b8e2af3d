import sys

import klayout.db as db
import klayout.lay as lay
import numpy as np

# metal and cap layers only, each filled at part opacity so that widths and crossings read
LAYERS = [
    ((8, 0), "#3070ff", "Metal1"),
    ((10, 0), "#20b050", "Metal2"),
    ((30, 0), "#e08020", "Metal3"),
    ((50, 0), "#c040c0", "Metal4"),
    ((67, 0), "#909090", "Metal5"),
    ((126, 0), "#805020", "TopMetal1"),
    ((36, 0), "#d03030", "MIM"),
]
OPACITY = 0.45
WIDTH = 1000


def colour(text):
    return np.array([int(text[k:k + 2], 16) for k in (1, 3, 5)], float)


source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
box = top.dbbox()
pitch = max(box.width(), box.height()) / WIDTH
columns, rows = int(box.width() / pitch) + 1, int(box.height() / pitch) + 1
origin = db.Point(int(box.left / layout.dbu), int(box.bottom / layout.dbu))
step = int(pitch / layout.dbu)

image = np.full((rows, columns, 3), 255.0)
for (layer, datatype), hue, _ in LAYERS:
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    region = db.Region(top.begin_shapes_rec(index)).merged()
    covered = np.array(region.rasterize(origin, db.Vector(step, step), columns, rows), float) / step ** 2
    alpha = OPACITY * np.clip(covered, 0, 1)[:, :, None]
    image = image * (1 - alpha) + colour(hue) * alpha

# rows run upwards in the raster and downwards in the picture
picture = lay.PixelBuffer(columns, rows)
for y, line in enumerate(image[::-1].astype(int)):
    for x, (red, green, blue) in enumerate(line):
        picture.set_pixel(x, y, int(0xff000000 | (red << 16) | (green << 8) | blue))
picture.write_png(target)
