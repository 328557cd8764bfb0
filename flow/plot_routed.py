# ------------------------------------------------------------------------------
# plot_routed.py  PNG picture of the routed controller
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r flow/plot_routed.py -rd run=WORK_HOME -rd png=PNG [-rd label=TEXT]
import os
import sys
import time

import pya

WIDTH = 900
LAYERS = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"
RESULTS = "results/sky130hd/pyramp_ctrl/base"
ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main():
    run = globals().get("run")
    png = globals().get("png")
    gds = os.path.join(run or "", RESULTS, "6_final.gds")
    if not run or not png or not os.path.isfile(gds):
        print(f"plot_routed: give -rd run=FLOW_WORK_HOME -rd png=OUT.png (no {gds})", file=sys.stderr)
        sys.exit(1)

    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.expandvars(LAYERS))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("no-stipple", "true")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")

    # Metal only, because the cells' own layers hide the routing at this size
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in ROUTING
        layers.next()

    # Caption under the die
    box = view.cellview(0).layout().top_cell().dbbox()
    made = time.strftime("%Y-%m-%d %H:%M", time.localtime(os.path.getmtime(gds)))
    caption = pya.Annotation()
    caption.p1 = caption.p2 = pya.DPoint(box.left + 0.02 * box.width(), box.bottom - 0.03 * box.height())
    # The run is named by the project's own path to it where given (-rd label=...)
    caption.fmt = f"pyramp_ctrl routed, {globals().get('label') or os.path.normpath(run)}, {made}"
    caption.style = pya.Annotation.StyleLine
    caption.outline = pya.Annotation.OutlineDiag
    caption.main_xalign = pya.Annotation.AlignLeft
    view.insert_annotation(caption)

    frame = box.enlarged(0.02 * box.width(), 0.02 * box.height())
    frame.bottom -= 0.06 * box.height()
    view.zoom_box(frame)
    height = int(WIDTH * frame.height() / frame.width())
    view.save_image(png, WIDTH, height)
    print(f"wrote {png}, {WIDTH} x {height}, from {gds}")


main()
