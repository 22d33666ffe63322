# Picture of a layout, run as: klayout -zz -rd gds=IN.gds -rd png=OUT.png -r scripts/layout/snapshot.py

import os
import struct
import sys
import zlib

import pya

source = globals().get("gds", "build/layout/tlcore.gds")
target = globals().get("png", "doc/tlcore_layout.png")
if not os.path.isfile(source):
    print(f"snapshot: no layout at {source}", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(source, "sg13g2", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# height follows the layout's aspect unless given
width = int(globals().get("width", "900"))
extent = view.active_cellview().cell.dbbox()
height = int(globals().get("height", round(width * extent.height() / extent.width() * 1.1)))
view.save_image_with_options(target, width, height, 0, 0, 0, pya.DBox(), False)
# say in the PNG itself where it comes from, as a tEXt chunk after IHDR
comment = b"Comment\x00Written by scripts/layout/snapshot.py (make layout-png) from " + source.encode()
chunk = struct.pack(">I", len(comment)) + b"tEXt" + comment + struct.pack(">I", zlib.crc32(b"tEXt" + comment))
with open(target, "rb") as handle:
    image = handle.read()
with open(target, "wb") as handle:
    handle.write(image[:33] + chunk + image[33:])
print(f"snapshot: {target}, {os.path.getsize(target)} bytes")
