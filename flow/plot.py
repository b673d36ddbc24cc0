# klayout -zz -r flow/plot.py: the routed controller as a PNG
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.environ.get("FLOW_WORK", os.path.join(ROOT, "build", "flow"))
GDS = os.path.join(WORK, "results", "ihp-sg13g2", "fostile_logic", "base", "6_final.gds")
LYP = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")
PNG = os.path.join(ROOT, "doc", "controller_layout.png")
SIZE = 700


def main():
    if not os.path.exists(GDS):
        raise SystemExit("no final GDS at %s: run flow/run.sh first" % GDS)
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(PNG, int(SIZE * box.width() / box.height()), SIZE)
    print("controller_layout.png: %.1f x %.1f um" % (box.width(), box.height()))


main()
