from .common import (
    PIN,
    TEXT,
    ceil_to,
    fail,
    find_layer,
    fit,
    layer,
    microns,
    place,
    positive_integers,
    ring_centres,
    rules,
)

PCELLS = {
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
}

STRAPS = {
    None: ("S", "D"),
    "source_metal1": ("S", "D"),
    "drain_metal1": ("D", "S"),
}


def check(case):
    if case.get("device") not in PCELLS:
        fail(f"case {case['name']}: unknown device {case.get('device')!r}")
    positive_integers(case, ("finger_width", "length", "fingers"))
    if case.get("straps") not in STRAPS:
        fail(f"case {case['name']}: straps must be source_metal1 or drain_metal1, got {case.get('straps')!r}")


def contact_row(rules, low, high, across, enclosure):
    pitch = rules["Cnt_a"] + rules["Cnt_b"]
    count = max((high - low - 2 * enclosure + rules["Cnt_b"]) // pitch, 0)
    span = count * pitch - rules["Cnt_b"]
    start = low + (high - low - span) // 2
    return [(start + i * pitch, across) for i in range(count)]


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.rules = rules()

    def box(self, name, x0, y0, x1, y1, purpose=0):
        import pya

        self.top.shapes(layer(self.layout, name, purpose)).insert(pya.Box(x0, y0, x1, y1))

    def contact(self, x, y):
        side = self.rules["Cnt_a"]
        self.box("Cont", x, y, x + side, y + side)

    def pin(self, name, on, x0, y0, x1, y1):
        import pya

        self.box(on, x0, y0, x1, y1, PIN)
        text = pya.Text(name, pya.Trans((x0 + x1) // 2, (y0 + y1) // 2))
        self.top.shapes(layer(self.layout, on, TEXT)).insert(text)


def pcell_shapes(layout, pcell, name):
    index = find_layer(layout, name)
    if index is None:
        return []
    boxes = (shape.bbox() for shape in pcell.shapes(index).each())
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def read_device(layout, pcell, case):
    # the wiring follows the PCell's own gates and diffusion stripes
    fingers = case["fingers"]
    gates = pcell_shapes(layout, pcell, "GatPoly")
    stripes = pcell_shapes(layout, pcell, "Metal1")
    contacts = pcell_shapes(layout, pcell, "Cont")
    activ = pcell_shapes(layout, pcell, "Activ")
    if len(gates) != fingers or any(gate[2] - gate[0] != case["length"] for gate in gates):
        fail(f"case {case['name']}: the PCell drew {len(gates)} gates, not {fingers} of length {case['length']}")
    if len(stripes) != fingers + 1 or not contacts or not activ:
        fail(f"case {case['name']}: the PCell drew {len(stripes)} Metal1 stripes, not {fingers + 1}")
    first = [contact for contact in contacts if contact[0] >= stripes[0][0] and contact[2] <= stripes[0][2]]
    return {
        "gates": [gate[0] for gate in gates],
        "stripes": [stripe[0] for stripe in stripes],
        "top": max(stripe[3] for stripe in stripes),
        "bottom": min(stripe[1] for stripe in stripes),
        "contact_low": min(contact[1] for contact in first),
        "contact_high": max(contact[3] for contact in first),
        "right": max(box[2] for box in activ),
    }


def stripe_net(j):
    return ("S", "D")[j % 2]


def draw_wiring(drawing, case, device):
    rules = drawing.rules
    w = case["finger_width"]
    l = case["length"]
    metal1_net, metal2_net = STRAPS[case.get("straps")]
    gates = device["gates"]
    stripes = device["stripes"]
    contact_low = device["contact_low"]
    contact_high = device["contact_high"]

    # poly bar joining the gates
    bar_low = w + rules["M1_e"]
    bar = (gates[0], bar_low, gates[-1] + l, bar_low + rules["Cnt_a"] + 2 * rules["Cnt_d"])
    for x in gates:
        drawing.box("GatPoly", x, w, x + l, bar[1])
    drawing.box("GatPoly", *bar)
    for x, y in contact_row(rules, bar[0], bar[2], bar[1] + rules["Cnt_d"], rules["Cnt_d"]):
        drawing.contact(x, y)
    drawing.box("Metal1", *bar)

    # vias up to the metal2 stripes
    via_y = w // 2 - rules["V1_a"] // 2
    vias = []
    for j, x in enumerate(stripes):
        if stripe_net(j) != metal2_net:
            continue
        via_x = x + rules["Cnt_a"] // 2 - rules["V1_a"] // 2
        high = max(contact_high + rules["M1_c1"], via_y + rules["V1_a"] + rules["V1_c1"], device["top"])
        low = min(contact_low - rules["M1_c1"], via_y - rules["V1_c1"], device["bottom"])
        width = rules["V1_a"] + 2 * rules["V1_c"]
        if width * (high - low) < rules["M1_d"]:
            low = high - ceil_to(rules["M1_d"] // width + 1, rules["GRID"])
        drawing.box("Via1", via_x, via_y, via_x + rules["V1_a"], via_y + rules["V1_a"])
        drawing.box("Metal1", via_x - rules["V1_c"], low, via_x + rules["V1_a"] + rules["V1_c"], high)
        vias.append((via_x, low))

    # metal1 strap below
    stripe_low = min([low for _, low in vias], default=0)
    strap_top = min(stripe_low, contact_low - rules["M1_c1"], device["bottom"]) - rules["M1_e"]
    strap = (0, strap_top - (rules["Cnt_a"] + 2 * rules["Cnt_c"]), device["right"], strap_top)
    drawing.box("Metal1", *strap)
    for j, x in enumerate(stripes):
        if stripe_net(j) == metal1_net:
            drawing.box("Metal1", x, strap_top, x + rules["Cnt_a"], device["top"])

    # metal2 strap across
    first = (vias[0][0] if vias else 0) - rules["Mn_c1"]
    last = (vias[-1][0] + rules["V1_a"] if vias else 0) + rules["Mn_c1"]
    height = rules["V1_a"] + 2 * rules["Mn_c1"]
    least = ceil_to(rules["Mn_d"] // height + 1, 2 * rules["GRID"])
    grow = (max(least - (last - first), 0) + 2 * rules["GRID"] - 1) // (2 * rules["GRID"]) * rules["GRID"]
    metal2 = (first - grow, via_y - rules["Mn_c1"], last + grow, via_y + rules["V1_a"] + rules["Mn_c1"])
    drawing.box("Metal2", *metal2)

    return {"G": ("Metal1", bar), metal1_net: ("Metal1", strap), metal2_net: ("Metal2", metal2)}


def draw_ring(drawing, case, enclosed):
    rules = drawing.rules
    width = rules["Cnt_a"] + 2 * rules["Cnt_c"]
    clearance = max(rules["TGO_b"], rules["M1_e"])
    x0, x1 = fit(enclosed[0] - clearance, enclosed[2] + clearance, width)
    y0, y1 = fit(enclosed[1] - clearance, enclosed[3] + clearance, width)

    def sides(by):
        inner = (x0 + by, y0 + by, x1 - by, y1 - by)
        outer = (x0 - width - by, y0 - width - by, x1 + width + by, y1 + width + by)
        return [
            (outer[0], outer[1], outer[2], inner[1]),
            (outer[0], inner[3], outer[2], outer[3]),
            (outer[0], outer[1], inner[0], outer[3]),
            (inner[2], outer[1], outer[2], outer[3]),
        ]

    for side in sides(0):
        drawing.box("Activ", *side)
        drawing.box("Metal1", *side)

    # contacts on the centre line
    half = width // 2
    side = rules["Cnt_a"]
    for x, y in ring_centres(x0 - half, y0 - half, x1 + half, y1 + half):
        drawing.contact(x - side // 2, y - side // 2)

    # p+ tie in the substrate, or n+ tie in a well around both
    if case["device"] == "sg13_hv_nmos":
        for side in sides(rules["pSD_c1"]):
            drawing.box("PSD", *side)
    else:
        well = rules["NW_e"]
        drawing.box("NWell", x0 - width - well, y0 - width - well, x1 + width + well, y1 + width + well)
    return sides(0)[0]


def draw(layout, top, case):
    fingers = case["fingers"]
    parameters = {
        "w": microns(case["finger_width"] * fingers),
        "l": microns(case["length"]),
        "ng": str(fingers),
    }
    pcell = place(layout, top, PCELLS[case["device"]], parameters)

    drawing = Drawing(layout, top)
    pins = draw_wiring(drawing, case, read_device(layout, pcell, case))

    # ring clears every drawn shape but the n-well
    well = find_layer(layout, "NWell")
    box = None
    for index in layout.layer_indexes():
        if index == well:
            continue
        for cell in (pcell, top):
            bbox = cell.bbox_per_layer(index)
            if not bbox.empty():
                box = bbox if box is None else box + bbox
    bulk = draw_ring(drawing, case, (box.left, box.bottom, box.right, box.top))
    pins["B"] = ("Metal1", bulk)

    for name in ("D", "G", "S", "B"):
        on, rect = pins[name]
        drawing.pin(name, on, *rect)
    return f"{PCELLS[case['device']]} {parameters}, straps {pins['S'][0]} S, {pins['D'][0]} D"
