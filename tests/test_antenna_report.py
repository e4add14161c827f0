# Antenna report tests

import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("antenna_report", ROOT / "layout" / "antenna_report.py")
antenna_report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(antenna_report)


def test_clean_report_passes(cases):
    assert antenna_report.read_items(cases / "antenna" / "clean.lyrdb") == []
    assert antenna_report.main([str(cases / "antenna" / "clean.lyrdb")]) == 0


def test_items_are_counted_by_category(cases):
    categories = antenna_report.read_items(cases / "antenna" / "two_items.lyrdb")
    assert sorted(categories) == ["Ant.b_Metal2", "Ant.b_Metal3"]
    assert antenna_report.main([str(cases / "antenna" / "two_items.lyrdb")]) == 1


def test_one_bad_report_fails_the_list(cases):
    paths = [str(cases / "antenna" / "clean.lyrdb"), str(cases / "antenna" / "two_items.lyrdb")]
    assert antenna_report.main(paths) == 1
    assert antenna_report.main(paths[::-1]) == 1


def test_missing_report_fails(tmp_path):
    assert antenna_report.main([str(tmp_path / "absent.lyrdb")]) == 1
    assert antenna_report.main([]) == 1


def test_garbled_report_fails(tmp_path):
    cut = tmp_path / "cut.lyrdb"
    cut.write_text("<?xml version='1.0'?>\n<report-database>\n <items>\n  <item>")
    assert antenna_report.main([str(cut)]) == 1
    empty = tmp_path / "no_items.lyrdb"
    empty.write_text("<?xml version='1.0'?>\n<report-database><categories/></report-database>\n")
    with pytest.raises(ValueError):
        antenna_report.read_items(empty)
    assert antenna_report.main([str(empty)]) == 1
