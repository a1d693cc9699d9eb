from .common import fail, microns, place, positive_integers

PCELLS = {
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
}


def check(case):
    if case.get("device") not in PCELLS:
        fail(f"case {case['name']}: unknown device {case.get('device')!r}")
    positive_integers(case, ("finger_width", "length", "fingers"))


def draw(layout, top, case):
    fingers = case["fingers"]
    parameters = {
        "w": microns(case["finger_width"] * fingers),
        "l": microns(case["length"]),
        "ng": str(fingers),
    }
    place(layout, top, PCELLS[case["device"]], parameters)
    return f"{PCELLS[case['device']]} {parameters}"
