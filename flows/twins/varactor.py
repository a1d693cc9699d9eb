from .common import LIBRARY, fail, microns, positive_integers

PCELL = "pmosHV"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)


def nanometres(value):
    text = str(value).strip()
    if text.endswith("u"):
        text = text[:-1]
    return round(float(text) * 1000)


def kit_rules():
    from sg13g2_pycell_lib.sg13_tech import SG13_Tech

    parameters = SG13_Tech().getTechParams()
    names = (
        "grid", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "M1_c1", "M1_e", "TGO_b", "NW_e",
        "pmosHV_minW", "pmosHV_maxW", "pmosHV_minL", "pmosHV_maxL",
    )
    rules = {name: nanometres(parameters[name]) for name in names}
    rules["pmosHV_maxNG"] = int(parameters["pmosHV_maxNG"])
    return rules


def check(case):
    name = case["name"]
    positive_integers(case, ("finger_width", "length", "fingers", "rows"))
    rules = kit_rules()

    # the PCell clamps short or narrow devices and goes on, so refuse them here
    limits = (
        ("finger_width", rules["pmosHV_minW"], rules["pmosHV_maxW"]),
        ("length", rules["pmosHV_minL"], rules["pmosHV_maxL"]),
    )
    for key, low, high in limits:
        if not low <= case[key] <= high:
            fail(f"case {name}: {key} = {case[key]} nm lies outside the kit's pmosHV range {low} to {high} nm")
        if case[key] % (2 * rules["grid"]):
            fail(f"case {name}: {key} = {case[key]} nm is no multiple of {2 * rules['grid']} nm")
    if case["fingers"] > rules["pmosHV_maxNG"]:
        fail(f"case {name}: fingers = {case['fingers']} exceeds the kit's pmosHV_maxNG of {rules['pmosHV_maxNG']}")


def boxes(layout, cell, layer):
    import pya

    return [polygon.bbox() for polygon in pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).each()]


def bound(layout, cell, layer):
    import pya

    return pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).bbox()


def contact_row(left, right, low, enclosure, rules):
    import pya

    size, space, grid = rules["Cnt_a"], rules["Cnt_b"], rules["grid"]
    count = max((right - left - 2 * enclosure + space) // (size + space), 0)
    used = count * (size + space) - space
    start = left + (right - left - used) // 2 // grid * grid
    return [pya.Box(start + i * (size + space), low, start + i * (size + space) + size, low + size)
            for i in range(count)]


def ring_contacts(inner, width, rules):
    import pya

    pitch = rules["Cnt_a"] + rules["Cnt_b"]
    centre = inner.enlarged(width // 2, width // 2)
    half = rules["Cnt_a"] // 2

    def at(x, y):
        return pya.Box(x - half, y - half, x + half, y + half)

    contacts = []
    for k in range(centre.width() // pitch + 1):
        x = centre.left + k * pitch
        contacts += [at(x, centre.bottom), at(x, centre.top)]
    for k in range(1, centre.height() // pitch):
        y = centre.bottom + k * pitch
        contacts += [at(centre.left, y), at(centre.right, y)]
    return contacts


def fit(low, high, width, rules):
    pitch = rules["Cnt_a"] + rules["Cnt_b"]
    span = high - low + width
    extra = -span % pitch
    before = extra // (2 * rules["grid"]) * rules["grid"]
    return low - before, high + extra - before


def draw(layout, top, case):
    import pya

    rules = kit_rules()
    name = case["name"]
    fingers, rows = case["fingers"], case["rows"]
    parameters = {
        "w": microns(case["finger_width"] * fingers),
        "l": microns(case["length"]),
        "ng": str(fingers),
    }

    def add(layer, box):
        top.shapes(layout.layer(*layer)).insert(box)

    # one row, measured
    device = layout.create_cell(PCELL, LIBRARY, parameters)
    if device is None:
        fail(f"case {name}: {LIBRARY} gave no {PCELL} cell")
    activ = bound(layout, device, ACTIV)
    gates = sorted(boxes(layout, device, GATPOLY), key=lambda box: box.left)
    strips = boxes(layout, device, METAL1)
    implant = bound(layout, device, PSD)
    oxide = bound(layout, device, THICK_OXIDE)

    bar_height = rules["Cnt_a"] + 2 * rules["Cnt_d"]
    strap_height = rules["Cnt_a"] + 2 * rules["Cnt_c"]
    bar = pya.Box(gates[0].left, activ.top + rules["M1_e"], gates[-1].right, activ.top + rules["M1_e"] + bar_height)
    # strap below, M1.e under the strips and the lowest contact's metal as irolay draws it
    contact_low = min(box.bottom for box in boxes(layout, device, CONT))
    strip_low = min(box.bottom for box in strips)
    strap_top = min(strip_low, contact_low - rules["M1_c1"]) - rules["M1_e"]
    strap = pya.Box(min(box.left for box in strips), strap_top - strap_height, activ.right, strap_top)
    pitch = bar.top - strap.bottom + rules["M1_e"]
    last = (rows - 1) * pitch
    spine = pya.Box(activ.left - rules["M1_e"] - bar_height, bar.bottom, activ.left - rules["M1_e"], bar.top + last)

    # ring box, clear of the thick oxide
    enclosed = spine.dup()
    for box in (bar, strap, implant, oxide):
        enclosed += box + box.moved(0, last)
    clearance = max(rules["TGO_b"], rules["M1_e"])
    inner = enclosed.enlarged(clearance, clearance)

    # whole contact pitches on every side, corner contacts on the centre line
    left, right = fit(inner.left, inner.right, strap_height, rules)
    bottom, top_edge = fit(inner.bottom, inner.top, strap_height, rules)
    inner = pya.Box(left, bottom, right, top_edge)
    outer = inner.enlarged(strap_height, strap_height)

    for k in range(rows):
        dy = k * pitch
        top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(0, dy)))

        # gates up to a contacted poly bar
        for gate in gates:
            add(GATPOLY, pya.Box(gate.left, gate.top, gate.right, bar.bottom).moved(0, dy))
        add(GATPOLY, bar.moved(0, dy))
        for contact in contact_row(bar.left, bar.right, bar.bottom + rules["Cnt_d"], rules["Cnt_d"], rules):
            add(CONT, contact.moved(0, dy))
        add(METAL1, pya.Box(spine.left, bar.bottom, bar.right, bar.top).moved(0, dy))

        # source and drain strips down to a strap that runs to the ring
        add(METAL1, pya.Box(strap.left, strap.bottom, outer.right, strap.top).moved(0, dy))
        for strip in strips:
            add(METAL1, pya.Box(strip.left, strap.top, strip.right, strip.bottom).moved(0, dy))

    # implant and thick oxide over all rows, one well for all
    add(PSD, implant + implant.moved(0, last))
    add(THICK_OXIDE, oxide + oxide.moved(0, last))
    add(METAL1, spine)
    add(NWELL, outer.enlarged(rules["NW_e"], rules["NW_e"]))

    # n+ ring
    sides = [
        pya.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        pya.Box(outer.left, inner.top, outer.right, outer.top),
        pya.Box(outer.left, inner.bottom, inner.left, inner.top),
        pya.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        add(ACTIV, side)
        add(METAL1, side)
    for contact in ring_contacts(inner, strap_height, rules):
        add(CONT, contact)

    # pins as the irolay GDS writer draws them
    for pin, box in (("G", spine), ("W", sides[0])):
        add(METAL1_PIN, box)
        top.shapes(layout.layer(*METAL1_TEXT)).insert(pya.Text(pin, pya.Trans(box.center().x, box.center().y)))

    # the PCell clamps what it cannot draw, so compare its gates with the case
    activ_all = pya.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
    poly_all = pya.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    channels = list((activ_all & poly_all).merged().each())
    expected = (case["length"], case["finger_width"])
    drawn = sorted({(channel.bbox().width(), channel.bbox().height()) for channel in channels})
    if len(channels) != fingers * rows or drawn != [expected]:
        fail(
            f"case {name}: {PCELL} drew {len(channels)} gates of {drawn} nm (l, w),"
            f" not {fingers * rows} of {expected} nm"
        )

    return f"{rows} x {PCELL} {parameters} in an n+ ring, {len(channels)} gates"
