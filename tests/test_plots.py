import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "doc" / "plots.py"


def plots(build):
    return subprocess.run([sys.executable, str(SCRIPT), str(build)], capture_output=True, text=True)


def test_missing_run_folder_fails(tmp_path):
    result = plots(tmp_path / "absent")
    assert result.returncode != 0
    assert "not a sign-off run folder" in result.stderr


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nspan,tt,397.063,kHz,schematic\nspan,ss_cold,4OO.9,kHz,schematic\n")
    result = plots(tmp_path)
    assert result.returncode != 0
    assert "values.csv:3: span at ss_cold is '4OO.9', not a number" in result.stderr
