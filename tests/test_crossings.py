import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bandwidth | >= 500 | 612.0 | MHz | ss_hot | 612.0 | 900.1 | met |
| noise | <= 0.6 | 0.47 | mV rms | ff_low | 0.41 | 0.47 | met |
"""


def test_corner_table_reads_back_as_the_crossings():
    corners = tomllib.loads(crossings.corner_table(crossings.CROSSINGS))["corner"]
    assert [corner["name"] for corner in corners] == [name for name, *_ in crossings.CROSSINGS]
    by_name = {corner["name"]: corner for corner in corners}
    assert by_name["ss_cold_high"]["vdd"] == 1.98
    assert by_name["ss_cold_high"]["temp"] == -40
    assert by_name["ss_cold_high"]["params"]["vddd"] == 1.98
    assert by_name["ff_low_rc_high"]["res"] == "high"
    assert by_name["ff_low"]["res"] == "low"
    assert by_name["ss_cold_rc_low"]["cap"] == "low"
    assert by_name["sf_cold"]["process"] == "sf" and by_name["sf_cold"]["temp"] == -40
    assert by_name["fs_hot"]["process"] == "fs" and by_name["fs_hot"]["temp"] == 85
    assert {corner["vdd"] for name, corner in by_name.items() if name[:2] in ("sf", "fs")} == {1.62}


def test_rows_of_a_table_in_order():
    header, rows = crossings.result_rows(TABLE)
    assert header.startswith("| Row |")
    assert [row.split("|")[1].strip() for row in rows] == ["bandwidth", "noise"]


@pytest.mark.parametrize("text", [
    "",
    "SIGNOFF ERROR: no such bench\n",
    TABLE.splitlines()[0] + "\n" + TABLE.splitlines()[1] + "\n",
    TABLE.replace("| 612.0 | MHz", "| 612.0 MHz"),
    TABLE.replace("| Row |", "| Name |"),
])
def test_missing_or_garbled_tables_fail(text):
    with pytest.raises(crossings.CrossingError):
        crossings.result_rows(text)
