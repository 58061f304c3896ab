import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import record_bench  # noqa: E402


def test_deck_gets_header_and_netlist_after_its_title_and_its_includes_inlined(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "x.sp").write_text("* included\n.model m d_cosim sim_args=[\"$ROOT/build/a.vvp\"]\n")
    text = record_bench.deck_text("record: a title\n.include $ROOT/benches/x.sp\n.end\n",
                                  "/run/header.spice", "/run/cells.spice", str(tmp_path))
    lines = text.splitlines()
    assert lines[0] == "record: a title"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3:5] == ["* included", '.model m d_cosim sim_args=["./root/build/a.vvp"]']
    assert lines[-1] == ".end"
    assert "$ROOT" not in text


def test_missing_include_fails(tmp_path):
    with pytest.raises(record_bench.BenchError):
        record_bench.deck_text("title\n.include $ROOT/benches/none.sp\n", "h", "n", str(tmp_path))


@pytest.mark.parametrize("template", ["", "* no title\n.end\n", ".include x\n.end\n"])
def test_deck_without_a_title_fails(template):
    with pytest.raises(record_bench.BenchError):
        record_bench.deck_text(template, "h", "n", "/project")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert record_bench.main(["record_bench"]) != 0
    assert "error_mv" not in capsys.readouterr().out
