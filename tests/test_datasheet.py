import hashlib
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from burstamp import curves, datasheet, measure
from burstamp.curves import CurveError
from burstamp.datasheet import DatasheetError, Line

CASES = Path(__file__).parent / "cases"
PENDING = CASES / "datasheet_pending"
CONFIG = "signoff/burstamp.toml"

POUT = Line("Output power", "dBm", ("pout",), bench="chain")
SUPPLY = Line("Supply power", "mW", ("supply_power",), "chain.supply_mw", "chain", digits=1)
H2 = Line("Second harmonic", "dBc", printed="chain.h2_dbc", bench="chain", digits=0)
STRESS = Line("Largest nfet_01v8 pair", "V", ("stress_nfet",), bench="wake", condition="vdd=1.98", digits=3)
MODEL = Line("Model against transistors", "dB", ("model_agreement",), bench="model")


def run_folder(tmp_path, edit=None):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_run", folder)
    if edit:
        path = folder / "spec" / "values.csv"
        path.write_text(edit(path.read_text()))
    return folder


def open_case(folder, netlist="extracted"):
    return datasheet.open_run("burstamp", CONFIG, [folder], PENDING, netlist)


def reversed_lines(text):
    header, *lines = text.splitlines()
    return "\n".join([header, *reversed(lines)]) + "\n"


@pytest.mark.parametrize("edit", [None, reversed_lines])
def test_minimum_typical_and_maximum_in_either_order(tmp_path, edit):
    run = open_case(run_folder(tmp_path, edit))
    assert datasheet.summary(datasheet.corner_values(POUT, run)) == (10.74, 13.88, 14.68)
    assert datasheet.summary(datasheet.corner_values(STRESS, run)) == (1.898, 1.934, 1.966)


def test_a_row_of_one_corner_is_filled_from_the_printed_figures(tmp_path):
    run = open_case(run_folder(tmp_path))
    values = datasheet.corner_values(SUPPLY, run)
    assert values == {"tt": 72.54, "ss_cold": 45.71, "ss_hot": 45.02, "ff_hot": 92.04}
    assert datasheet.summary(datasheet.corner_values(H2, run)) == (-121.3, -120.37, -95.4)


def test_samples_give_their_range(tmp_path):
    run = open_case(run_folder(tmp_path))
    lines = (Line("Output power, every sample", "dBm", ("pout_mismatch",)),
             Line("Second harmonic", "dBc", ("h2_spread",), digits=1))
    table = "\n".join(datasheet.sample_table("Mismatch", lines, run))
    assert "13.86 to 13.90" in table and "tt, 3 samples" in table
    assert "-72.5 to -25.1" in table


def test_a_missing_corner_fails(tmp_path):
    run = open_case(run_folder(tmp_path, lambda text: text.replace("pout,ss_hot,10.74,dBm,schematic\n", "")))
    with pytest.raises(DatasheetError, match="pout has no value at 'ss_hot'"):
        datasheet.corner_values(POUT, run)


def test_a_missing_printed_figure_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "chain" / "ff_hot" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="supply_mw at 'ff_hot'"):
        datasheet.corner_values(SUPPLY, open_case(folder))


def test_a_missing_row_fails_unless_it_is_pending(tmp_path):
    run = open_case(run_folder(tmp_path, lambda text: text.replace("pout,", "p_out,")))
    with pytest.raises(DatasheetError, match="row pout is not in"):
        datasheet.corner_table("Table", [(POUT, run)])
    table = "\n".join(datasheet.corner_table("Table", [(MODEL, run)]))
    assert "- not in the run" in table
    assert "model_agreement was not in the run (the model is not built yet)." in table


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        open_case(tmp_path / "nothing")


@pytest.mark.parametrize("old, new", [
    ("pout,ss_hot,10.74,dBm", "pout,ss_hot,10.7x,dBm"),
    ("pout,ss_hot,10.74,dBm", "pout,ss_hot,nan,dBm"),
    ("pout,ss_hot,10.74,dBm,schematic", "pout,ss_hot,10.74,dBm"),
    ("row,where,value", "row,place,value"),
])
def test_a_garbled_values_file_fails(tmp_path, old, new):
    with pytest.raises(DatasheetError):
        open_case(run_folder(tmp_path, lambda text: text.replace(old, new)))


@pytest.mark.parametrize("line", ["supply_mw = 4x5.1", "supply_mw = nan", "supply_mw = 12.0 mW"])
def test_a_garbled_printed_figure_fails(tmp_path, line):
    folder = run_folder(tmp_path)
    log = folder / "spec" / "chain" / "ss_hot" / "post.log"
    log.write_text(log.read_text().replace("supply_mw = 45.02", line))
    with pytest.raises(DatasheetError):
        datasheet.corner_values(SUPPLY, open_case(folder))


def test_a_stale_run_fails(tmp_path):
    root = tmp_path / "project"
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "block.spice").write_text("* changed\n")
    report = {"name": "burstamp", "verdict": "OPEN",
              "inputs": {"cells/block.spice": hashlib.sha256(b"* as run\n").hexdigest()}}
    assert datasheet.stale_inputs(report, root) == ["cells/block.spice"]
    report["inputs"]["cells/block.spice"] = hashlib.sha256(b"* changed\n").hexdigest()
    assert datasheet.stale_inputs(report, root) == []


def test_a_run_of_the_other_netlist_fails(tmp_path):
    with pytest.raises(DatasheetError, match="the extracted of pa_core, where the schematic is needed"):
        open_case(run_folder(tmp_path), "schematic")


def test_a_report_of_another_configuration_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "report.json").write_text(json.dumps({"name": "pa_core", "verdict": "PASS", "inputs": {}}))
    with pytest.raises(DatasheetError, match="a run of pa_core"):
        open_case(folder)


def test_the_command_fails_on_a_missing_run(tmp_path):
    assert datasheet.main(["--signoff", str(tmp_path / "nothing"), "--out", str(tmp_path / "tables.rst")]) == 1
    assert not (tmp_path / "tables.rst").exists()


def test_supply_points_are_sorted_by_supply(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "datasheet_supply.csv", tmp_path / "spec" / "values.csv")
    assert curves.supply_points(tmp_path) == [(1.62, 11.9144, 46.163), (1.8, 13.8768, 48.2539),
                                              (1.98, 15.1421, 48.362)]


def test_model_columns_are_found_by_name():
    model = curves.read_model(CASES / "datasheet_model_supply.csv")
    assert list(model) == ["vdd", "pout_dbm", "drain_eff_pct"]
    assert model["vdd"].tolist() == [1.62, 1.8, 1.98]
    assert model["pout_dbm"].tolist() == [11.9, 13.9, 15.1]
    assert model["drain_eff_pct"].tolist() == [46.1, 48.3, 47.9]


def test_a_named_model_file_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(CurveError):
        curves.read_model(tmp_path / "missing.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text((CASES / "datasheet_model_supply.csv").read_text().replace("13.9", "13,9"))
    with pytest.raises(CurveError):
        curves.read_model(garbled)
    nameless = tmp_path / "nameless.csv"
    nameless.write_text("a,b\n1,2\n3,4\n")
    with pytest.raises(CurveError, match="no single column"):
        curves.read_model(nameless)


@pytest.mark.parametrize("first, second", [(0.2, 1.0), (1.0, 0.2)])
def test_envelope_follows_a_step_either_way(first, second):
    period = 1 / measure.F0
    time = np.linspace(0, 40 * period, 40 * 200 + 1)
    amplitude = np.where(time < 20 * period, first, second)
    ends, envelope = curves.envelope(time, amplitude * np.sin(2 * np.pi * measure.F0 * time))
    assert len(ends) == 40
    assert envelope[:19] == pytest.approx(first, rel=0.01)
    assert envelope[21:] == pytest.approx(second, rel=0.01)


def test_key_parameters_give_the_corner_range_of_each_main_row(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "KEY_ROWS", ("pout", "stress_nfet"))
    text = "\n".join(datasheet.key_parameters(open_case(run_folder(tmp_path))))
    assert "| Output power at RFOUT | 10.74 | 13.88 | 14.68 | dBm | at least 10 |" in text
    assert "| Largest nfet_01v8 terminal pair (at 1.98 V) | 1.898 | 1.934 | 1.966 | V |" in text


def test_key_parameters_replace_only_the_marked_lines():
    text = f"intro\n{datasheet.KEY_START}\nold table\n{datasheet.KEY_END}\nrest\n"
    new = datasheet.replace_between(text, datasheet.KEY_START, datasheet.KEY_END, ["| new |"])
    assert new == f"intro\n{datasheet.KEY_START}\n| new |\n{datasheet.KEY_END}\nrest\n"


def test_key_parameters_without_their_markers_fail():
    with pytest.raises(DatasheetError, match="key parameters"):
        datasheet.replace_between("a README with no markers\n", datasheet.KEY_START, datasheet.KEY_END, [])
