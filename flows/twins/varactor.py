from .common import (
    LIBRARY,
    boxes,
    bound,
    fail,
    fit,
    label,
    layer,
    microns,
    positive_integers,
    region,
    ring_centres,
    ring_sides,
    rules,
)

PCELL = "pmosHV"


def check(case):
    name = case["name"]
    positive_integers(case, ("finger_width", "length", "fingers", "rows"))
    rule = rules()

    # the PCell clamps short or narrow devices and goes on, so refuse them here
    limits = (
        ("finger_width", rule["Cnt_a"] + 2 * rule["Cnt_c"], rule["HV_MAX_FINGER_WIDTH"]),
        ("length", rule["Gat_a4"], rule["HV_MAX_LENGTH"]),
    )
    for key, low, high in limits:
        if not low <= case[key] <= high:
            fail(f"case {name}: {key} = {case[key]} nm lies outside the kit's pmosHV range {low} to {high} nm")
        if case[key] % (2 * rule["GRID"]):
            fail(f"case {name}: {key} = {case[key]} nm is no multiple of {2 * rule['GRID']} nm")
    if case["fingers"] > rule["HV_MAX_FINGERS"]:
        fail(f"case {name}: fingers = {case['fingers']} exceeds the kit's pmosHV_maxNG of {rule['HV_MAX_FINGERS']}")


def farthest(low, high, a, b):
    # largest distance over a..b to the nearer of low and high, with the crate's rounding
    middle = int((low + high) / 2)
    if middle < a:
        return high - a
    if middle > b:
        return b - low
    return (high - low) // 2


def tie_rows(rows, activ, tie, pitch, tie_pitch, ring_box):
    # from the bottom up, a row that neither the ring nor the strip below reaches gets a strip
    reach = rules()["LU_a"]
    ties = [False] * rows
    ring = ring_box(0)
    if farthest(ring.left, ring.right, activ.left, activ.right) <= reach:
        return ties
    origin, low = 0, None
    for k in range(1, rows):
        plain = origin + pitch
        ring = ring_box(plain + pitch * (rows - 1 - k))
        bottom = ring.bottom if low is None else low
        if farthest(bottom, ring.top, plain + activ.bottom, plain + activ.top) > reach:
            ties[k] = True
            origin += tie_pitch
            low = origin + tie.top
        else:
            origin = plain
    return ties


def contact_row(left, right, low, enclosure):
    import pya

    rule = rules()
    size, space, grid = rule["Cnt_a"], rule["Cnt_b"], rule["GRID"]
    count = max((right - left - 2 * enclosure + space) // (size + space), 0)
    used = count * (size + space) - space
    start = left + (right - left - used) // 2 // grid * grid
    return [pya.Box(start + i * (size + space), low, start + i * (size + space) + size, low + size)
            for i in range(count)]


def draw(layout, top, case):
    import pya

    rule = rules()
    name = case["name"]
    fingers, rows = case["fingers"], case["rows"]
    parameters = {
        "w": microns(case["finger_width"] * fingers),
        "l": microns(case["length"]),
        "ng": str(fingers),
    }

    def add(on, box):
        top.shapes(layer(layout, on)).insert(box)

    # one row, measured
    device = layout.create_cell(PCELL, LIBRARY, parameters)
    if device is None:
        fail(f"case {name}: {LIBRARY} gave no {PCELL} cell")
    activ = bound(layout, device, "Activ")
    gates = sorted(boxes(layout, device, "GatPoly"), key=lambda box: box.left)
    strips = boxes(layout, device, "Metal1")
    implant = bound(layout, device, "PSD")
    oxide = bound(layout, device, "ThickGateOx")

    bar_height = rule["Cnt_a"] + 2 * rule["Cnt_d"]
    strap_height = rule["Cnt_a"] + 2 * rule["Cnt_c"]
    bar = pya.Box(gates[0].left, activ.top + rule["M1_e"], gates[-1].right, activ.top + rule["M1_e"] + bar_height)
    # strap below, M1.e under the strips and the lowest contact's metal as irolay draws it
    contact_low = min(box.bottom for box in boxes(layout, device, "Cont"))
    strip_low = min(box.bottom for box in strips)
    strap_top = min(strip_low, contact_low - rule["M1_c1"]) - rule["M1_e"]
    strap = pya.Box(min(box.left for box in strips), strap_top - strap_height, activ.right, strap_top)
    pitch = bar.top - strap.bottom + rule["M1_e"]

    # n+ tie strip below a row, pSD.d1 from its implant, as irolay places it
    tie_top = implant.bottom - rule["pSD_d1"]
    tie = pya.Box(activ.left, tie_top - strap_height, activ.right, tie_top)
    tie_pitch = max(pitch, max(bar.top + rule["M1_e"], implant.top + rule["pSD_d1"]) - tie.bottom)

    def spine_box(last):
        return pya.Box(activ.left - rule["M1_e"] - bar_height, bar.bottom, activ.left - rule["M1_e"], bar.top + last)

    def ring_box(last):
        # ring box, clear of the thick oxide, with whole contact pitches on every side
        enclosed = spine_box(last)
        for box in (bar, strap, implant, oxide):
            enclosed += box + box.moved(0, last)
        clearance = max(rule["TGO_b"], rule["M1_e"])
        inner = enclosed.enlarged(clearance, clearance)
        left, right = fit(inner.left, inner.right, strap_height)
        bottom, top_edge = fit(inner.bottom, inner.top, strap_height)
        return pya.Box(left, bottom, right, top_edge)

    ties = tie_rows(rows, activ, tie, pitch, tie_pitch, ring_box)
    offsets = [0]
    for k in range(1, rows):
        offsets.append(offsets[-1] + (tie_pitch if ties[k] else pitch))
    last = offsets[-1]
    inner = ring_box(last)
    outer = inner.enlarged(strap_height, strap_height)
    spine = spine_box(last)

    for k, dy in enumerate(offsets):
        top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(0, dy)))

        # gates up to a contacted poly bar
        for gate in gates:
            add("GatPoly", pya.Box(gate.left, gate.top, gate.right, bar.bottom).moved(0, dy))
        add("GatPoly", bar.moved(0, dy))
        for contact in contact_row(bar.left, bar.right, bar.bottom + rule["Cnt_d"], rule["Cnt_d"]):
            add("Cont", contact.moved(0, dy))
        add("Metal1", pya.Box(spine.left, bar.bottom, bar.right, bar.top).moved(0, dy))

        # source and drain strips down to a strap that runs to the ring
        add("Metal1", pya.Box(strap.left, strap.bottom, outer.right, strap.top).moved(0, dy))
        for strip in strips:
            add("Metal1", pya.Box(strip.left, strap.top, strip.right, strip.bottom).moved(0, dy))

        # tie strip below the row, joined to its strap
        if ties[k]:
            add("Activ", tie.moved(0, dy))
            for contact in contact_row(tie.left, tie.right, tie.bottom + rule["Cnt_c"], rule["Cnt_c"]):
                add("Cont", contact.moved(0, dy))
            add("Metal1", tie.moved(0, dy))

    # implant over each run of rows between strips, thick oxide over all, one well for all
    first = 0
    for k in range(1, rows + 1):
        if k == rows or ties[k]:
            add("PSD", implant.moved(0, offsets[first]) + implant.moved(0, offsets[k - 1]))
            first = k
    add("ThickGateOx", oxide + oxide.moved(0, last))
    add("Metal1", spine)
    add("NWell", outer.enlarged(rule["NW_e"], rule["NW_e"]))

    # n+ ring
    sides = ring_sides(inner, outer)
    for side in sides:
        add("Activ", side)
        add("Metal1", side)
    centre = inner.enlarged(strap_height // 2, strap_height // 2)
    half = rule["Cnt_a"] // 2
    for x, y in ring_centres(centre.left, centre.bottom, centre.right, centre.top):
        add("Cont", pya.Box(x - half, y - half, x + half, y + half))

    # pins as the irolay GDS writer draws them
    for pin, box in (("G", spine), ("W", sides[0])):
        label(layout, top, pin, box)

    # the PCell clamps what it cannot draw, so compare its gates with the case
    activ_all = region(layout, top, "Activ")
    poly_all = region(layout, top, "GatPoly")
    channels = list((activ_all & poly_all).merged().each())
    expected = (case["length"], case["finger_width"])
    drawn = sorted({(channel.bbox().width(), channel.bbox().height()) for channel in channels})
    if len(channels) != fingers * rows or drawn != [expected]:
        fail(
            f"case {name}: {PCELL} drew {len(channels)} gates of {drawn} nm (l, w),"
            f" not {fingers * rows} of {expected} nm"
        )

    return f"{rows} x {PCELL} {parameters} in an n+ ring, {len(channels)} gates, {sum(ties)} tie strips"
