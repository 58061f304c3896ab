import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_parallel  # noqa: E402

NETLIST = """\
* a block, extracted by Magic
.subckt block A B G VDD VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=1.97 as=0.4872 ps=3.94 w=1.68 l=4
X1 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.3 ps=2.2 w=1.68 l=4
X2 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.01 pd=0.5
+ as=0.02 ps=0.6 w=1.68 l=4
X3 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1.68 l=2
X4 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1.68 l=4
X5 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1.68 l=4
X6 A G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1.68 l=4
X7 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=6 l=4 nf=2
X8 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=3 l=4
X9 A VSS VSS sky130_fd_pr__res_high_po_0p35 l=5.1
C0 A VSS 1.5e-15
.ends block
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_become_one_device_with_summed_width_fingers_and_junctions():
    text, before, after = merge_parallel.merge(NETLIST)
    assert (before, after) == (9, 6)
    found = devices(text)
    # X0, X1 (drain and source the other way round) and X2 (a continued line) are one transistor
    assert set(found) == {"X0", "X3", "X4", "X5", "X6", "X7", "X9"}
    merged = parameters(found["X0"])
    assert found["X0"].split()[1:6] == ["A", "G", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert float(merged["w"]) == pytest.approx(5.04)
    assert merged["nf"] == "3"
    assert merged["l"] == "4"
    # X1's drain is X0's source, so its as and ps add to X0's ad and pd
    assert float(merged["ad"]) == pytest.approx(0.2436 + 0.3 + 0.01)
    assert float(merged["as"]) == pytest.approx(0.4872 + 0.1 + 0.02)
    assert float(merged["pd"]) == pytest.approx(1.97 + 2.2 + 0.5)
    assert float(merged["ps"]) == pytest.approx(3.94 + 1.1 + 0.6)


def test_devices_that_differ_in_length_net_gate_model_or_finger_width_stay_apart():
    found = devices(merge_parallel.merge(NETLIST)[0])
    assert parameters(found["X3"])["l"] == "2"
    assert found["X4"].split()[1] == "B"
    assert found["X5"].split()[2] == "B"
    assert found["X6"].split()[5] == "sky130_fd_pr__nfet_01v8_lvt"
    # two 3 um fingers and one 3 um device merge; the 1.68 um fingers do not join them
    seven = parameters(found["X7"])
    assert (float(seven["w"]), seven["nf"]) == (9.0, "3")
    assert [float(seven[key]) for key in ("ad", "as", "pd", "ps")] == [6.0, 10.0, 8.0, 12.0]


def test_other_lines_stay_as_they_are_and_in_order():
    lines = merge_parallel.merge(NETLIST)[0].splitlines()
    assert lines[:2] == ["* a block, extracted by Magic", ".subckt block A B G VDD VSS"]
    assert "X9 A VSS VSS sky130_fd_pr__res_high_po_0p35 l=5.1" in lines
    assert lines.index("C0 A VSS 1.5e-15") == len(lines) - 2
    assert lines[-1] == ".ends block"


@pytest.mark.parametrize("bad", [
    "X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1.68",
    "X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=wide l=4",
    "X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as ps=1 w=1 l=4",
    "X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=4 nf=1.5",
    "+ w=1",
])
def test_a_garbled_device_fails(bad):
    with pytest.raises(merge_parallel.MergeError):
        merge_parallel.merge(bad + "\n")


def test_the_program_writes_the_merged_netlist_and_says_so(tmp_path):
    source = tmp_path / "block.spice"
    source.write_text(NETLIST)
    output = tmp_path / "merged.spice"
    assert merge_parallel.main(["merge_parallel", str(source), str(output)]) == 0
    text = output.read_text()
    assert text.startswith(f"* written by scripts/merge_parallel.py from {source}: 9 MOSFETs merged into 6\n")
    assert devices(text).keys() == devices(merge_parallel.merge(NETLIST)[0]).keys()


def test_a_netlist_without_mosfets_fails(tmp_path):
    source = tmp_path / "block.spice"
    source.write_text("* nothing\n.subckt block A\nC0 A 0 1f\n.ends block\n")
    assert merge_parallel.main(["merge_parallel", str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
