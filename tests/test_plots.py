# Results table generator tests

import importlib.util
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

PLOTS = ROOT / "benches" / "plots"
PENDING = {"modulator:spec:peak_sndr": "the model is not written yet"}


def _load():
    sys.path.insert(0, str(PLOTS))
    spec = importlib.util.spec_from_file_location("results_table", PLOTS / "results_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


table = _load()
ROWS, CORNERS = table.load_rows()
NAMES = [corner["name"] for corner in CORNERS]


def _lines(path, pending=PENDING):
    values = table.read_values(path, ROWS, NAMES)
    lines = table.summarize(ROWS, CORNERS, values, pending)
    return {line[0].rsplit("``", 2)[-2]: line for line in lines}


def _reversed(cases, tmp_path):
    lines = (cases / "values_small.csv").read_text().splitlines()
    path = tmp_path / "values_reversed.csv"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    return path


def test_known_values_are_read(cases):
    values = table.read_values(cases / "values_small.csv", ROWS, NAMES)
    assert len(values["settling_a"]) == 4
    assert values["settling_a"][1] == ("ss_1p08V_0C", "", 4.5053, "us")
    assert values["phase_margin_a_mismatch"][1] == ("tt_1p20V_27C", "sample 2", 71.0602, "deg")
    assert values["offset"][0][:2] == ("tt_1p20V_27C", "3sigma of 30 samples")
    assert values["decision_order"] == [("ss_1p08V_0C", "", 1.0, "")]


def test_value_at_each_corner_and_met(cases):
    line = _lines(cases / "values_small.csv")["settling_a"]
    assert line[1] == "at most 10 us"
    assert line[2:6] == ["2.252 us", "4.505 us", "4.094 us", "1.926 us"]
    assert line[6] == "extracted core"
    assert line[7] == "met"


def test_one_corner_over_the_limit_is_missed(cases):
    line = _lines(cases / "values_small.csv")["settling_b"]
    assert line[3] == "10.5 us"
    assert line[7] == "missed"


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_sample_in_both_orders(cases, tmp_path, order):
    path = cases / "values_small.csv" if order == "as written" else _reversed(cases, tmp_path)
    lines = _lines(path)

    # a max limit takes the largest, a min limit the smallest
    assert lines["settling_a_mismatch"][2] == "4.218 us (worst of 3, sample 2)"
    assert lines["phase_margin_a_mismatch"][2] == "71.06 deg (worst of 3, sample 2)"
    assert lines["conversion_tt"][2] == "0.1147 %FS (worst of 3, vin_fs=-0.7)"
    assert lines["settling_a_mismatch"][3:6] == ["", "", ""]


def test_statistic_row_gives_its_range(cases):
    line = _lines(cases / "values_small.csv")["offset"]
    assert line[1] == "none, reported"
    assert line[2] == "-27.11 to 23.2 mV (mean ± 3 sigma of 30 samples)"
    assert line[7] == "reported"


def test_row_without_figures_points_to_pending(cases):
    lines = _lines(cases / "values_small.csv")
    assert lines["peak_sndr"][2:6] == ["not measured"] * 4
    assert lines["peak_sndr"][6] == "model, parameters from the extracted core"
    assert lines["peak_sndr"][7] == "not measured, pending as ``modulator:spec:peak_sndr``"

    # a stretch row points to the pending row of the same figure
    assert lines["peak_sndr_stretch"][7].endswith("pending as ``modulator:spec:peak_sndr``")


def test_missing_corner_is_not_measured(cases):
    lines = _lines(cases / "values_small.csv")
    assert lines["phase_margin_b"][4] == "not measured"
    assert lines["phase_margin_b"][7] == "not measured at ss_1p08V_70C"

    # a row limited to one corner leaves the others blank
    assert lines["pd_current"][2:6] == ["", "", "", "45.8 nA"]
    assert lines["pd_current"][7] == "met"


def test_project_rows_and_schematic_sources(cases):
    lines = _lines(cases / "values_small.csv")
    assert lines["decision_order"][1] == "at least 1, project row"
    assert lines["decision_order"][3] == "1"
    assert lines["decision_order"][6] == "schematic"
    assert lines["cm_phase_margin_a"][6] == "schematic"
    assert lines["logic_leakage"][6] == "schematic"


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        table.read_values(tmp_path / "values.csv", ROWS, NAMES)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(ValueError, match="empty"):
        table.read_values(path, ROWS, NAMES)


@pytest.mark.parametrize("name, message", [
    ("values_garbled.csv", "not a number"),
    ("values_bad_header.csv", "header"),
    ("values_short_row.csv", "columns"),
    ("values_unknown_row.csv", "not in the configuration"),
    ("values_unknown_corner.csv", "unknown corner"),
])
def test_garbled_file_fails(cases, name, message):
    with pytest.raises(ValueError, match=message):
        table.read_values(cases / name, ROWS, NAMES)


def test_script_fails_on_a_run_without_values(tmp_path):
    result = subprocess.run([sys.executable, str(PLOTS / "results_table.py"), str(tmp_path),
                             "--out", str(tmp_path / "results.rst")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "values.csv is missing" in result.stderr
    assert not (tmp_path / "results.rst").exists()


def test_script_fails_on_a_garbled_run(cases, tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(cases / "values_garbled.csv", tmp_path / "spec" / "values.csv")
    result = subprocess.run([sys.executable, str(PLOTS / "results_table.py"), str(tmp_path),
                             "--out", str(tmp_path / "results.rst")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not (tmp_path / "results.rst").exists()


def test_script_names_its_origin_first(cases, tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(cases / "values_small.csv", tmp_path / "spec" / "values.csv")
    out = tmp_path / "results.rst"
    result = subprocess.run([sys.executable, str(PLOTS / "results_table.py"), str(tmp_path),
                             "--out", str(out), "--command", "make figures RUN=x"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    first = out.read_text().splitlines()[0]
    assert first.startswith(".. Generated by benches/plots/results_table.py (make figures RUN=x)")
    assert f"from {tmp_path}/spec/values.csv, work tree at revision " in first


def _git(folder, *arguments):
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                        "GIT_COMMITTER_EMAIL": "t@t", "PATH": "/usr/bin:/bin", "HOME": str(folder)})


def test_revision_ignores_the_plots_own_outputs(tmp_path, monkeypatch):
    import run_data
    (tmp_path / "doc" / "figures").mkdir(parents=True)
    (tmp_path / "doc" / "figures" / "curve.png").write_bytes(b"old")
    (tmp_path / "doc" / "datasheet_results.rst").write_text("old\n")
    (tmp_path / "bench.sp").write_text("old\n")
    _git(tmp_path, "init", "-q")
    _git(tmp_path, "add", "-A")
    _git(tmp_path, "commit", "-qm", "start")
    monkeypatch.setattr(run_data, "ROOT", str(tmp_path))

    # rewritten outputs leave the revision clean, a changed source marks it
    (tmp_path / "doc" / "figures" / "curve.png").write_bytes(b"new")
    (tmp_path / "doc" / "datasheet_results.rst").write_text("new\n")
    clean = run_data.revision()
    assert len(clean) == 12 and not clean.endswith("-dirty")
    (tmp_path / "bench.sp").write_text("new\n")
    assert run_data.revision() == f"{clean}-dirty"
