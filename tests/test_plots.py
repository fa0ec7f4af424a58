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
    spec = {"name": "duty_mismatch", "samples": 2, "unit": "%"}
    for values in ((53.5, 49.3), (49.3, 53.5)):
        table = {("duty_mismatch", f"tt sample {index}"): value
                 for index, value in enumerate(values, 1)}
        assert plots.cells(spec, table) == ["49.3 to 53.5 % (2 samples)", "", ""]


def test_mismatch_cells_keep_each_corner_and_count_missing_samples():
    spec = {"name": "duty_corners", "samples": 3, "unit": "%",
            "corners": ["ss_cold", "ff_hot"]}
    table = {("duty_corners", "ss_cold sample 1"): 52.0,
             ("duty_corners", "ss_cold sample 3"): 47.5,
             ("duty_corners", "ff_hot sample 1"): 49.0,
             ("duty_corners", "ff_hot sample 2"): 50.5,
             ("duty_corners", "ff_hot sample 3"): 51.0,
             ("duty_corners", "ss_cold"): 10.0,
             ("other", "tt sample 1"): 99.0}
    assert plots.cells(spec, table) == ["", "47.5 to 52 % (2 of 3 samples)",
                                        "49 to 51 % (3 samples)"]
    without_ff_hot = {key: value for key, value in table.items()
                      if not key[1].startswith("ff_hot")}
    assert plots.cells(spec, without_ff_hot)[2] == "not measured"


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
    assert plots.status_text(spec, {"wakeup": "error"}, {}) == "missed"
    assert plots.status_text(spec, {}, {}) == "not judged"


def test_sample_values_read_each_sample_and_skip_those_without_the_figure(tmp_path):
    spec = {"name": "duty_corners", "figure": "clk700.duty_pct", "samples": 3,
            "corners": ["ss_cold", "ff_hot"], "config": "vco", "unit": "%"}
    bench = tmp_path / "vco" / "spec" / "clk700"
    logs = {"ss_cold_sample_1": "duty_pct = 52.5\n",
            "ss_cold_sample_2": "Traceback: wrdata file not found\n",
            "ss_cold_sample_3": "f_mhz = 700\nduty_pct = 47.25\n",
            "ff_hot_sample_1": "duty_pct = 49\n",
            "ff_hot_sample_3": "duty_pct = 51\n"}
    for folder, text in logs.items():
        (bench / folder).mkdir(parents=True)
        (bench / folder / "post.log").write_text(text)
    (bench / "ff_hot_sample_2").mkdir()
    (bench / "ff_hot_sample_2" / "run.log").write_text("search_done = 1\nduty_pct = 50\n")
    found = plots.sample_values(tmp_path, spec)
    assert found == {("duty_corners", "ss_cold sample 1"): 52.5,
                     ("duty_corners", "ss_cold sample 3"): 47.25,
                     ("duty_corners", "ff_hot sample 1"): 49.0,
                     ("duty_corners", "ff_hot sample 2"): 50.0,
                     ("duty_corners", "ff_hot sample 3"): 51.0}
    assert plots.cells(spec, found) == ["", "47.25 to 52.5 % (2 of 3 samples)",
                                        "49 to 51 % (3 samples)"]


def test_sample_values_of_a_garbled_or_unfinite_figure_raise(tmp_path):
    spec = {"name": "duty_corners", "figure": "clk700.duty_pct", "samples": 2,
            "corners": ["ss_cold"], "config": "vco"}
    bench = tmp_path / "vco" / "spec" / "clk700"
    for index in (1, 2):
        (bench / f"ss_cold_sample_{index}").mkdir(parents=True)
    (bench / "ss_cold_sample_1" / "post.log").write_text("duty_pct = 51.0\n")
    for text in ("duty_pct = 5O.1\n", "duty_pct = nan\n"):
        (bench / "ss_cold_sample_2" / "post.log").write_text(text)
        with pytest.raises(ValueError):
            plots.sample_values(tmp_path, spec)


def write_run(root, model, tune, linearity):
    """A sign-off run folder with the model's and tune's logs and the linearity row."""
    spec = root / "vco" / "spec"
    rows = ["row,where,value,unit,netlist"]
    for corner in plots.CORNERS:
        for bench, log, figures in (("model", "command.log", model[corner]),
                                    ("tune", "post.log", tune[corner])):
            folder = spec / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / log).write_text("".join(f"{name} = {value:.6g}\n"
                                              for name, value in figures.items()))
        if corner in linearity:
            rows.append(f"linearity,{corner},{linearity[corner]:.6g},%,schematic")
    (spec / "values.csv").write_text("\n".join(rows) + "\n")


def run_of(gains, errors, tune_gains, tune_errors):
    model = {corner: {"kvco_mhz_per_v": gain, "lin_err_pct": error}
             for corner, gain, error in zip(plots.CORNERS, gains, errors)}
    tune = {corner: {"kvco_mhz_per_v": gain, "lin_err_pct": error}
            for corner, gain, error in zip(plots.CORNERS, tune_gains, tune_errors)}
    return model, tune, dict(zip(plots.CORNERS, tune_errors))


def test_model_against_tune_puts_each_corner_beside_tune(tmp_path):
    write_run(tmp_path, *run_of((1950, 1700, 2200), (0.4, 0.5, 0.3),
                                (1900, 1800, 2100), (1.86, 1.98, 1.66)))
    rows = plots.model_against_tune(tmp_path)
    assert [row[0] for row in rows] == list(plots.CORNERS)
    assert rows[0] == ["tt", "1950", "1900", "1.03", "0.4", "1.86", "0.215"]
    # model below and above tune, so a swapped ratio shows
    assert rows[1][3] == "0.944" and rows[2][3] == "1.05"


def test_model_against_tune_without_a_linearity_row_raises(tmp_path):
    model, tune, linearity = run_of((1950,) * 3, (0.4,) * 3, (1900,) * 3, (1.86,) * 3)
    del linearity["ss_cold"]
    write_run(tmp_path, model, tune, linearity)
    with pytest.raises(ValueError):
        plots.model_against_tune(tmp_path)


def test_model_against_tune_with_a_mismatched_log_raises(tmp_path):
    model, tune, linearity = run_of((1950,) * 3, (0.4,) * 3, (1900,) * 3, (1.86,) * 3)
    linearity["ff_hot"] = 2.5
    write_run(tmp_path, model, tune, linearity)
    with pytest.raises(ValueError):
        plots.model_against_tune(tmp_path)


def test_model_against_tune_without_a_model_log_raises(tmp_path):
    write_run(tmp_path, *run_of((1950,) * 3, (0.4,) * 3, (1900,) * 3, (1.86,) * 3))
    (tmp_path / "vco" / "spec" / "model" / "tt" / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        plots.model_against_tune(tmp_path)


def test_mean_of_the_eight_nodes():
    log = {f"fit_400_clock_c_s{stage}{side}_ff": 8.0 + stage for stage in range(1, 5)
           for side in "pn"}
    assert plots.mean_of("fit_400_clock_c_", "_ff")(log) == pytest.approx(10.5)
    del log["fit_400_clock_c_s3n_ff"]
    with pytest.raises(ValueError):
        plots.mean_of("fit_400_clock_c_", "_ff")(log)


def test_rows_take_the_locked_rows_then_the_project_rows(tmp_path):
    for name in plots.CONFIGS:
        (tmp_path / f"{name}.limits.toml").write_text(
            f'[[spec]]\nname = "{name}_locked"\nfigure = "b.x"\nmax = 1\n')
        (tmp_path / f"{name}.toml").write_text(
            f'include = "signoff/{name}.limits.toml"\n' + (
                '[[spec]]\nname = "own"\nfigure = "b.y"\nmax = 0\n' if name == "vco" else ""))
    found = plots.rows(tmp_path)
    assert [spec["name"] for spec in found] == [f"{name}_locked" for name in plots.CONFIGS] + ["own"]
    assert found[-1]["project"] and not found[0].get("project")
    assert plots.source_text(found[-1]) == "whole VCO, project row"
    assert plots.source_text(found[0]) == "whole VCO"


def test_rows_without_a_configuration_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.rows(tmp_path)
