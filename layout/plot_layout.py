# ------------------------------------------------------------------------------
# plot_layout.py  PNG picture of a built layout
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG [-rd label=TEXT]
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
    view.set_config("ruler-color", "#000000")

    # Caption under the layout, naming the run whose GDS it is
    box = view.cellview(0).layout().top_cell().dbbox()
    label = globals().get("label")
    if label:
        caption = pya.Annotation()
        caption.p1 = caption.p2 = pya.DPoint(box.left + 0.01 * box.width(), box.bottom - 0.03 * box.height())
        caption.fmt = label
        caption.style = pya.Annotation.StyleLine
        caption.outline = pya.Annotation.OutlineDiag
        caption.main_xalign = pya.Annotation.AlignLeft
        view.insert_annotation(caption)
        box.bottom -= 0.06 * box.height()
    view.zoom_box(box.enlarged(0.01 * box.width(), 0.01 * box.height()))

    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    add_comment(png, f"Made by layout/plot_layout.py from {os.path.basename(gds)}, the output of layout/ramp_source.tcl")
    print(f"wrote {png}, {WIDTH} x {height}")


main()
