import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import channel_bench  # noqa: E402
import record_bench  # noqa: E402


# decks

def test_deck_gets_header_and_netlist_after_its_title_and_its_includes_inlined(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "x.sp").write_text("* included\n.model m d_cosim sim_args=[\"$ROOT/build/a.vvp\"]\n")
    text = channel_bench.deck_text("record: a title\n.include $ROOT/benches/x.sp\n.end\n",
                                   "/run/header.spice", "/run/cells.spice", str(tmp_path))
    lines = text.splitlines()
    assert lines[0] == "record: a title"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3:5] == ["* included", '.model m d_cosim sim_args=["./root/build/a.vvp"]']
    assert lines[-1] == ".end"
    assert "$ROOT" not in text


def test_missing_include_fails(tmp_path):
    with pytest.raises(channel_bench.BenchError):
        channel_bench.deck_text("title\n.include $ROOT/benches/none.sp\n", "h", "n", str(tmp_path))


@pytest.mark.parametrize("template", ["", "* no title\n.end\n", ".include x\n.end\n"])
def test_deck_without_a_title_fails(template):
    with pytest.raises(channel_bench.BenchError):
        channel_bench.deck_text(template, "h", "n", "/project")


# ngspice runs

def test_decks_run_side_by_side_and_a_failed_run_is_named(tmp_path):
    channel_bench.prepare(tmp_path)
    (tmp_path / "divider.sp").write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n"
                                         ".control\nop\nprint v(b)\n.endc\n.end\n")
    channel_bench.simulate(tmp_path, ["divider.sp"])
    printed = re.search(r"v\(b\) = (\S+)", (tmp_path / "divider.log").read_text())
    assert float(printed.group(1)) == pytest.approx(0.75)
    assert (tmp_path / "root").resolve() == channel_bench.ROOT
    with pytest.raises(channel_bench.BenchError, match="missing.sp"):
        channel_bench.simulate(tmp_path, ["divider.sp", "missing.sp"])


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(channel_bench.BenchError, match="SIGNOFF_DIR"):
        channel_bench.environment()
    assert record_bench.main(["record_bench"]) != 0
    assert "error_mv" not in capsys.readouterr().out


# crossings and the ADC value

def test_crossings_of_a_triangle_by_direction():
    time = np.arange(5.0)
    wave = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert channel_bench.crossings(time, wave, 0.5, True) == pytest.approx([0.25, 2.25])
    assert channel_bench.crossings(time, wave, 0.5, False) == pytest.approx([1.75, 3.75])


def test_adc_value_is_taken_just_before_the_falling_edge_only():
    time = np.linspace(0, 10e-9, 10001)
    sample = np.where((time % 2e-9) < 1e-9, 1.8, 0.0)
    vadc = time * 1e9
    values = channel_bench.adc_values(time, vadc, channel_bench.crossings(time, sample, 0.9, False))
    # falls at 1, 3, 5, 7, 9 ns less the 0.25 ns guard time; rises would give 2, 4, 6, 8
    assert np.allclose(values, [0.75, 2.75, 4.75, 6.75, 8.75], atol=2e-3)


def test_adc_value_ignores_the_step_across_the_edge():
    # one long step from 0.5 ns before the edge to after it, where VADC has jumped
    time = np.array([0.0, 0.5e-9, 1.2e-9, 2e-9])
    sample = np.array([1.8, 1.8, 0.0, 0.0])
    vadc = np.array([1.0, 1.0, 5.0, 5.0])
    edges = channel_bench.crossings(time, sample, 0.9, False)
    assert channel_bench.adc_values(time, vadc, edges)[0] == 1.0


def test_sampling_edge_before_the_waveform_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(channel_bench.BenchError):
        channel_bench.adc_points(time, [0.1e-9])


def test_bench_clock_rises_every_period_and_is_high_for_half_of_it():
    lines = [line.split() for line in channel_bench.bench_clock_text(8.0, 20.0).splitlines()
             if not line.startswith("*")]
    times = [float(time) for time, _ in lines]
    levels = [level for _, level in lines]
    assert times == pytest.approx([0.0, 4e-9, 8e-9, 12e-9, 16e-9, 20e-9])
    assert levels == ["1s", "0s", "1s", "0s", "1s", "0s"]


def test_prepared_folder_holds_the_bench_clock(tmp_path):
    channel_bench.prepare(tmp_path)
    text = (tmp_path / "bench_clock.txt").read_text()
    assert text.splitlines()[1:3] == ["0.0e-9 1s", "4.0e-9 0s"]
    assert float(text.splitlines()[-1].split()[0]) >= 1.7e-6
