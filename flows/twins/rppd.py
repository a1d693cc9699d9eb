from .common import fail, microns, place, positive_integers

CONNECTIONS = {"series": "Serial", "parallel": "Parallel"}

# sizes in nm
GRID = 5
MIN_WIDTH = 500
MIN_LENGTH = 500
MAX_SIZE = 1_000_000
MAX_SEGMENTS = 101

# The PCell draws its SalBlock 0.2 um past each body, so bodies closer than 0.82 um break
# Sal.b. Its default pitch of 2 um is too small above a width of 1.18 um, so the pitch
# follows the width.
SEGMENT_GAP = 1000

# The tie's pSD stays 0.47 um from the PCell's pSD and EXTBlock, beyond pSD.b and EXTB.c.
TIE_CLEARANCE = 500
TIE_WIDTH = 300
CONTACT = 160
CONTACT_PITCH = 340
CONTACT_ENCLOSURE = 70
PSD_ENCLOSURE = 30

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)


def check(case):
    name = case["name"]
    positive_integers(case, ("width", "length", "segments"))
    connection = case.get("connection", "series")
    if connection not in CONNECTIONS:
        fail(f"case {name}: connection must be series or parallel, got {connection!r}")
    for key, least in (("width", MIN_WIDTH), ("length", MIN_LENGTH)):
        value = case[key]
        if value < least:
            fail(f"case {name}: {key} {value} nm is below the kit's rppd minimum of {least} nm")
        if value > MAX_SIZE:
            fail(f"case {name}: {key} {value} nm is above the kit's rppd maximum of {MAX_SIZE} nm")
        if value % GRID:
            fail(f"case {name}: {key} {value} nm is off the {GRID} nm grid")
    if case["segments"] > MAX_SEGMENTS:
        fail(f"case {name}: segments must lie from 1 to {MAX_SEGMENTS}, got {case['segments']}")


def string_ends(layout, device, case):
    """Pin boxes of the PCell at the two free ends of the string, as (PLUS, MINUS)."""
    boxes = list(device.shapes(layout.layer(*METAL1_PIN)).each())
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


def label(layout, top, name, box):
    import pya

    top.shapes(layout.layer(*METAL1_PIN)).insert(box)
    top.shapes(layout.layer(*METAL1_TEXT)).insert(pya.Text(name, pya.Trans(box.center().x, box.center().y)))


def contacts_along(low, high):
    count = (high - low - CONTACT) // CONTACT_PITCH + 1
    start = low + (high - low - (count - 1) * CONTACT_PITCH - CONTACT) // 2 // GRID * GRID
    return [start + k * CONTACT_PITCH for k in range(count)]


def substrate_tie(layout, top, around):
    """Closed p+ ring with contacts at pitch and Metal1 over it. Returns the lower side."""
    import pya

    inner = around.enlarged(TIE_CLEARANCE, TIE_CLEARANCE)
    outer = inner.enlarged(TIE_WIDTH, TIE_WIDTH)
    sides = [
        pya.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        pya.Box(outer.left, inner.top, outer.right, outer.top),
        pya.Box(outer.left, inner.bottom, inner.left, inner.top),
        pya.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        top.shapes(layout.layer(*ACTIV)).insert(side)
        top.shapes(layout.layer(*METAL1)).insert(side)
    psd = pya.Region(outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE)) - pya.Region(
        inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE)
    )
    top.shapes(layout.layer(*PSD)).insert(psd)

    # rows span the full width, and columns keep a contact space from them
    offset = (TIE_WIDTH - CONTACT) // 2
    cont = top.shapes(layout.layer(*CONT))
    for side in sides[:2]:
        for x in contacts_along(side.left + CONTACT_ENCLOSURE, side.right - CONTACT_ENCLOSURE):
            cont.insert(pya.Box(x, side.bottom + offset, x + CONTACT, side.bottom + offset + CONTACT))
    reach = CONTACT_PITCH - CONTACT - CONTACT_ENCLOSURE
    for side in sides[2:]:
        for y in contacts_along(side.bottom + reach, side.top - reach):
            cont.insert(pya.Box(side.left + offset, y, side.left + offset + CONTACT, y + CONTACT))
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
