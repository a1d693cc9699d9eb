import pytest

from bench_runs import BENCHES, SETUP
from measure.deck import absolute_includes
from measure.waves import MeasureError


def test_a_relative_include_is_made_absolute():
    text = "title\n.include ../build/benches/phase_injector_setup.spice\n.include /abs/path.spice\n"
    if not SETUP.is_file():
        pytest.fail(f"{SETUP} is missing: run make injector first")
    resolved = absolute_includes(text, BENCHES)
    assert f".include {SETUP.resolve()}\n" in resolved
    assert ".include /abs/path.spice\n" in resolved


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(MeasureError, match="nothere.spice, which is missing"):
        absolute_includes(".include nothere.spice\n", tmp_path)
