# Picture of the drawn bipolar core for the design notes: klayout -zz -r doc/plot_core.py
import pya

cells = ["unit_array", "pnp_quad"]
png = "doc/core_layout.png"

# nwell, diffusion and tap, poly, li, metal 1 to 3
layers = [
    ((64, 20), 0xc8c8c8, 4),
    ((65, 20), 0x33a02c, 0),
    ((65, 44), 0x7fc97f, 0),
    ((66, 20), 0xe31a1c, 0),
    ((67, 20), 0x984ea3, 5),
    ((68, 20), 0x377eb8, 0),
    ((69, 20), 0xff7f00, 0),
    ((70, 20), 0xa65628, 0),
]

core = pya.Layout()
core.dbu = 0.001
top = core.create_cell("core")
x = 0.0
for name in cells:
    source = pya.Layout()
    source.read(f"build/layout/{name}.gds")
    cell = core.create_cell(name)
    cell.copy_tree(source.cell(name))
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(core, False)
view.clear_layers()
for (layer, datatype), color, pattern in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = top.dbbox()
view.save_image(png, 1200, int(1200 * box.height() / box.width()) + 20)
