import pya

# run as: klayout -zz -r layout/pz_slice_png.py -rd source=GDS -rd target=PNG
layers = {
    (1, 0): "#30a030", (5, 0): "#d02020", (8, 0): "#2040c0", (10, 0): "#c0a000",
    (30, 0): "#00a0a0", (50, 0): "#a000a0", (67, 0): "#806040", (36, 0): "#ff8000",
    (126, 0): "#404040", (31, 0): "#c0c0ff",
}
view = pya.LayoutView()
view.load_layout(source, 0)
view.clear_layers()
for (layer, datatype), color in layers.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = int(color[1:], 16)
    node.frame_color = int(color[1:], 16)
    node.dither_pattern = 5 if layer not in (31, 126) else 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(target, 700, 2400)
