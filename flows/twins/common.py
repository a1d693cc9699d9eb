import sys
from decimal import Decimal

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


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
