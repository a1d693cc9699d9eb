import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.parity import ParityError, read_cases  # noqa: E402

CASES = ROOT / "tests" / "cases" / "primitives.toml"
DECK = ROOT / "benches" / "parity.sp"

# bias points 1 and 2 of every drive; the post script reads the same numbering
DRIVES = {
    "nmos": [
        "* nmos: point 1 in saturation at vgs = vdd/2 and vds = vdd, point 2 linear at vgs = vdd and vds = 0.1 V",
        "vgate_nmos gate_nmos 0 dc {vdd/2} ac 1",
        "vdrain_nmos drain_nmos 0 dc {vdd}",
    ],
    "pmos": [
        "* pmos: the same magnitudes, with source and bulk at vdd",
        "vgate_pmos gate_pmos 0 dc {vdd/2} ac 1",
        "vdrain_pmos drain_pmos 0 dc 0",
    ],
    "res_string": [
        "* rppd: 0.1 V from PLUS to MINUS, B grounded",
        "vresistor resistor 0 dc 0.1",
    ],
    "cap_array": [
        "* cmim: top plate driven and the current read at the bottom plate, which leaves out the plate to substrate",
        "vtop_plate top_plate 0 dc 0 ac 1",
    ],
    "varactor_array": [
        "* varactor: W at vdd, v(G, W) = -1.5 V (inversion plateau) at point 1 and -0.45 V (minimum) at point 2",
        "vvaractor varactor_gate 0 dc {vdd-1.5} ac 1",
    ],
}

SECOND_POINT = {
    "nmos": ["alter vgate_nmos dc = $supply", "alter vdrain_nmos dc = 0.1"],
    "pmos": ["alter vgate_pmos dc = 0", "alter vdrain_pmos dc = $supply - 0.1"],
    "res_string": [],
    "cap_array": [],
    "varactor_array": ["alter vvaractor dc = $supply - 0.45"],
}

# each current is read through a 0 V source named v<port>_<cell>
INSTANCES = {
    "nmos": [
        "x{cell} d_{cell} g_{cell} 0 0 {cell}",
        "vd_{cell} drain_nmos d_{cell} 0",
        "vg_{cell} gate_nmos g_{cell} 0",
    ],
    "pmos": [
        "x{cell} d_{cell} g_{cell} supply supply {cell}",
        "vd_{cell} drain_pmos d_{cell} 0",
        "vg_{cell} gate_pmos g_{cell} 0",
    ],
    "res_string": [
        "x{cell} plus_{cell} 0 0 {cell}",
        "vplus_{cell} resistor plus_{cell} 0",
    ],
    "cap_array": [
        "x{cell} top_plate minus_{cell} 0 {cell}",
        "vminus_{cell} minus_{cell} 0 0",
    ],
    "varactor_array": [
        "x{cell} varactor_gate w_{cell} {cell}",
        "vw_{cell} w_{cell} supply 0",
    ],
}


def group(table, case):
    if table != "mos_array":
        return table
    device = case.get("device")
    if device == "sg13_hv_nmos":
        return "nmos"
    if device == "sg13_hv_pmos":
        return "pmos"
    raise ParityError(f"case {case['name']}: unknown device {device!r}")


def deck(cases, source):
    cases = [(group(table, case), case["name"]) for table, case in cases]
    groups = [name for name in DRIVES if any(kind == name for kind, _ in cases)]
    lines = [
        "parity of the primitives and their kit pcell twins",
        f"* written by benches/parity_deck.py from {source}; run it again after the cases change",
        "",
        "vsupply supply 0 dc {vdd}",
    ]
    for name in groups:
        lines += [""] + DRIVES[name]

    for kind, case in cases:
        lines.append("")
        for cell in (case, f"twin_{case}"):
            lines += [line.format(cell=cell) for line in INSTANCES[kind]]

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "",
        "* bias point 1",
        "op",
        "write parity_op_1.raw",
        "let supply_volts = v(supply)",
        "set supply = $&supply_volts",
        "* capacitance is imag(i)/(2 pi f) of the current from a 1 V ac drive",
        "ac lin 1 1meg 1meg",
        "write parity_ac_1.raw",
        "",
        "* bias point 2",
    ]
    for name in groups:
        lines += SECOND_POINT[name]
    lines += [
        "op",
        "write parity_op_2.raw",
        "ac lin 1 1meg 1meg",
        "write parity_ac_2.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the parity deck from the case file")
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--out", type=Path, default=DECK)
    arguments = parser.parse_args()

    try:
        source = arguments.cases.resolve().relative_to(ROOT)
    except ValueError:
        source = arguments.cases.name
    try:
        text = deck(read_cases(arguments.cases), source)
    except ParityError as error:
        print(f"parity_deck: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
