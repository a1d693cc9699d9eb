import pya

from .common import LIBRARY, PIN, ceil_to, fail, label, layer, microns, place, positive_integers, rules

# the primitive's space from the bottom plate to the top plate's via stack, kept here so that
# both couple their plates alike outside the MIM
ROUTE_CLEARANCE = 3000
TIE_CLEARANCE = 1000


def check(case):
    name = case["name"]
    positive_integers(case, ("unit_width", "unit_length", "rows", "columns"))
    rule = rules()
    step = 2 * rule["GRID"]
    for key in ("unit_width", "unit_length"):
        value = case[key]
        if value < rule["MIM_a"]:
            fail(f"case {name}: {key} = {value} nm is below {rule['MIM_a']} nm, the least MIM width (MIM.a)")
        if value % step:
            fail(f"case {name}: {key} = {value} nm is not a multiple of {step} nm")
    area = case["unit_width"] * case["unit_length"]
    if area < rule["MIM_f"]:
        fail(f"case {name}: a unit of {area / 1e6:g} um2 is below {rule['MIM_f'] / 1e6:g} um2 (MIM.f)")


def widened(low, high):
    short = rules()["TM1_a"] - (high - low)
    if short <= 0:
        return low, high
    return low - short // 2, high + short - short // 2


def draw(layout, top, case):
    if abs(layout.dbu - 0.001) > 1e-12:
        fail(f"case {case['name']}: the layout's unit must be 1 nm, not {layout.dbu} um")
    w, l = case["unit_width"], case["unit_length"]
    rows, columns = case["rows"], case["columns"]
    parameters = {"w": microns(w), "l": microns(l)}
    rule = rules()
    step = 2 * rule["GRID"]
    metal5 = layer(layout, "Metal5")
    topmetal1 = layer(layout, "TopMetal1")

    # units at the primitive's pitch
    unit = place(layout, top, "cmim", parameters)
    drawn = unit.bbox_per_layer(topmetal1)
    if drawn.empty():
        fail(f"case {case['name']}: the kit's cmim of {parameters} has no TopMetal1")
    x0, x1 = widened(drawn.left, drawn.right)
    y0, y1 = widened(drawn.bottom, drawn.top)
    pitch_x = w + ceil_to(max(rule["MIM_b"], rule["TM1_b"] - 2 * x0, rule["MIM_e"] - x0), step)
    pitch_y = l + ceil_to(max(rule["MIM_b"], rule["TM1_b"] - 2 * y0, rule["MIM_e"] - y0), step)

    def plate(r, c):
        return pya.Box(c * pitch_x + x0, r * pitch_y + y0, c * pitch_x + x1, r * pitch_y + y1)

    for r in range(rows):
        for c in range(columns):
            if r or c:
                top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(c * pitch_x, r * pitch_y)))
            if (x1 - x0, y1 - y0) != (drawn.width(), drawn.height()):
                top.shapes(topmetal1).insert(plate(r, c))

    # bottom plates joined
    margin = rule["MIM_c"]
    sheet = pya.Box(-margin, -margin, (columns - 1) * pitch_x + w + margin, (rows - 1) * pitch_y + l + margin)
    top.shapes(metal5).insert(sheet)

    # top plate straps, along every row and up the last column
    half = rule["TM1_a"] // 2
    for r in range(rows):
        for c in range(columns - 1):
            y = plate(r, c).center().y
            top.shapes(topmetal1).insert(pya.Box(plate(r, c).right, y - half, plate(r, c + 1).left, y + half))
    for r in range(rows - 1):
        x = plate(r, columns - 1).center().x
        top.shapes(topmetal1).insert(pya.Box(x - half, plate(r, columns - 1).top, x + half, plate(r + 1, columns - 1).bottom))

    # plates down to metal1 through the kit's via stacks
    outlet = plate(rows // 2, columns - 1)
    y = outlet.center().y
    stack = {"b_layer": "Metal1", "vn_columns": 2, "vn_rows": 2, "vt1_columns": 1, "vt1_rows": 1}
    plus = layout.create_cell("via_stack", LIBRARY, stack | {"t_layer": "TopMetal1"})
    minus = layout.create_cell("via_stack", LIBRARY, stack | {"t_layer": "Metal5"})
    if plus is None or minus is None:
        fail(f"{LIBRARY} gave no via_stack cell")
    plus_x = sheet.right + ROUTE_CLEARANCE + plus.bbox_per_layer(metal5).width() // 2
    minus_x = sheet.left - minus.bbox_per_layer(metal5).width() // 2
    top.insert(pya.CellInstArray(plus.cell_index(), pya.Trans(plus_x, y)))
    top.insert(pya.CellInstArray(minus.cell_index(), pya.Trans(minus_x, y)))
    top.shapes(topmetal1).insert(pya.Box(outlet.right, y - half, plus_x + half, y + half))

    # substrate tie
    tie = layout.create_cell("ptap1", LIBRARY, {})
    if tie is None:
        fail(f"{LIBRARY} gave no ptap1 cell")
    tie_box = tie.bbox()
    tie_x = minus_x - minus.bbox().width() // 2 - TIE_CLEARANCE - tie_box.right
    top.insert(pya.CellInstArray(tie.cell_index(), pya.Trans(tie_x, sheet.bottom - tie_box.bottom)))

    # ports on metal1 in the top cell
    metal1 = layer(layout, "Metal1")
    label(layout, top, "PLUS", plus.bbox_per_layer(metal1).moved(plus_x, y))
    label(layout, top, "MINUS", minus.bbox_per_layer(metal1).moved(minus_x, y))
    tie_pin = tie.bbox_per_layer(layer(layout, "Metal1", PIN))
    label(layout, top, "B", tie_pin.moved(tie_x, sheet.bottom - tie_box.bottom))

    return f"cmim {parameters} x {rows * columns} at {pitch_x} x {pitch_y} nm"
