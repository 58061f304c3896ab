import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("run_sweep", ROOT / "scripts" / "run_sweep.py")
run_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_sweep)

import strobe_waves  # noqa: E402

EDGES = [16.5e-9, 40.5e-9]      # CLK125 rising edges that arm two records
FRAMES = [1, 2]


def sweep(folder, late_stop=False, widths=None, stray=None):
    runs, instants = [], [[] for _ in range(32)]
    for arm, frames in zip(EDGES, FRAMES):
        runs.append((arm + 3.8e-9, arm + 8e-9 * frames + 0.2e-9))
        samples = 8 * frames + (8 if late_stop and arm == EDGES[1] else 0)
        for cell, times in enumerate(strobe_waves.ideal(arm, samples)):
            instants[cell] += times
    if stray is not None:
        instants[stray[0]].append(stray[1])
    strobe_waves.table(folder / "sweep.txt", runs, instants, 76e-9, widths)


def run(capsys, folder):
    code = run_sweep.main(["run_sweep", str(folder)])
    out = capsys.readouterr().out
    return code, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_clean_sweep(tmp_path, capsys):
    sweep(tmp_path)
    code, result = run(capsys, tmp_path)
    assert code == 0
    assert result["stop_errors"] == 0
    assert result["shortest_strobe_ns"] == pytest.approx(1.9, abs=0.005)
    assert result["arm_delay_max_ns"] == pytest.approx(3.8, abs=0.005)
    assert result["stop_delay_min_ns"] == pytest.approx(0.2, abs=0.005)


def test_late_stop(tmp_path, capsys):
    # The second record runs a CLK125 period too long: its newest cell is 23, not 15.
    sweep(tmp_path, late_stop=True)
    code, result = run(capsys, tmp_path)
    assert code == 0
    assert result["stop_errors"] == 1


def test_strobe_before_arm(tmp_path, capsys):
    sweep(tmp_path, stray=(30, EDGES[0] - 4e-9))
    code, result = run(capsys, tmp_path)
    assert result["stop_errors"] == 1


@pytest.mark.parametrize("widths", [{2: 1.7e-9, 9: 1.8e-9}, {2: 1.8e-9, 9: 1.7e-9}])
def test_shortest_strobe_either_order(tmp_path, capsys, widths):
    sweep(tmp_path, widths=widths)
    code, result = run(capsys, tmp_path)
    assert result["shortest_strobe_ns"] == pytest.approx(1.7, abs=0.005)


def test_power_up_runt_ignored(tmp_path, capsys):
    # A runt while the rings clear after power-up is neither an error nor the shortest strobe.
    sweep(tmp_path, stray=(30, (2e-9, 0.5e-9)))
    code, result = run(capsys, tmp_path)
    assert result["stop_errors"] == 0
    assert result["shortest_strobe_ns"] == pytest.approx(1.9, abs=0.005)


def test_missing_table(tmp_path, capsys):
    code, result = run(capsys, tmp_path)
    assert code != 0 and result == {}


def test_garbled_table(tmp_path, capsys):
    (tmp_path / "sweep.txt").write_text((ROOT / "tests" / "cases" / "strobe_garbled" / "strobe.txt").read_text())
    code, result = run(capsys, tmp_path)
    assert code != 0 and result == {}
