import datetime
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ["FLOW_HOME"]
RUN = os.path.join(ROOT, "build", "flow")
RESULTS = os.path.join(RUN, "results", "ihp-sg13g2", "touqgen_ctrl", "base")
LAYER_PROPERTIES = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "sg13g2.lyp")
SHOWN = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
PIXELS = 720

# klayout -rd gds=FILE -rd out=FILE overrides these
gds = globals().get("gds") or os.path.join(RESULTS, "6_final.gds")
out = globals().get("out") or os.path.join(ROOT, "doc", "plots", "controller_layout.png")

# RUN LABEL
stamp = datetime.datetime.fromtimestamp(os.path.getmtime(gds), datetime.timezone.utc)
label = "touqgen_ctrl, stock flow on ihp-sg13g2, run of %s UTC" % stamp.strftime("%Y-%m-%d %H:%M")
report = os.path.join(RUN, "report.log")
if os.path.exists(report):
    with open(report) as handle:
        figures = dict(re.findall(r"^(\w+) = (\S+)$", handle.read(), re.M))
    if {"cells", "setup_slack_ns", "hold_slack_ns", "route_violations"} <= figures.keys():
        label += "\n%s cells, setup slack %s ns, hold slack %s ns, %s routing violations" % (
            figures["cells"], figures["setup_slack_ns"], figures["hold_slack_ns"],
            figures["route_violations"])

# VIEW
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("no-stipple", "true")
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

for layer in view.each_layer():
    layer.visible = layer.name in tuple(name + ".drawing" for name in SHOWN)

# TITLE
# A ruler without ticks carries the label above the die, in screen pixels at any zoom.
box = view.active_cellview().cell.dbbox()
margin = 0.16 * box.height()
title = pya.Annotation()
title.p1 = pya.DPoint(box.left, box.top + 0.3 * margin)
title.p2 = pya.DPoint(box.right, box.top + 0.3 * margin)
title.style = pya.Annotation.StyleLine
title.fmt = label
title.outline = pya.Annotation.OutlineDiag
view.insert_annotation(title)

view.zoom_box(pya.DBox(box.left, box.bottom, box.right, box.top + margin))
os.makedirs(os.path.dirname(out), exist_ok=True)
view.save_image(out, PIXELS, PIXELS)
print("wrote %s (%d bytes)" % (out, os.path.getsize(out)))
