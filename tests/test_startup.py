import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("startup", ROOT / "scripts" / "startup.py")
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

import startup_waves as waves  # noqa: E402

# The supply is within 0.1 % of 1.8 V from 99.9 ns, EN rises through 0.5 V at 290.55 ns,
# and a pulse crosses 90 % of the supply 16 ps after its start.
RAMP_END = 99.9e-9
RESTART = 290.55e-9
FULL = 1.8


def clock(first, restart=293e-9, low=0.0, high=FULL):
    """Half swing (0.6 to 1.2 V) until first, full swing until the stop, parked low, full swing from restart."""
    return [(0, first, 0.6, 1.2), (first, waves.STOP, low, high), (restart, waves.END, low, high)]


def run(capsys, folder):
    code = startup.main(["startup", str(folder)])
    out = capsys.readouterr().out
    return code, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_clean_start(tmp_path, capsys):
    # CKA's first full pulse starts at 104.3 ns, CKB's at 105.3 ns; after the restart
    # CKB's at 293.3 ns and CKA's at 294.3 ns.
    waves.table(tmp_path / "startup.txt", clock(104e-9), clock(104e-9), waves.laps())
    code, result = run(capsys, tmp_path)
    assert code == 0
    assert result["ramp_start_ns"] == pytest.approx((105.316e-9 - RAMP_END) * 1e9, abs=0.02)
    assert result["restart_start_ns"] == pytest.approx((294.316e-9 - RESTART) * 1e9, abs=0.02)
    assert result["ramp_count_errors"] == 0
    assert result["restart_count_errors"] == 0


@pytest.mark.parametrize("late", ["cka", "ckb"])
def test_later_phase_counts(tmp_path, capsys, late):
    pieces = {"cka": clock(104e-9, 293e-9), "ckb": clock(104e-9, 293e-9)}
    pieces[late] = clock(120e-9, 300e-9)
    waves.table(tmp_path / "startup.txt", pieces["cka"], pieces["ckb"], waves.laps())
    code, result = run(capsys, tmp_path)
    assert code == 0
    first_ramp = {"cka": 120.316e-9, "ckb": 121.316e-9}[late]
    first_restart = {"cka": 300.316e-9, "ckb": 301.316e-9}[late]
    assert result["ramp_start_ns"] == pytest.approx((first_ramp - RAMP_END) * 1e9, abs=0.02)
    assert result["restart_start_ns"] == pytest.approx((first_restart - RESTART) * 1e9, abs=0.02)


def test_missing_pulse_restarts_the_count(tmp_path, capsys):
    # CKA skips its pulse at 120.3 ns: the 3 ns gap ends at its rise at 122.3 ns.
    pieces = [(0, 104e-9, 0.6, 1.2), (104e-9, 120e-9, 0, FULL), (122e-9, waves.STOP, 0, FULL),
              (293e-9, waves.END, 0, FULL)]
    waves.table(tmp_path / "startup.txt", pieces, clock(104e-9), waves.laps())
    code, result = run(capsys, tmp_path)
    assert code == 0
    assert result["ramp_start_ns"] == pytest.approx((122.316e-9 - RAMP_END) * 1e9, abs=0.02)


def test_half_swing_never_starts(tmp_path, capsys):
    waves.table(tmp_path / "startup.txt", clock(104e-9, low=0.3, high=1.5), clock(104e-9), waves.laps())
    code, result = run(capsys, tmp_path)
    assert code != 0 and result == {}


def test_half_rate_clock_fails(tmp_path, capsys):
    # A clock at 250 MHz after the restart toggles every 2 ns, not every 1 ns.
    slow = [(0, 104e-9, 0.6, 1.2), (104e-9, waves.STOP, 0, FULL)]
    slow += [(start, start + 1.9e-9, 0, FULL) for start in waves.np.arange(293e-9, waves.END, 4e-9)]
    waves.table(tmp_path / "startup.txt", slow, clock(104e-9), waves.laps())
    code, result = run(capsys, tmp_path)
    assert code != 0 and result == {}


def test_lost_strobe_after_restart(tmp_path, capsys):
    instants = waves.laps()
    instants[9] = instants[9][:1]
    waves.table(tmp_path / "startup.txt", clock(104e-9), clock(104e-9), instants)
    code, result = run(capsys, tmp_path)
    assert code == 0
    assert result["ramp_count_errors"] == 0
    assert result["restart_count_errors"] == 1


def test_stray_strobe_while_stopped(tmp_path, capsys):
    instants = waves.laps()
    instants[3].insert(1, 250e-9)
    waves.table(tmp_path / "startup.txt", clock(104e-9), clock(104e-9), instants)
    code, result = run(capsys, tmp_path)
    assert code == 0
    assert result["ramp_count_errors"] == 1
    assert result["restart_count_errors"] == 0


def test_power_up_strobes_ignored(tmp_path, capsys):
    instants = waves.laps()
    instants[6].insert(0, 60e-9)
    waves.table(tmp_path / "startup.txt", clock(104e-9), clock(104e-9), instants)
    code, result = run(capsys, tmp_path)
    assert code == 0 and result["ramp_count_errors"] == 0


def test_missing_table(tmp_path, capsys):
    code, result = run(capsys, tmp_path)
    assert code != 0 and result == {}


def test_garbled_table(capsys):
    code, result = run(capsys, ROOT / "tests" / "cases" / "startup_garbled")
    assert code != 0 and result == {}


def test_missing_enable(tmp_path, capsys):
    path = waves.table(tmp_path / "startup.txt", clock(104e-9), clock(104e-9), waves.laps())
    lines = path.read_text().split("\n")
    path.write_text("\n".join([lines[0].replace("v(en)", "v(enx)")] + lines[1:]))
    code, result = run(capsys, tmp_path)
    assert code != 0 and result == {}
