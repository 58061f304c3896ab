import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import model_agreement  # noqa: E402
import model_enob  # noqa: E402
import model_params  # noqa: E402
from channel_bench import CELLS  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"


def read_parameters(path):
    """The per-cell columns and the scalars of a model parameter file."""
    scalars, cells = {}, []
    for line in pathlib.Path(path).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "cell":
            cells.append([float(word) for word in words[2:]])
        else:
            scalars[words[0]] = float(words[1])
    cells = np.array(cells)
    return scalars, {"pedestal_v": cells[:, 0], "gain": cells[:, 1], "dt_ns": cells[:, 2],
                     "tau_ns": cells[:, 3]}


def write_parameters(path, scalars, cells):
    lines = [f"{name} {value!r}" for name, value in scalars.items()]
    lines += [f"cell {index} {float(cells['pedestal_v'][index])!r} {float(cells['gain'][index])!r} "
              f"{float(cells['dt_ns'][index])!r} {float(cells['tau_ns'][index])!r}" for index in range(CELLS)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# comparison

def test_compare_known_answer():
    transistor = 0.9 + 0.05 * np.sin(np.arange(CELLS))
    gain = np.full(CELLS, 0.5)
    model = transistor + 0.5e-3 * np.where(np.arange(CELLS) % 2, 1.0, -1.0)
    rms, largest = model_agreement.compare(transistor, model, gain)
    assert rms == pytest.approx(1.0e-3, rel=1e-6)
    assert largest == pytest.approx(1.0e-3, rel=1e-6)


def test_compare_one_cell_off():
    transistor = np.full(CELLS, 0.9)
    model = transistor.copy()
    model[5] += 0.58 * 20e-3
    rms, largest = model_agreement.compare(transistor, model, np.full(CELLS, 0.58))
    assert rms == pytest.approx(20e-3 / math.sqrt(CELLS), rel=1e-6)
    assert largest == pytest.approx(20e-3, rel=1e-6)


def test_compare_rejects_garbled_records():
    good = np.full(CELLS, 0.9)
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.compare(good[:31], good, np.ones(CELLS))
    bad = good.copy()
    bad[3] = np.nan
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.compare(good, bad, np.ones(CELLS))
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.compare(good, good, np.zeros(CELLS))


def test_divider_phase():
    assert model_agreement.divider_phase(12.57, 0.52) == 2
    assert model_agreement.divider_phase(14.57, 0.52) == 3
    assert model_agreement.divider_phase(16.57, 0.52) == 0
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.divider_phase(13.57, 0.52)


def test_missing_and_garbled_reads(tmp_path):
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.model_reads(tmp_path / "missing.txt")
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.model_reads(CASES / "garbled_reads.txt")
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.transistor_reads(tmp_path / "missing.txt", 1.8)
    with pytest.raises(model_enob.EnobError):
        model_enob.read_records(CASES / "garbled_enob_reads.txt")


# the model in Icarus

def run_record(work, parameters):
    binary = work / "record.vvp"
    if not binary.exists():
        sources = [str(ROOT / source) for source in model_agreement.MODEL_SOURCES]
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], check=True)
    reads = work / f"{parameters.stem}_reads.txt"
    run = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={parameters}",
                          "+divider_phase=2", f"+reads={reads}", "+vin_step_ns=0.001"],
                         capture_output=True, text=True)
    return run, reads


def test_model_record_of_the_sine(tmp_path):
    run, reads = run_record(tmp_path, CASES / "tt.params")
    assert run.returncode == 0, run.stdout
    values, addresses = model_agreement.model_reads(reads)
    assert list(addresses) == list(range(8, CELLS)) + list(range(8))
    scalars, cells = read_parameters(CASES / "tt.params")
    held = (values - cells["pedestal_v"][addresses]) / cells["gain"][addresses]
    # cell k of the record held 0.25 + 0.135 sin(2 pi 0.1 GHz t) at t = T + k ns, delayed by tau
    times = np.arange(CELLS)
    basis = np.column_stack([np.sin(0.2 * math.pi * times), np.cos(0.2 * math.pi * times), np.ones(CELLS)])
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    amplitude = math.hypot(coefficients[0], coefficients[1])
    tau = float(np.mean(cells["tau_ns"]))
    assert amplitude == pytest.approx(0.135 / math.sqrt(1 + (0.2 * math.pi * tau) ** 2), rel=0.01)
    assert coefficients[2] == pytest.approx(0.25, abs=1e-3)
    assert np.std(held - basis @ coefficients) < 1e-3


def test_one_cell_off_fails_the_agreement(tmp_path):
    run, reads = run_record(tmp_path, CASES / "tt.params")
    assert run.returncode == 0
    reference, addresses = model_agreement.model_reads(reads)
    scalars, cells = read_parameters(CASES / "tt.params")
    cells["pedestal_v"][5] += 0.02
    slipped = tmp_path / "slipped.params"
    write_parameters(slipped, scalars, cells)
    run, reads = run_record(tmp_path, slipped)
    assert run.returncode == 0
    values, _ = model_agreement.model_reads(reads)
    rms, largest = model_agreement.compare(reference, values, cells["gain"][addresses])
    assert rms > 3e-3
    assert largest == pytest.approx(0.02 / cells["gain"][5], rel=0.01)


def test_incomplete_parameters_stop_the_model(tmp_path):
    scalars, cells = read_parameters(CASES / "tt.params")
    del scalars["noise_v"]
    broken = tmp_path / "broken.params"
    write_parameters(broken, scalars, cells)
    run, _ = run_record(tmp_path, broken)
    assert run.returncode != 0 or "incomplete" in run.stdout
    run, _ = run_record(tmp_path, tmp_path / "missing.params")
    assert run.returncode != 0 or "cannot open" in run.stdout


# ENOB

def synthetic_records(error_v, seed=3):
    generator = np.random.default_rng(seed)
    records = 16
    nominal = np.concatenate([100.0 * record + np.arange(CELLS) for record in range(records)])
    phase = np.repeat(generator.uniform(0, 2 * math.pi, records), CELLS)
    gain = np.tile(np.linspace(0.57, 0.59, CELLS), records)
    pedestal = np.tile(np.linspace(0.78, 0.79, CELLS), records)
    held = 0.25 + 0.135 * np.sin(2 * math.pi * 0.05 * nominal + phase) + generator.normal(0, error_v, nominal.size)
    return pedestal + gain * held, nominal, phase, pedestal, gain


def test_enob_known_answer():
    values, nominal, phase, pedestal, gain = synthetic_records(0.3e-3)
    bits, error = model_enob.enob(values, nominal, phase, pedestal, gain)
    assert error == pytest.approx(0.3e-3, rel=0.1)
    assert bits == pytest.approx(model_enob.bits(0.135, 0.3e-3), abs=0.15)
    more, _ = model_enob.enob(*synthetic_records(0.6e-3))
    assert bits - more == pytest.approx(1.0, abs=0.2)


def test_enob_rejects_a_swapped_time_or_phase():
    values, nominal, phase, pedestal, gain = synthetic_records(0.3e-3)
    with pytest.raises(model_enob.EnobError):
        model_enob.enob(values, -nominal, phase, pedestal, gain)
    with pytest.raises(model_enob.EnobError):
        model_enob.enob(values, nominal, -phase, pedestal, gain)


def test_enob_rejects_too_few_reads():
    values, nominal, phase, pedestal, gain = synthetic_records(0.3e-3)
    with pytest.raises(model_enob.EnobError):
        model_enob.enob(values[:40], nominal[:40], phase[:40], pedestal[:40], gain[:40])


# parameters from the block runs

def test_combine_known_answer():
    read_gain = np.linspace(0.57, 0.59, CELLS)
    reads = np.array([0.7 + read_gain * level for level in model_params.READ_LEVELS_V])
    offsets = 7.9e-9 + np.linspace(-2e-12, 2e-12, CELLS)
    write = {"offsets_s": np.vstack([offsets, offsets]), "clk125_delay_s": 0.5e-9}
    hold = {"pedestal_v": np.linspace(-8e-3, -7e-3, CELLS), "gain": np.full(CELLS, 1.004),
            "aperture_s": -40e-12, "curvature_per_v": 0.0}
    parameters = model_params.combine(write, hold, reads, np.full(CELLS, 150e-12), 0.33)
    assert parameters["gain"] == pytest.approx(read_gain * 1.004, rel=1e-9)
    assert parameters["pedestal_v"] == pytest.approx(0.7 + read_gain * hold["pedestal_v"], rel=1e-9)
    assert parameters["tau_ns"] == pytest.approx(np.full(CELLS, 0.150), rel=1e-9)
    assert parameters["dt_ns"][0] == pytest.approx(-2e-3)
    assert parameters["first_sample_ns"] == pytest.approx(7.86)
    assert parameters["noise_v"] == pytest.approx(0.33e-3)


def test_combine_rejects_a_bad_read_gain():
    reads = np.array([np.full(CELLS, 0.76), np.full(CELLS, 0.76)])
    write = {"offsets_s": np.full((1, CELLS), 7.9e-9), "clk125_delay_s": 0.5e-9}
    hold = {"pedestal_v": np.zeros(CELLS), "gain": np.ones(CELLS), "aperture_s": 0.0,
            "curvature_per_v": 0.0}
    with pytest.raises(model_params.ParameterError):
        model_params.combine(write, hold, reads, np.full(CELLS, 150e-12), 0.33)


def test_tau_from_phase():
    tau = 150e-12
    phase = np.full(CELLS, -math.atan(2 * math.pi * 100e6 * tau))
    assert model_params.tau_from_phase(phase) == pytest.approx(np.full(CELLS, tau), rel=1e-9)
    phase[7] = 1.0
    with pytest.raises(model_params.ParameterError):
        model_params.tau_from_phase(phase)


def ramp_write(aperture_s, tau_s, curvature=0.0, dc=True):
    """Held levels of a write run whose cells hold aperture_s after their strobes' crossings."""
    instants = 30e-9 + np.arange(CELLS) * 1e-9
    pedestal = np.linspace(-8e-3, -7e-3, CELLS)
    gain = 1.004

    def held(level):
        return pedestal + gain * level + curvature * (level - 0.25) ** 2

    ramp = held(model_params.ramp_level(instants + aperture_s - tau_s))
    rows = [ramp] + ([held(level) for level in model_params.WRITE_LEVELS_V] if dc else [])
    return {"instants_s": np.vstack([instants] * len(rows)), "held_v": np.vstack(rows)}


@pytest.mark.parametrize("aperture", [-40e-12, 25e-12])
def test_aperture_from_the_ramp(aperture):
    tau = np.full(CELLS, 157e-12)
    hold = model_params.hold_transfer(ramp_write(aperture, tau), tau)
    assert hold["aperture_s"] == pytest.approx(aperture, abs=0.5e-12)
    assert hold["gain"] == pytest.approx(np.full(CELLS, 1.004), rel=1e-6)


def test_curvature_from_the_ramp_alone():
    tau = np.full(CELLS, 157e-12)
    hold = model_params.hold_transfer(ramp_write(0.0, tau, curvature=0.02, dc=False), tau)
    assert hold["curvature_per_v"] == pytest.approx(0.02, rel=1e-3)
    assert hold["aperture_s"] == 0.0
    flipped = model_params.hold_transfer(ramp_write(0.0, tau, curvature=-0.02, dc=False), tau)
    assert flipped["curvature_per_v"] == pytest.approx(-0.02, rel=1e-3)


def test_hold_node_names():
    assert model_params.hold_node("X1 xcell5_cs VSS cap", "xarray", 5) == "xarray.xcell5_cs"
    assert model_params.hold_node("xcell5 VIN BUS", "xarray", 5) == "xarray.xcell5.cs"


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("phase_cell0 = -1.2E-01\nnoise\ninput_referred_mv = 0.33\n")
    assert model_params.printed(log, r"phase_cell\d+") == {"phase_cell0": -0.12}
    log.write_text("input_referred_mv = nan-ish\n")
    with pytest.raises(model_params.ParameterError):
        model_params.printed(log, "input_referred_mv")


def test_read_figures_reject_garbled_and_missing(tmp_path):
    with pytest.raises(model_params.ParameterError):
        model_params.read_figures(tmp_path / "missing.txt")
    garbled = tmp_path / "model_read.txt"
    garbled.write_text("time v(sample) v(vadc_low) v(vadc_high) v(vout_low)\n0 1.8 0.9 0.9\n")
    with pytest.raises(model_params.ParameterError):
        model_params.read_figures(garbled)
