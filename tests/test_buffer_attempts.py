import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("buffer_attempts", ROOT / "benches" / "study" / "buffer_attempts.py")
buffer_attempts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(buffer_attempts)


def test_every_attempt_is_a_whole_subcircuit_of_the_block():
    assert [path.stem for path in buffer_attempts.ATTEMPTS] == [f"attempt{k}" for k in range(1, 7)]
    for path in buffer_attempts.ATTEMPTS:
        text = path.read_text()
        assert text.startswith("* phase injector with a class-AB flipped-voltage-follower output buffer")
        assert ".subckt phase_injector VDD VSS RFIN INJ CTL" in text and text.rstrip().endswith(".ends phase_injector")
        assert "XM3 " not in text and "XCac " not in text and "XMf x " in text


def test_the_configuration_names_the_attempt_as_its_schematic(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "phase_injector.toml").write_text(f'[library]\n{buffer_attempts.SCHEMATIC}\n')
    attempt = tmp_path / "benches" / "study" / "buffer" / "attempt9.spice"
    monkeypatch.setattr(buffer_attempts, "ROOT", tmp_path)
    written = buffer_attempts.configuration(attempt).read_text()
    assert 'schematic = "benches/study/buffer/attempt9.spice"' in written
    assert "build/spice" not in written


def test_a_configuration_without_the_schematic_line_fails(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "phase_injector.toml").write_text('[library]\nschematic = "elsewhere.spice"\n')
    monkeypatch.setattr(buffer_attempts, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="is not in the injector's configuration"):
        buffer_attempts.configuration(tmp_path / "attempt9.spice")
