import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "plots", Path(__file__).resolve().parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def test_figures_reads_named_values(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("noise line\nerr_pct = 1.25\njitter_ps = 0.5\n")
    assert plots.figures(log) == {"err_pct": 1.25, "jitter_ps": 0.5}


def test_figures_of_a_log_without_figures_raises(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("Error: no such vector\n")
    with pytest.raises(ValueError):
        plots.figures(log)


def test_figures_of_a_missing_log_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.figures(tmp_path / "command.log")


def test_values_keys_by_row_and_corner(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nwakeup,tt,52.5,ns,schematic\n"
                     "wakeup,ss_cold,41,ns,schematic\n")
    assert plots.values(table) == {("wakeup", "tt"): 52.5, ("wakeup", "ss_cold"): 41.0}


def test_values_of_another_table_raises(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("name,value\nwakeup,52.5\n")
    with pytest.raises(ValueError):
        plots.values(table)


def test_limit_text_of_each_bound():
    assert plots.limit_text({"min": 45, "max": 55, "unit": "%"}) == "45 to 55 %"
    assert plots.limit_text({"min": 60, "unit": "deg"}) == "at least 60 deg"
    assert plots.limit_text({"max": 3, "unit": "ps", "stretch": True}) == "at most 3 ps (stretch)"


def test_mismatch_cells_give_least_and_greatest_in_either_order():
    spec = {"name": "duty_mismatch", "samples": 20, "unit": "%"}
    for values in ((53.5, 49.3), (49.3, 53.5)):
        table = {("duty_mismatch", f"tt sample {index}"): value
                 for index, value in enumerate(values)}
        assert plots.cells(spec, table)[0].startswith("49.3 to 53.5 %")


def test_pending_row_without_reason_raises(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("datasheet\n")
    with pytest.raises(ValueError):
        plots.pending_rst(pending, tmp_path / "pending.rst")


def test_stretch_row_status_from_its_values():
    spec = {"name": "jitter", "max": 3, "stretch": True}
    for values, word in (((0.5, 3.5), "missed"), ((3.5, 0.5), "missed"), ((0.5, 0.6), "met")):
        table = {("jitter", corner): value for corner, value in zip(("tt", "ff_hot"), values)}
        assert plots.status_text(spec, {}, table) == f"{word}, gates nothing"
    assert plots.status_text(spec, {}, {}) == "not measured, gates nothing"


def test_row_status_from_the_report():
    spec = {"name": "wakeup", "max": 150}
    assert plots.status_text(spec, {"wakeup": "pass"}, {}) == "met"
    assert plots.status_text(spec, {"wakeup": "fail"}, {}) == "missed"
    assert plots.status_text(spec, {}, {}) == "not judged"
