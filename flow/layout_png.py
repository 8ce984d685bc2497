"""Draws the logic's routed layout as a PNG with KLayout in batch (its Python module, $PYTHON_EXE).

    $PYTHON_EXE flow/layout_png.py build/flow/results/asap7/jarlo_ctrl/base/6_final.gds doc/jarlo_ctrl_layout.png

Reads the stock flow's final GDS (never committed: build/ only) with the platform's layer colours
(asap7.lyp under $FLOW_HOME), the routing layers M1-M6 and their vias, every level of the hierarchy, and
writes the PNG. `make flow-layout`
runs the flow and then this script; doc/jarlo_ctrl_layout.png is its output.
"""
import os
import sys

import klayout.db as kdb
import klayout.lay as klay


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py FINAL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    lyp = os.path.join(os.environ.get("FLOW_HOME", "/nonexistent"), "platforms/asap7/KLayout/asap7.lyp")
    for f in (gds, lyp):
        if not os.path.isfile(f):
            print(f"layout_png: missing {f}", file=sys.stderr)
            return 1
    view = klay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    # The routing: M1-M6 and their vias (ASAP7 layers 19-60, datatype 0); the front-end layers are hidden, as
    # their fill of the rows hides the wires.
    # One colour a metal (M1 blue, M2 red, M3 green, M4 orange, M5 cyan, M6 magenta), vias white.
    shown = {(19, 0): 0x3060ff, (20, 0): 0xff3030, (30, 0): 0x30d030, (40, 0): 0xffa020, (50, 0): 0x20e0e0,
             (60, 0): 0xe040e0, (21, 0): 0xffffff, (25, 0): 0xffffff, (35, 0): 0xffffff, (45, 0): 0xffffff,
             (55, 0): 0xffffff}
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current().dup()
        key = (lp.source_layer, lp.source_datatype)
        lp.visible = key in shown
        if key in shown:
            lp.fill_color = lp.frame_color = shown[key]
            lp.dither_pattern = 2
        view.set_layer_properties(it, lp)
        it.next()
    view.max_hier()
    view.zoom_fit()
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    if box.empty():
        print("layout_png: the top cell is empty", file=sys.stderr)
        return 1
    view.save_image(png, 800, int(800 * box.height() / box.width()))
    print(f"layout_png: {top.name} {box.width():.2f} x {box.height():.2f} um -> {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
