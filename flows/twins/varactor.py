from .common import fail


def check(case):
    fail(f"case {case['name']}: the varactor twin is not drawn yet")


def draw(layout, top, case):
    fail(f"case {case['name']}: the varactor twin is not drawn yet")
