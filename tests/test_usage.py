import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Each program with arguments that lack a value or are not expected, and a missing or garbled
# input, which a callable makes in the test's folder. The inputs of scripts/crossings.py are
# the tables of its own signoff runs, tested in tests/test_crossings.py.
MISSING_ARGUMENT = {
    "scripts/controller_flow.py": [],
    "scripts/crossings.py": ["--jobs"],
    "scripts/datasheet.py": ["--run"],
    "scripts/inl_fit.py": [],
    "scripts/merge_parallel.py": ["one.spice"],
    "scripts/model_agreement.py": ["extra"],
    "scripts/model_enob.py": ["extra"],
    "scripts/plot_record.py": [],
    "scripts/plot_routed.py": [],
    "scripts/record_bench.py": ["extra"],
    "scripts/record_score.py": [],
    "scripts/run_sweep.py": [],
    "scripts/startup.py": [],
    "scripts/strobe_timing.py": [],
    "scripts/trig_mtbf.py": ["extra"],
    "layout/plot.py": ["one.gds", "two.png", "three"],
    "layout/clock_receiver.py": ["one.gds", "two"],
    "layout/sample_array.py": ["one.gds", "two"],
    "layout/strobe_generator.py": ["one.gds", "two"],
}


def garbled_gds(folder):
    path = folder / "results" / "sky130hd" / "acq_controller" / "base" / "6_final.gds"
    path.parent.mkdir(parents=True)
    path.write_text("not a layout\n")
    return path


def routed_run(folder):
    garbled_gds(folder)
    return [str(folder), str(folder / "routed.png")]


def datasheet_run(folder):
    spec = folder / "sumac_strobe" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_garbled" / "values.csv", spec)
    return ["--doc", str(folder), str(folder)]


def blocked_output(folder):
    (folder / "file").write_text("")
    return [str(folder / "file" / "block.gds")]


BAD_INPUT = {
    "scripts/controller_flow.py": lambda folder: ["--reports", str(folder)],
    "scripts/datasheet.py": datasheet_run,
    "scripts/inl_fit.py": lambda folder: [str(CASES / "inl_garbled")],
    "scripts/merge_parallel.py": lambda folder: [str(folder / "none.spice"), str(folder / "out.spice")],
    "scripts/model_agreement.py": lambda folder: [],
    "scripts/model_enob.py": lambda folder: [],
    "scripts/plot_record.py": lambda folder: [str(CASES / "record_garbled" / "record_sine.txt"),
                                              str(folder / "record_pulse.txt"), "test", str(folder / "x.png")],
    "scripts/plot_routed.py": routed_run,
    "scripts/record_bench.py": lambda folder: [],
    "scripts/record_score.py": lambda folder: [str(CASES / "record_garbled" / "record_sine.txt")],
    "scripts/run_sweep.py": lambda folder: [str(CASES / "sweep_garbled")],
    "scripts/startup.py": lambda folder: [str(CASES / "startup_garbled")],
    "scripts/strobe_timing.py": lambda folder: [str(CASES / "strobe_garbled")],
    "scripts/trig_mtbf.py": lambda folder: [],
    "layout/plot.py": lambda folder: [str(garbled_gds(folder)), str(folder / "x.png")],
    "layout/clock_receiver.py": blocked_output,
    "layout/sample_array.py": blocked_output,
    "layout/strobe_generator.py": blocked_output,
}


def run(script, arguments, folder):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / script), *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


def programs():
    found = []
    for folder in ("scripts", "layout"):
        for path in sorted((ROOT / folder).glob("*.py")):
            if 'if __name__ == "__main__":' in path.read_text():
                found.append(f"{folder}/{path.name}")
    return found


def test_every_program_is_listed_and_every_module_is_not_a_program():
    assert sorted(programs()) == sorted(MISSING_ARGUMENT)
    for path in (ROOT / "scripts").glob("*.py"):
        if f"scripts/{path.name}" not in MISSING_ARGUMENT:
            assert not path.read_text().startswith("#!"), path.name


@pytest.mark.parametrize("script", sorted(MISSING_ARGUMENT))
def test_help_prints_the_usage(script, tmp_path):
    result = run(script, ["--help"], tmp_path)
    assert result.returncode == 0
    assert result.stdout.startswith("usage: ")
    assert result.stderr == ""
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("script", sorted(MISSING_ARGUMENT))
def test_missing_argument_prints_the_usage(script, tmp_path):
    result = run(script, MISSING_ARGUMENT[script], tmp_path)
    assert result.returncode == 2
    assert result.stderr.startswith("usage: ")
    assert "Traceback" not in result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("script", sorted(BAD_INPUT))
def test_missing_or_garbled_input_gives_one_line(script, tmp_path):
    result = run(script, BAD_INPUT[script](tmp_path), tmp_path)
    name = pathlib.Path(script).stem
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert result.stderr.startswith(f"{name}: "), result.stderr
    assert " = " not in result.stdout
