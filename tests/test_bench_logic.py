import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import bench  # noqa: E402


def write_logic(root, program_text=True):
    (root / "build").mkdir()
    (root / "build" / "logic.spice").write_text(
        '.subckt stim_logic A Y LVDD GND\n'
        '.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/Logic_Cosim.vvp"] delay=300p\n'
        '.ends\n')
    if program_text:
        (root / "build" / "Logic_Cosim.vvp").write_text("#! vvp\n")


def test_program_is_linked_in_lower_case(tmp_path, monkeypatch):
    root, folder = tmp_path / "Project", tmp_path / "run"
    root.mkdir()
    folder.mkdir()
    write_logic(root)
    monkeypatch.setattr(bench, "ROOT", str(root))
    lines = bench.logic_lines("build/logic.spice", str(folder))
    assert lines[1] == '.model logic d_cosim simulation="ivlng" sim_args=["./cosim_logic_cosim.vvp"] delay=300p'
    assert os.path.realpath(folder / "cosim_logic_cosim.vvp") == str(root / "build" / "Logic_Cosim.vvp")
    assert lines[0].startswith(".subckt stim_logic") and lines[-1] == ".ends"


def test_missing_program_fails(tmp_path, monkeypatch):
    root, folder = tmp_path / "project", tmp_path / "run"
    root.mkdir()
    folder.mkdir()
    write_logic(root, program_text=False)
    monkeypatch.setattr(bench, "ROOT", str(root))
    with pytest.raises(bench.chz.CharacteriseError, match="no Icarus program"):
        bench.logic_lines("build/logic.spice", str(folder))
