# Generates doc/lahm_core.png from the drawn core (make layout-plot).
# Run as: klayout -zz -rd gds=build/layout/lahm_core.gds -rd png=doc/lahm_core.png -r doc/plot_core.py

import os
import sys

import pya

WIDTH, HEIGHT = 1400, 500

if not os.path.isfile(gds):  # noqa: F821 (given with -rd)
    print(f"plot_core.py: {gds}: no such layout", file=sys.stderr)  # noqa: F821
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# drawing layers only, from the diffusion up to the mim
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20)}
colours = {(65, 20): 0x2ca02c, (66, 20): 0xd62728, (67, 20): 0x9467bd, (68, 20): 0x1f77b4,
           (69, 20): 0xff7f0e, (70, 20): 0x17becf, (71, 20): 0x8c564b, (89, 44): 0xe377c2,
           (64, 20): 0xbcbd22}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in shown
    if key in colours:
        properties.fill_color = colours[key]
        properties.frame_color = colours[key]
        properties.dither_pattern = 5
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
try:
    view.save_image(png, WIDTH, HEIGHT)  # noqa: F821
except RuntimeError as error:
    print(f"plot_core.py: cannot write {png}: {error}", file=sys.stderr)  # noqa: F821
    sys.exit(1)
print(f"wrote {png}")  # noqa: F821
