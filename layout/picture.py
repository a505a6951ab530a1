# ------------------------------------------------------------------------------------------
# picture.py: PNG of the drawn core for the documents
# ------------------------------------------------------------------------------------------
# Run by klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG

import os

import pya

# Metal and device layers only, so that the picture stays small
SHOWN = {
    (64, 20): "#2e8b57",   # nwell
    (65, 20): "#6b8e23",   # diffusion
    (66, 20): "#c83232",   # poly
    (67, 20): "#8c64c8",   # li
    (68, 20): "#3264c8",   # metal 1
    (69, 20): "#c832c8",   # metal 2
    (70, 20): "#32c8c8",   # metal 3
    (71, 20): "#c8a032",   # metal 4
    (89, 44): "#505050",   # capm
}

view = pya.LayoutView()
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in SHOWN.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 1000)
if os.path.getsize(png) > 200_000:
    raise SystemExit(f"{png} is larger than 200 kB")
