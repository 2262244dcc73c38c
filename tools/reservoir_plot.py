# klayout -zz -rd folder=build/signoff/adc/spec/convert/typ -rd output=doc/reservoir.png -r tools/reservoir_plot.py
# reservoir after apply per coarse code, tables cleared and trimmed, from the convert bench's passes
import pya

vref = 0.9


def after_apply(path):
    levels = {}
    with open(path) as records:
        for line in records:
            fields = line.split()
            if len(fields) != 11:
                raise SystemExit(f"{path}: garbled record '{line.strip()}'")
            if int(fields[0]) < 2:
                continue
            levels[int(fields[2])] = 1e3 * (vref + float(fields[7]))
    if sorted(levels) != list(range(16)):
        raise SystemExit(f"{path}: coarse codes {sorted(levels)}, not 0 to 15")
    return [levels[code] for code in range(16)]


cleared = after_apply(f"{folder}/trim_cleared/conversions.txt")
trimmed = after_apply(f"{folder}/trim_final/conversions.txt")

# drawn as a layout and rendered by a layout view, because the text of a plain QPainter needs fonts
# that a batch klayout does not load; one layout unit is 1/100 of a coarse code or 1 uV
layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell("plot")
frame = layout.layer(1, 0)
grid = layout.layer(2, 0)
red = layout.layer(3, 0)
blue = layout.layer(4, 0)
labels = layout.layer(5, 0)
low = int(min(cleared + trimmed)) - 2
high = int(max(cleared + trimmed)) + 3
xscale = 1000
yscale = 9000 / (high - low)


def at(code, millivolts):
    return pya.Point(int(code * xscale), int((millivolts - low) * yscale))


def below(code, millivolts, offset):
    return pya.Trans(at(code, millivolts) + pya.Vector(0, offset))


cell.shapes(frame).insert(pya.Path([at(0, high), at(0, low), at(15, low), at(15, high), at(0, high)], 10))
for millivolts in range(low, high + 1, max(1, (high - low) // 6)):
    cell.shapes(grid).insert(pya.Path([at(0, millivolts), at(15, millivolts)], 10))
    cell.shapes(labels).insert(pya.Text(f"{millivolts}", pya.Trans(at(-1.2, millivolts))))
for code in range(0, 16, 3):
    cell.shapes(labels).insert(pya.Text(str(code), below(code - 0.1, low, -700)))
cell.shapes(labels).insert(pya.Text("coarse code", below(6.5, low, -1500)))
cell.shapes(labels).insert(pya.Text("vres after apply, mV: cleared (red), trimmed (blue)", below(0.5, high, 700)))
for values, layer in ((cleared, red), (trimmed, blue)):
    cell.shapes(layer).insert(pya.Path([at(code, values[code]) for code in range(16)], 60))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "0.5")
view.set_config("grid-visible", "false")
view.set_config("grid-show-ruler", "false")
index = view.show_layout(layout, False)
for layer, colour, width in ((1, 0x000000, 1), (2, 0xc8c8c8, 1), (3, 0xc81e1e, 2), (4, 0x1e1ec8, 2), (5, 0x000000, 1)):
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/0@{index + 1}"
    properties.frame_color = colour
    properties.fill_color = colour
    properties.dither_pattern = 1
    properties.width = width
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_box(pya.DBox(-2.0, -2.2, 16.0, 10.2))
view.save_image(output, 640, 420)
