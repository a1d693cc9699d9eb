import os
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flows" / "pcell_twins.py"
CASES = ROOT / "tests" / "cases" / "primitives.toml"

# GDS layer and datatype numbers of the kit
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
MIM = (36, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
PIN = 2
TEXT = 25

KLAYOUT = shutil.which("klayout")
PDK_ROOT = os.environ.get("PDK_ROOT")


def run_flow(cases, out):
    assert KLAYOUT and PDK_ROOT, "klayout on PATH and PDK_ROOT are needed"
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
    # the kit's PCell library writes a module to the temp folder and deletes it on loading, so
    # KLayout runs started together collide there; each run gets its own
    scratch = Path(out).parent / f"{Path(out).name}_tmp"
    scratch.mkdir(parents=True, exist_ok=True)
    environment["TMPDIR"] = str(scratch)
    command = [KLAYOUT, "-zz", "-r", str(FLOW), "-rd", f"cases={cases}", "-rd", f"out={out}"]
    return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)


def case_table(table):
    with open(CASES, "rb") as handle:
        return tomllib.load(handle).get(table, [])


def read_twin(folder, case):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(folder / f"twin_{case['name']}.gds"))
    return layout, layout.top_cell()
