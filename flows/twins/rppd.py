from .common import PIN, fail, label, layer, microns, place, positive_integers, ring_sides, rules

CONNECTIONS = {"series": "Serial", "parallel": "Parallel"}

# The PCell draws its SalBlock 0.2 um past each body, so bodies closer than 0.82 um break
# Sal.b. Its default pitch of 2 um is too small above a width of 1.18 um, so the pitch
# follows the width.
SEGMENT_GAP = 1000

# The tie's pSD stays 0.47 um from the PCell's pSD and EXTBlock, beyond pSD.b and EXTB.c.
TIE_CLEARANCE = 500


def check(case):
    name = case["name"]
    positive_integers(case, ("width", "length", "segments"))
    connection = case.get("connection", "series")
    if connection not in CONNECTIONS:
        fail(f"case {name}: connection must be series or parallel, got {connection!r}")
    rule = rules()
    limits = (("width", rule["Rppd_a"], rule["RPPD_MAX_WIDTH"]), ("length", rule["Rppd_e"], rule["RPPD_MAX_LENGTH"]))
    for key, least, most in limits:
        value = case[key]
        if value < least:
            fail(f"case {name}: {key} {value} nm is below the kit's rppd minimum of {least} nm")
        if value > most:
            fail(f"case {name}: {key} {value} nm is above the kit's rppd maximum of {most} nm")
        if value % rule["GRID"]:
            fail(f"case {name}: {key} {value} nm is off the {rule['GRID']} nm grid")
    if case["segments"] > rule["RPPD_MAX_SEGMENTS"]:
        fail(f"case {name}: segments must lie from 1 to {rule['RPPD_MAX_SEGMENTS']}, got {case['segments']}")


def string_ends(layout, device, case):
    """Pin boxes of the PCell at the two free ends of the string, as (PLUS, MINUS)."""
    boxes = list(device.shapes(layer(layout, "Metal1", PIN)).each())
    segments = case["segments"]
    if len(boxes) != 2 * segments:
        fail(f"case {case['name']}: the rppd PCell gave {len(boxes)} pin boxes for {segments} segments")
    boxes = sorted((shape.box for shape in boxes), key=lambda box: (box.left, box.bottom))

    # each segment has its PLUS box below its MINUS box
    first_low = boxes[0]
    last_low, last_high = boxes[-2], boxes[-1]
    if case.get("connection", "series") == "series" and segments % 2 == 0:
        return first_low, last_low
    return first_low, last_high


def contacts_along(low, high):
    rule = rules()
    size, pitch = rule["Cnt_a"], rule["Cnt_a"] + rule["Cnt_b"]
    count = (high - low - size) // pitch + 1
    start = low + (high - low - (count - 1) * pitch - size) // 2 // rule["GRID"] * rule["GRID"]
    return [start + k * pitch for k in range(count)]


def substrate_tie(layout, top, around):
    """Closed p+ ring with contacts at pitch and Metal1 over it. Returns the lower side."""
    import pya

    rule = rules()
    size, pitch, enclosure = rule["Cnt_a"], rule["Cnt_a"] + rule["Cnt_b"], rule["Cnt_c"]
    width = size + 2 * enclosure
    inner = around.enlarged(TIE_CLEARANCE, TIE_CLEARANCE)
    outer = inner.enlarged(width, width)
    sides = ring_sides(inner, outer)
    for side in sides:
        top.shapes(layer(layout, "Activ")).insert(side)
        top.shapes(layer(layout, "Metal1")).insert(side)
    implant = rule["pSD_c1"]
    psd = pya.Region(outer.enlarged(implant, implant)) - pya.Region(inner.enlarged(-implant, -implant))
    top.shapes(layer(layout, "PSD")).insert(psd)

    # rows span the full width, and columns keep a contact space from them
    offset = (width - size) // 2
    cont = top.shapes(layer(layout, "Cont"))
    for side in sides[:2]:
        for x in contacts_along(side.left + enclosure, side.right - enclosure):
            cont.insert(pya.Box(x, side.bottom + offset, x + size, side.bottom + offset + size))
    reach = pitch - size - enclosure
    for side in sides[2:]:
        for y in contacts_along(side.bottom + reach, side.top - reach):
            cont.insert(pya.Box(side.left + offset, y, side.left + offset + size, y + size))
    return sides[0]


def draw(layout, top, case):
    width = case["width"]
    parameters = {
        "w": microns(width),
        "l": microns(case["length"]),
        "b": "0",
        "NumberOfSegments": str(case["segments"]),
        "SegmentConnection": CONNECTIONS[case.get("connection", "series")],
        "SegmentSpacing": microns(width + SEGMENT_GAP),
    }
    device = place(layout, top, "rppd", parameters)

    plus, minus = string_ends(layout, device, case)
    label(layout, top, "PLUS", plus)
    label(layout, top, "MINUS", minus)
    label(layout, top, "B", substrate_tie(layout, top, device.bbox()))
    return f"rppd {parameters}"
