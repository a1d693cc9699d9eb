import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
SETUP = ROOT / "build" / "benches" / "phase_injector_setup.spice"
NGSPICE = shutil.which("ngspice")
PDK_ROOT = os.environ.get("PDK_ROOT")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)
A_HI = re.compile(r"^\.param\s+a_hi\s*=\s*(\S+)\s*$", re.MULTILINE)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
MODELS = (("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))

sys.path.insert(0, str(ROOT))

from measure.deck import absolute_includes  # noqa: E402


def ngspice(deck, folder):
    assert NGSPICE, "ngspice is needed on PATH"
    done = subprocess.run([NGSPICE, "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and not FAILED.search(output), output[-2000:]


def run_deck(deck, folder):
    """A hand-written deck of tests/cases/benches, run in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / deck, folder / deck)
    ngspice(deck, folder)
    return folder


def setup_a_hi():
    """A_hi of the benches, as the sizing wrote it into their setup."""
    assert SETUP.is_file(), f"{SETUP.relative_to(ROOT)} is missing: run make injector first"
    found = A_HI.search(SETUP.read_text())
    assert found, f"{SETUP.relative_to(ROOT)} sets no a_hi"
    return float(found.group(1))


def run_bench(bench, standin, folder):
    """A bench deck with a stand-in subcircuit in place of the block, as signoff would run it at 3.3 V."""
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = (BENCHES / f"{bench}.sp").read_text().partition("\n")
    body = absolute_includes(body, BENCHES)
    (folder / "run.sp").write_text(f"{title}\n.param vdd=3.3\n.include {CASES / standin}\n{body}")
    ngspice("run.sp", folder)
    return folder


def copy_raws(bench, run, folder):
    """The raw files of an earlier run of bench, copied into folder."""
    for raw in run.glob(f"{bench}_*.raw"):
        shutil.copy(raw, folder / raw.name)
    return folder


def run_post(bench, folder, environment=None):
    command = [sys.executable, "-B", "-m", "measure.post", bench]
    if folder is not None:
        command.append(str(folder))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment, timeout=300)


def figures(stdout):
    found = {}
    for name, value in FIGURE_LINE.findall(stdout):
        found.setdefault(name, []).append(float(value))
    return found


def kit_environment(folder):
    """SIGNOFF_HEADER at tt and an ngspice start-up file with the kit's compiled models, as signoff gives a command."""
    assert PDK_ROOT, "PDK_ROOT must name the kit's folder"
    kit = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    libraries = [f".lib {kit / 'models' / name} {section}" for name, section in MODELS]
    header.write_text("\n".join(["* tt", *libraries, ".temp 27", ".param vdd=3.3", ""]))
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *(f"osdi {kit / 'osdi' / name}" for name in OSDI), ""]))
    environment = dict(os.environ)
    environment.update(SIGNOFF_HEADER=str(header), SPICE_USERINIT_DIR=str(folder))
    return environment


def write_raw(path, plot, names, columns):
    """A binary raw file in ngspice's form, for values that no simulation gives."""
    kinds = {"time": "time", "frequency": "frequency"}
    lines = [
        "Title: hand-made",
        "Date: none",
        "Command: ngspice-45",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(columns[0])}",
        "Variables:",
        *(f"\t{i}\t{name}\t{kinds.get(name, 'voltage')}" for i, name in enumerate(names)),
        "Binary:",
    ]
    data = numpy.column_stack(columns).astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + data)
