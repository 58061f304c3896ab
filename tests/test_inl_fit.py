import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("inl_fit", ROOT / "scripts" / "inl_fit.py")
inl_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(inl_fit)

LEVELS = [0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4]
VDD = 1.8
GAIN = 0.5


def record(folder, bumps=None, settles=None, skip=None):
    """Write an inl.dat of 7 levels x 32 reads in the bench's order.

    bumps maps (cell, level index) to an error in volts at the ADC, settles
    maps the same key to VADC - VOUT at the sampling edge, and skip drops one
    read.
    """
    bumps = bumps or {}
    settles = settles or {}
    rows = [[0.0, LEVELS[0], 0.9, 0.9, 0.0] + [0.0] * 5]
    start = 0.0
    for index, level in enumerate(LEVELS):
        for read in range(32):
            cell = (2 * index + 2 + read) % 32
            start += 48e-9
            if (cell, index) == skip:
                continue
            value = 0.8 + GAIN * level + bumps.get((cell, index), 0.0)
            vout = value - settles.get((cell, index), 0.0)
            bits = [VDD * ((cell >> bit) & 1) for bit in range(5)]
            for offset, sample, adc in ((2e-9, 0.0, 0.9), (16e-9, 0.0, 0.9), (16.1e-9, VDD, value),
                                        (47.9e-9, VDD, value), (48e-9, 0.0, value), (48.1e-9, 0.0, 0.9)):
                rows.append([start + offset, level, vout, adc, sample] + bits)
    path = pathlib.Path(folder) / "inl.dat"
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(inl_fit.COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return path


def figures(capsys, folder):
    assert inl_fit.main(["inl_fit", str(folder)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_known_outlier(tmp_path, capsys):
    # One point 0.6 mV off at the middle level: the fit leaves 6/7 of it,
    # 0.514 mV at the ADC, 1.029 mV at the input through the gain of 0.5.
    record(tmp_path, bumps={(5, 3): 0.6e-3})
    result = figures(capsys, tmp_path)
    assert result["inl_max_mv"] == pytest.approx(0.6 * 6 / 7 / GAIN, rel=1e-3)
    assert result["gain_min"] == pytest.approx(GAIN, rel=1e-3)
    assert result["adc_settle_mv"] == pytest.approx(0.0, abs=1e-6)


def test_worst_cell_in_both_orders(tmp_path, capsys):
    for bumps in ({(3, 3): 0.6e-3, (20, 3): 0.3e-3}, {(3, 3): 0.3e-3, (20, 3): 0.6e-3}):
        record(tmp_path, bumps=bumps)
        assert figures(capsys, tmp_path)["inl_max_mv"] == pytest.approx(0.6 * 6 / 7 / GAIN, rel=1e-3)


def test_settling_worst_and_sign(tmp_path, capsys):
    for settles in ({(0, 0): 0.15e-3, (31, 6): -0.05e-3}, {(0, 0): 0.05e-3, (31, 6): -0.15e-3}):
        record(tmp_path, settles=settles)
        assert figures(capsys, tmp_path)["adc_settle_mv"] == pytest.approx(0.15, rel=1e-3)


def test_missing_read_fails(tmp_path):
    record(tmp_path, skip=(7, 2))
    assert inl_fit.main(["inl_fit", str(tmp_path)]) != 0


def test_missing_file_fails(tmp_path):
    assert inl_fit.main(["inl_fit", str(tmp_path)]) != 0


def test_garbled_file_fails():
    assert inl_fit.main(["inl_fit", str(ROOT / "tests" / "cases" / "inl_garbled")]) != 0
