import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import channel_bench  # noqa: E402
import trig_mtbf  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

STRONGARM_LOG = """\
Note: Dynamic gmin stepping completed
level_found         =  1.824944e-01
level at rest 0.182494 V
t_edge              =  1.252029e-08
held_slope_mv_per_ns = 2275.41
level_rest_v = 0.182494
strongarm_tau_ps = 35.8123
strongarm_t0_ps = -303.5
strongarm_delay_1mv_ps = 549.2
strongarm_delay_10mv_ps = 466.1
strongarm_delay_300mv_ps = 324
"""


def test_figures_are_read_as_printed_each_under_its_own_name():
    values = trig_mtbf.figures(STRONGARM_LOG, trig_mtbf.STRONGARM_FIGURES)
    assert values == {"held_slope_mv_per_ns": 2275.41, "level_rest_v": 0.182494, "strongarm_tau_ps": 35.8123,
                      "strongarm_t0_ps": -303.5, "strongarm_delay_1mv_ps": 549.2,
                      "strongarm_delay_10mv_ps": 466.1, "strongarm_delay_300mv_ps": 324.0}


def test_the_last_printed_value_of_a_name_counts():
    values = trig_mtbf.figures("latch_tau_ps = 10\nlatch_tau_ps = 29.6\n", ["latch_tau_ps"])
    assert values == {"latch_tau_ps": 29.6}
    values = trig_mtbf.figures("latch_tau_ps = 29.6\nlatch_tau_ps = 10\n", ["latch_tau_ps"])
    assert values == {"latch_tau_ps": 10.0}


def test_a_missing_figure_fails():
    log = STRONGARM_LOG.replace("strongarm_tau_ps = 35.8123\n", "")
    with pytest.raises(channel_bench.BenchError, match="strongarm_tau_ps"):
        trig_mtbf.figures(log, trig_mtbf.STRONGARM_FIGURES)


@pytest.mark.parametrize("value", ["35.8.1", "tau", "nan", "inf", "$&strongarm_tau_ps"])
def test_a_garbled_figure_fails(value):
    log = STRONGARM_LOG.replace("strongarm_tau_ps = 35.8123", f"strongarm_tau_ps = {value}")
    with pytest.raises(channel_bench.BenchError, match="strongarm_tau_ps"):
        trig_mtbf.figures(log, trig_mtbf.STRONGARM_FIGURES)


def test_an_empty_log_fails():
    with pytest.raises(channel_bench.BenchError):
        trig_mtbf.figures("", trig_mtbf.LATCH_FIGURES)


def test_the_latch_deck_gets_each_figure_in_its_own_vector_at_full_precision():
    strongarm = {"held_slope_mv_per_ns": 2275.4137, "level_rest_v": 0.18249411, "strongarm_tau_ps": 35.8,
                 "strongarm_t0_ps": -303.25, "strongarm_delay_1mv_ps": 549.2,
                 "strongarm_delay_10mv_ps": 466.1, "strongarm_delay_300mv_ps": 324.0}
    text = trig_mtbf.latch_template(f"title\n.control\n{trig_mtbf.MARKER}\necho done\n.endc\n", strongarm)
    lines = text.splitlines()
    assert lines[2:6] == ["let held_slope_mv_per_ns = 2275.4137", "let level_rest = 0.18249411",
                          "let strongarm_tau_ps = 35.8", "let strongarm_t0_ps = -303.25"]
    assert lines[6] == "echo done"
    assert trig_mtbf.MARKER not in text


@pytest.mark.parametrize("count", [0, 2])
def test_a_latch_deck_without_one_marker_fails(count):
    template = "title\n" + (trig_mtbf.MARKER + "\n") * count + ".end\n"
    with pytest.raises(channel_bench.BenchError, match="marker"):
        trig_mtbf.latch_template(template, dict.fromkeys(trig_mtbf.STRONGARM_FIGURES, 1.0))


def test_the_project_decks_print_and_take_what_the_script_expects():
    strongarm = (ROOT / "benches" / trig_mtbf.STRONGARM_DECK).read_text()
    latch = (ROOT / "benches" / trig_mtbf.LATCH_DECK).read_text()
    for name in trig_mtbf.STRONGARM_FIGURES:
        assert f'echo "{name} = ' in strongarm
    for name in trig_mtbf.LATCH_FIGURES:
        assert f'echo "{name} = ' in latch
    assert latch.count(trig_mtbf.MARKER) == 1
    body = latch.split(trig_mtbf.MARKER, 1)[1]
    for vector in trig_mtbf.HANDED_ON.values():
        assert vector in body
