# ------------------------------------------------------------------------------
# plot_layout.py  PNG picture of a built layout
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG
import os
import struct
import sys
import zlib

import pya

WIDTH = 1200
LAYERS = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def add_comment(path, text):
    """Write a tEXt chunk after the PNG header, naming what made the picture."""
    data = open(path, "rb").read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end_of_header = 8 + 25
    open(path, "wb").write(data[:end_of_header] + chunk + data[end_of_header:])


def main():
    gds = globals().get("gds")
    png = globals().get("png")
    if not gds or not png or not os.path.isfile(gds):
        print(f"plot_layout: give -rd gds=EXISTING.gds -rd png=OUT.png (gds={gds})", file=sys.stderr)
        sys.exit(1)

    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.expandvars(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    add_comment(png, f"Made by layout/plot_layout.py from {os.path.basename(gds)}, the output of layout/ramp_source.tcl")
    print(f"wrote {png}, {WIDTH} x {height}")


main()
