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

# The supply is within 0.1 % of 1.8 V from 99.9 ns, EN rises through 0.5 V at 120.55 ns,
# and a pulse crosses 90 % of the supply 16 ps after its start.
RAMP_END = 99.9e-9
RESTART = 120.55e-9
FULL = 1.8


def ramp_clock(first, low=0.0, high=FULL):
    """Half swing (0.6 to 1.2 V) until first, then full swing."""
    return [(0, first, 0.6, 1.2), (first, waves.RAMP_END, low, high)]


def restart_clock(first=123e-9, low=0.0, high=FULL):
    """Full swing until the stop, parked low, then full swing from first."""
    return [(0, waves.STOP, 0, FULL), (first, waves.RESTART_END, low, high)]


def run(capsys, folder, restart=False):
    code = startup.main(["startup"] + (["--restart"] if restart else []) + [str(folder)])
    out = capsys.readouterr().out
    return code, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_clean_ramp(tmp_path, capsys):
    # CKA's first full pulse starts at 104.3 ns, CKB's at 105.3 ns
    waves.table(tmp_path / "startup.txt", ramp_clock(104e-9), ramp_clock(104e-9), waves.laps())
    code, result = run(capsys, tmp_path)
    assert code == 0
    assert result == pytest.approx({"ramp_start_ns": (105.316e-9 - RAMP_END) * 1e9, "ramp_count_errors": 0}, abs=0.02)


def test_clean_restart(tmp_path, capsys):
    # after the restart CKB's first full pulse starts at 123.3 ns and CKA's at 124.3 ns
    waves.table(tmp_path / "restart.txt", restart_clock(), restart_clock(), waves.laps(True), restart=True)
    code, result = run(capsys, tmp_path, restart=True)
    assert code == 0
    assert result == pytest.approx({"restart_start_ns": (124.316e-9 - RESTART) * 1e9, "restart_count_errors": 0},
                                   abs=0.02)


@pytest.mark.parametrize("late", ["cka", "ckb"])
def test_later_phase_counts(tmp_path, capsys, late):
    ramp = {"cka": ramp_clock(104e-9), "ckb": ramp_clock(104e-9)}
    ramp[late] = ramp_clock(120e-9)
    waves.table(tmp_path / "startup.txt", ramp["cka"], ramp["ckb"], waves.laps())
    code, result = run(capsys, tmp_path)
    assert code == 0
    first = {"cka": 120.316e-9, "ckb": 121.316e-9}[late]
    assert result["ramp_start_ns"] == pytest.approx((first - RAMP_END) * 1e9, abs=0.02)

    restart = {"cka": restart_clock(), "ckb": restart_clock()}
    restart[late] = restart_clock(130e-9)
    waves.table(tmp_path / "restart.txt", restart["cka"], restart["ckb"], waves.laps(True), restart=True)
    code, result = run(capsys, tmp_path, restart=True)
    assert code == 0
    first = {"cka": 130.316e-9, "ckb": 131.316e-9}[late]
    assert result["restart_start_ns"] == pytest.approx((first - RESTART) * 1e9, abs=0.02)


def test_missing_pulse_restarts_the_count(tmp_path, capsys):
    # CKA skips its pulse at 120.3 ns: the 3 ns gap ends at its rise at 122.3 ns.
    pieces = [(0, 104e-9, 0.6, 1.2), (104e-9, 120e-9, 0, FULL), (122e-9, waves.RAMP_END, 0, FULL)]
    waves.table(tmp_path / "startup.txt", pieces, ramp_clock(104e-9), waves.laps())
    code, result = run(capsys, tmp_path)
    assert code == 0
    assert result["ramp_start_ns"] == pytest.approx((122.316e-9 - RAMP_END) * 1e9, abs=0.02)


def test_half_swing_never_starts(tmp_path, capsys):
    waves.table(tmp_path / "startup.txt", ramp_clock(104e-9, low=0.3, high=1.5), ramp_clock(104e-9), waves.laps())
    code, result = run(capsys, tmp_path)
    assert code != 0 and result == {}


def test_half_rate_clock_fails(tmp_path, capsys):
    # A clock at 250 MHz after the restart toggles every 2 ns, not every 1 ns.
    slow = [(0, waves.STOP, 0, FULL)]
    slow += [(start, start + 1.9e-9, 0, FULL) for start in waves.np.arange(123e-9, waves.RESTART_END, 4e-9)]
    waves.table(tmp_path / "restart.txt", slow, restart_clock(), waves.laps(True), restart=True)
    code, result = run(capsys, tmp_path, restart=True)
    assert code != 0 and result == {}


def test_lost_strobes(tmp_path, capsys):
    instants = waves.laps()
    instants[9] = []
    waves.table(tmp_path / "startup.txt", ramp_clock(104e-9), ramp_clock(104e-9), instants)
    code, result = run(capsys, tmp_path)
    assert code == 0 and result["ramp_count_errors"] == 1

    instants = waves.laps(True)
    instants[9] = []
    instants[20] = []
    waves.table(tmp_path / "restart.txt", restart_clock(), restart_clock(), instants, restart=True)
    code, result = run(capsys, tmp_path, restart=True)
    assert code == 0 and result["restart_count_errors"] == 2


def test_stray_strobe_while_stopped(tmp_path, capsys):
    instants = waves.laps(True)
    instants[3].insert(0, 60e-9)
    waves.table(tmp_path / "restart.txt", restart_clock(), restart_clock(), instants, restart=True)
    code, result = run(capsys, tmp_path, restart=True)
    assert code == 0 and result["restart_count_errors"] == 1


def test_stray_strobe_after_the_lap(tmp_path, capsys):
    instants = waves.laps()
    instants[5].append(187e-9)
    waves.table(tmp_path / "startup.txt", ramp_clock(104e-9), ramp_clock(104e-9), instants)
    code, result = run(capsys, tmp_path)
    assert code == 0 and result["ramp_count_errors"] == 1


def test_power_up_strobes_ignored(tmp_path, capsys):
    instants = waves.laps()
    instants[6].insert(0, 60e-9)
    waves.table(tmp_path / "startup.txt", ramp_clock(104e-9), ramp_clock(104e-9), instants)
    code, result = run(capsys, tmp_path)
    assert code == 0 and result["ramp_count_errors"] == 0


def test_wrong_table_for_the_bench(tmp_path, capsys):
    waves.table(tmp_path / "startup.txt", ramp_clock(104e-9), ramp_clock(104e-9), waves.laps())
    (tmp_path / "startup.txt").rename(tmp_path / "restart.txt")
    code, result = run(capsys, tmp_path, restart=True)
    assert code != 0 and result == {}

    waves.table(tmp_path / "startup.txt", restart_clock(), restart_clock(), waves.laps(True), restart=True)
    code, result = run(capsys, tmp_path)
    assert code != 0 and result == {}


@pytest.mark.parametrize("restart", [False, True])
def test_missing_table(tmp_path, capsys, restart):
    code, result = run(capsys, tmp_path, restart)
    assert code != 0 and result == {}


def test_garbled_table(capsys):
    code, result = run(capsys, ROOT / "tests" / "cases" / "startup_garbled")
    assert code != 0 and result == {}


def test_missing_enable(tmp_path, capsys):
    path = waves.table(tmp_path / "restart.txt", restart_clock(), restart_clock(), waves.laps(True), restart=True)
    lines = path.read_text().split("\n")
    path.write_text("\n".join([lines[0].replace("v(en)", "v(enx)")] + lines[1:]))
    code, result = run(capsys, tmp_path, restart=True)
    assert code != 0 and result == {}
