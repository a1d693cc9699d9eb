import functools
import re
import sys
from decimal import Decimal
from pathlib import Path

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
TECH = Path(__file__).resolve().parents[2] / "src" / "tech" / "sg13g2.rs"

# datatypes of pin shapes and their labels
PIN = 2
TEXT = 25


def fail(message):
    print(f"pcell_twins: {message}", file=sys.stderr)
    sys.exit(1)


def microns(nanometres):
    return format(Decimal(nanometres) / 1000, "f") + "u"


def positive_integers(case, keys):
    for key in keys:
        value = case.get(key)
        if type(value) is not int or value <= 0:
            fail(f"case {case['name']}: {key} must be a positive integer, got {value!r}")


def place(layout, top, pcell, parameters, trans=None):
    import pya

    device = layout.create_cell(pcell, LIBRARY, parameters)
    if device is None:
        fail(f"{LIBRARY} gave no {pcell} cell")
    top.insert(pya.CellInstArray(device.cell_index(), trans or pya.Trans()))
    return device


# technology file
@functools.cache
def technology():
    # rule values and layer numbers live once, in the crate's technology file
    try:
        text = TECH.read_text()
    except OSError as error:
        fail(f"cannot read rule values from {TECH.name}: {error.strerror}")
    rules = {
        name: int(value.replace("_", ""))
        for name, value in re.findall(r"pub const (\w+): (?:Nm|i128|u32) = ([0-9_]+);", text)
    }
    layers = {name: int(number) for name, number in re.findall(r"Layer::(\w+) => (\d+),", text)}
    return rules, layers


def rules():
    return technology()[0]


def layer(layout, name, purpose=0):
    return layout.layer(technology()[1][name], purpose)


def find_layer(layout, name, purpose=0):
    return layout.find_layer(technology()[1][name], purpose)


# geometry helpers
def ceil_to(value, step):
    return -(-value // step) * step


def fit(low, high, width):
    # inner edge grown to whole contact pitches, as the primitive's ring
    rule = rules()
    pitch = rule["Cnt_a"] + rule["Cnt_b"]
    extra = -(high - low + width) % pitch
    before = extra // (2 * rule["GRID"]) * rule["GRID"]
    return low - before, high + extra - before


def ring_centres(left, bottom, right, top):
    # contacts on the centre line, one on each corner
    rule = rules()
    pitch = rule["Cnt_a"] + rule["Cnt_b"]
    points = []
    for k in range((right - left) // pitch + 1):
        x = left + k * pitch
        points += [(x, bottom), (x, top)]
    for k in range(1, (top - bottom) // pitch):
        y = bottom + k * pitch
        points += [(left, y), (right, y)]
    return points


def ring_sides(inner, outer):
    import pya

    return [
        pya.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        pya.Box(outer.left, inner.top, outer.right, outer.top),
        pya.Box(outer.left, inner.bottom, inner.left, inner.top),
        pya.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def region(layout, cell, name):
    import pya

    return pya.Region(cell.begin_shapes_rec(layer(layout, name)))


def boxes(layout, cell, name):
    return [polygon.bbox() for polygon in region(layout, cell, name).each()]


def bound(layout, cell, name):
    return region(layout, cell, name).bbox()


def label(layout, top, name, box, on="Metal1"):
    import pya

    top.shapes(layer(layout, on, PIN)).insert(box)
    top.shapes(layer(layout, on, TEXT)).insert(pya.Text(name, pya.Trans(box.center().x, box.center().y)))
