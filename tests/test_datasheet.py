import importlib.util
import pathlib
import shutil

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

from test_inl_fit import record as inl_record  # noqa: E402

CONFIG = ROOT / "signoff" / "sumac_strobe.toml"
CELLS = ["clock_receiver", "strobe_generator", "sample_array", "readout", "trigger", "trig_sync"]
MIXED = """* The cells of bench inl
* sample_array, extracted by Magic
.subckt sample_array VIN BUS VDD VSS
.ends
* sky130_fd_sc_hd__inv_2
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
.ends
* readout
.subckt readout BUS VOUT VDD VSS
.ends
"""
ARRAY_ALONE = """* The cells of bench bandwidth
* sample_array, extracted by Magic
.subckt sample_array VIN BUS VDD VSS
.ends
"""
SCHEMATIC = """* The cells of bench trigger
* clock_receiver
.subckt clock_receiver CKP CKN IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CKA CKB VDD VSS
.ends
* trigger
.subckt trigger VIN VTH CKA CKB CLR IBIAS TRIG VDD VSS
.ends
"""


def case_values():
    return datasheet.read_values(CASES / "datasheet" / "values.csv")


def rows():
    return {row.name: row for row in datasheet.load_config(CONFIG)[1]}


def of(values, name):
    return [value for value in values if value.row == name]


def test_min_typ_max_over_corners_in_both_orders():
    values = case_values()
    # inl is listed tt, ss_cold, ff_hot and noise the other way round
    for name in ("inl", "noise"):
        group = of(values, name)
        expected = ("0.3 (ff_hot)", "0.5", "0.9 (ss_cold)")
        assert datasheet.summary(group) == expected
        assert datasheet.summary(group[::-1]) == expected


def test_min_max_over_samples_and_typical_mean():
    values = case_values()
    strobe = of(values, "strobe_spread")
    assert datasheet.summary(strobe) == ("1.25 (ss_cold sample 3)", "", "9.5 (ss_cold sample 2)")
    assert datasheet.summary(strobe[::-1]) == ("1.25 (ss_cold sample 3)", "", "9.5 (ss_cold sample 2)")
    fires = of(values, "trigger_fires")
    assert datasheet.summary(fires) == ("0 (tt sample 1)", "1.5 (mean of 2)", "3 (tt sample 2)")


def test_rows_split_by_temperature(tmp_path):
    for folder in ("tt_temp_-40", "tt_temp_85", "ss_cold_temp_-40", "ss_cold_temp_85"):
        write_run(tmp_path / "bandwidth" / folder, ARRAY_ALONE)
    lines = datasheet.characteristic_rows([rows()["bandwidth"]], case_values(), tmp_path, CELLS)
    assert [line[2:6] for line in lines] == [["-40 C", "740 (ss_cold)", "1300", "1300 (tt)"],
                                             ["85 C", "560 (ss_cold)", "950", "950 (tt)"]]
    assert lines[0][7:] == ["at least 500", "extracted", "bandwidth at tt, ss_cold"]


def test_run_folder_names():
    values = case_values()
    names = {value.where: value.folder_name() for value in values}
    assert names["tt temp=-40"] == "tt_temp_-40"
    assert names["ss_cold sample 2"] == "ss_cold_sample_2"
    assert names["ff_hot"] == "ff_hot"


def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)


def test_netlist_marking(tmp_path):
    write_run(tmp_path / "inl" / "tt", MIXED)
    write_run(tmp_path / "bandwidth" / "tt", ARRAY_ALONE)
    write_run(tmp_path / "trigger" / "tt", SCHEMATIC)
    assert datasheet.cells_marking(tmp_path / "inl" / "tt" / "cells.spice", CELLS) \
        == "schematic, sample_array extracted"
    assert datasheet.cells_marking(tmp_path / "bandwidth" / "tt" / "cells.spice", CELLS) == "extracted"
    assert datasheet.cells_marking(tmp_path / "trigger" / "tt" / "cells.spice", CELLS) == "schematic"

    table = rows()
    model_value = datasheet.Value({"row": "model_agreement", "where": "tt", "value": "1.5", "unit": "mV rms",
                                   "netlist": "configured"})
    assert datasheet.marking(table["model_agreement"], [model_value], tmp_path, CELLS) == "model"
    logic_value = datasheet.Value({"row": "controller_setup", "where": "tt", "value": "0.4", "unit": "ns",
                                   "netlist": "configured"})
    assert datasheet.marking(table["controller_setup"], [logic_value], tmp_path, CELLS) == "logic"


def test_sigma_row_marks_from_its_sample_folders(tmp_path):
    write_run(tmp_path / "trigger" / "tt_sample_1", SCHEMATIC)
    write_run(tmp_path / "trigger" / "tt_sample_2", SCHEMATIC)
    offset = of(case_values(), "trigger_offset")[:1]
    assert datasheet.marking(rows()["trigger_offset"], offset, tmp_path, CELLS) == "schematic"
    assert len(datasheet.run_folders(tmp_path, "trigger", offset[0])) == 2


def test_missing_cells_file_fails(tmp_path):
    (tmp_path / "inl" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="cells.spice is missing"):
        datasheet.marking(rows()["inl"], of(case_values(), "inl")[:1], tmp_path, CELLS)
    with pytest.raises(datasheet.DatasheetError, match="run folder of inl at ss_cold is missing"):
        datasheet.marking(rows()["inl"], of(case_values(), "inl")[1:2], tmp_path, CELLS)


def test_missing_rows_are_not_in_this_run():
    table = rows()
    values = case_values()
    logic = [table[name] for name in ("controller_bench", "controller_setup")]
    for line in datasheet.logic_rows(logic, values):
        assert line[3:] == [datasheet.NOT_IN_RUN, datasheet.NOT_IN_RUN]
    model = datasheet.characteristic_rows([table["model_agreement"]], values, "unused", CELLS)
    assert model[0][3:6] == [datasheet.NOT_IN_RUN] * 3
    assert datasheet.enob_rows(table["enob"], values, "unused")[0][1] == datasheet.NOT_IN_RUN


def test_present_controller_rows_are_printed():
    table = rows()
    values = [datasheet.Value({"row": "controller_setup", "where": "tt", "value": "0.42", "unit": "ns",
                               "netlist": "configured"}),
              datasheet.Value({"row": "controller_bench", "where": "tt", "value": "0.0", "unit": "",
                               "netlist": "configured"})]
    lines = datasheet.logic_rows([table["controller_setup"], table["controller_bench"], table["controller_hold"]],
                                 values)
    assert lines[0][3:] == ["0.42 ns", "logic"]
    assert lines[1][3:] == ["0", "logic"]
    assert lines[2][3] == datasheet.NOT_IN_RUN


def test_enob_lists_the_other_figures_of_its_run(tmp_path):
    folder = tmp_path / "model_enob" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model at ss_cold\nenob_bits = 6.8\nnoise_bits = 7.5\n"
                                        "timing_bits = 7.1\n")
    values = [datasheet.Value({"row": "enob", "where": "ss_cold", "value": "6.8", "unit": "bits",
                               "netlist": "configured"})]
    line = datasheet.enob_rows(rows()["enob"], values, tmp_path)[0]
    assert line[:2] == ["ss_cold", "6.8"]
    assert line[3] == "``noise_bits`` 7.5, ``timing_bits`` 7.1"


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="0..9"):
        datasheet.read_values(CASES / "datasheet_garbled" / "values.csv")
    header = tmp_path / "values.csv"
    header.write_text("row,where,value\ninl,tt,0.5\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_values(header)
    where = tmp_path / "where.csv"
    where.write_text("row,where,value,unit,netlist\ninl,at tt,0.5,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot read where"):
        datasheet.read_values(where)
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "absent.csv")


def test_tracking_known_corner(tmp_path):
    frequency, cell30, cell31 = datasheet.read_tracking(CASES / "datasheet" / "tracking_0.4")
    # single poles at 600 and 700 MHz fall through -3 dB at 0.9976 of the pole
    assert datasheet.minus_3db(frequency, cell30) == pytest.approx(598.6e6, rel=2e-3)
    assert datasheet.minus_3db(frequency, cell31) == pytest.approx(698.3e6, rel=2e-3)

    folder = tmp_path / "bandwidth" / "tt_temp_85"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet" / "tracking_0.4", folder)
    value = datasheet.Value({"row": "bandwidth", "where": "tt temp=85", "value": "598.6", "unit": "MHz",
                             "netlist": "configured"})
    curves = datasheet.tracking_curves(tmp_path, [value])
    assert curves[0][1] == pytest.approx(598.6, rel=2e-3)
    assert curves[0][4] == "0.4"
    datasheet.plot_tracking(curves, tmp_path / "tracking.png", "test run")
    assert (tmp_path / "tracking.png").stat().st_size > 1000

    twice = datasheet.Value({"row": "bandwidth", "where": "tt temp=85", "value": "1197", "unit": "MHz",
                             "netlist": "configured"})
    with pytest.raises(datasheet.DatasheetError, match="values.csv has 1197"):
        datasheet.tracking_curves(tmp_path, [twice])


def test_tracking_missing_or_garbled(tmp_path):
    folder = tmp_path / "bandwidth" / "tt_temp_85"
    folder.mkdir(parents=True)
    value = datasheet.Value({"row": "bandwidth", "where": "tt temp=85", "value": "600", "unit": "MHz",
                             "netlist": "configured"})
    with pytest.raises(datasheet.DatasheetError, match="no tracking_"):
        datasheet.tracking_curves(tmp_path, [value])
    (folder / "tracking_0.1").write_text(" 1e7 0 1e7\n 2e7 -1 2e7\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tracking_curves(tmp_path, [value])


def test_agreement_plot(tmp_path):
    read, transistor, model = datasheet.read_agreement(CASES / "datasheet" / "agreement.csv")
    assert read.size == 32
    assert 1e3 * np.max(np.abs(model - transistor)) == pytest.approx(1.0, abs=1e-6)
    assert np.argmax(np.abs(model - transistor)) == 5
    datasheet.plot_agreement(CASES / "datasheet" / "agreement.csv", tmp_path / "model.png", "test run")
    assert (tmp_path / "model.png").stat().st_size > 1000


def test_agreement_with_addresses(tmp_path):
    # the model_agreement bench also writes the cell address of each read
    table = tmp_path / "agreement.csv"
    table.write_text("read,address,transistor_v,model_v\n0,8,0.9,0.902\n1,9,0.95,0.949\n")
    read, transistor, model = datasheet.read_agreement(table)
    assert list(read) == [0, 1]
    assert model - transistor == pytest.approx([0.002, -0.001])


def test_agreement_missing_or_garbled(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_agreement(tmp_path / "agreement.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("read,transistor_v,model_v\n0,0.9,0.9\n1,0.91,nan\n")
    with pytest.raises(datasheet.DatasheetError, match="non-finite"):
        datasheet.read_agreement(garbled)
    swapped = tmp_path / "swapped.csv"
    swapped.write_text("read,model_v,transistor_v\n0,0.9,0.9\n1,0.91,0.91\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_agreement(swapped)


def test_vout_range_from_inl_data(tmp_path):
    # the inl test record reads 0.8 V + 0.5 x input, one cell 2 mV high at 0.1 V
    inl_record(tmp_path, bumps={(7, 0): 2e-3})
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.inl_corner(tmp_path, 99.0)
    worst = datasheet.inl_fit.fit(*datasheet.inl_fit.reads(datasheet.inl_fit.load(tmp_path / "inl.dat"))[:3])[0]
    result = datasheet.inl_corner(tmp_path, round(1e3 * worst.max(), 4))
    assert result["lowest"] == pytest.approx(0.1)
    assert result["highest"] == pytest.approx(0.4)
    assert result["at_lowest"].min() == pytest.approx(0.85, abs=1e-6)
    assert result["at_lowest"].max() == pytest.approx(0.852, abs=1e-6)
    assert result["at_highest"].max() == pytest.approx(1.0, abs=1e-6)
    line = datasheet.vout_rows({"tt": result}, {"tt": "schematic"})[0]
    assert line[:4] == ["tt", "0.8500 to 0.8520", "1.0000 to 1.0000", "0.850 to 1.000"]


def test_same_drawing(tmp_path):
    db = pytest.importorskip("klayout.db")

    def draw(path, shift=0, name="VIN"):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("sample_array")
        top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000 + shift, 500))
        top.shapes(layout.layer(68, 16)).insert(db.Text(name, db.Trans(db.Vector(100, 100))))
        layout.write(str(path))

    draw(tmp_path / "a.gds")
    draw(tmp_path / "b.gds", name="label1x")
    draw(tmp_path / "c.gds", shift=10)
    assert datasheet.same_drawing(tmp_path / "a.gds", tmp_path / "b.gds")
    assert not datasheet.same_drawing(tmp_path / "a.gds", tmp_path / "c.gds")


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert datasheet.main(["datasheet.py", str(tmp_path), "--doc", str(tmp_path)]) == 1
    assert "values.csv" in capsys.readouterr().err


def test_main_names_every_missing_plot(tmp_path, capsys):
    spec_dir = tmp_path / "sumac_strobe" / "spec"
    spec_dir.mkdir(parents=True)
    shutil.copy(CASES / "datasheet" / "values.csv", spec_dir)
    (tmp_path / "sumac_strobe" / "report.json").write_text("{}")
    doc = tmp_path / "doc"
    doc.mkdir()
    status = datasheet.main(["datasheet.py", str(tmp_path), "--doc", str(doc), "--run", "test run",
                             "--gds", str(tmp_path / "absent.gds")])
    error = capsys.readouterr().err
    assert status == 1
    for plot in ("tracking", "inl", "strobe", "trigger", "record", "model", "array", "routed", "tables"):
        assert f"missing {plot}:" in error
    assert not list(doc.iterdir())
