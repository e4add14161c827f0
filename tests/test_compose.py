# Bench runner tests

import importlib.util
import subprocess
from types import SimpleNamespace

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("compose", ROOT / "benches" / "compose.py")
compose = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compose)


def test_transient_fallback_voids_the_run(cases):
    log = (cases / "op_transient_fallback.log").read_text()
    bad = compose.log_failures(log)
    assert "Note: Transient op started" in bad
    assert "Note: Transient op finished successfully" in bad
    assert compose.log_failures(log, allow_fallback=True) == []


def test_gmin_stepping_is_a_dc_point(cases):
    assert compose.log_failures((cases / "op_gmin_stepping.log").read_text()) == []


def test_simulate_stops_on_the_fallback(cases, tmp_path, monkeypatch):
    log = (cases / "op_transient_fallback.log").read_text()

    # stand in for ngspice with a run that exits cleanly
    def fake_run(command, **options):
        return SimpleNamespace(returncode=0, stdout="vos_mv = -45.3\n", stderr=log)

    monkeypatch.setattr(subprocess, "run", fake_run)
    with pytest.raises(SystemExit, match="transient fallback"):
        compose.simulate("run.sp", str(tmp_path))
    assert log in (tmp_path / "ngspice.log").read_text()
    assert compose.simulate("run.sp", str(tmp_path), allow_fallback=True) == ("vos_mv = -45.3\n", True)


def test_fallback_reruns_from_a_settled_circuit(cases, tmp_path, monkeypatch, capsys):
    fallback = (cases / "op_transient_fallback.log").read_text()
    clean = (cases / "op_gmin_stepping.log").read_text()
    deck = tmp_path / "tb.sp"
    deck.write_text("Title\n.option gmin=1e-15\n.control\nop\necho vos\n.endc\n.end\n")
    calls = []

    # the first run falls back, the settling run writes its end, the second run converges
    def fake_run(command, cwd, **options):
        name = command[-1].rsplit("/", 1)[-1]
        calls.append(name)
        if name == "settle.sp":
            assert "tran " in open(command[-1]).read()
            (tmp_path / "settled.txt").write_text((cases / "settled_nodes.txt").read_text())
            return SimpleNamespace(returncode=0, stdout="", stderr=fallback)
        if calls.count("run.sp") == 1:
            return SimpleNamespace(returncode=0, stdout="vos_mv = -45.3\n", stderr=fallback)
        assert "nodeset.inc" in open(command[-1]).read()
        return SimpleNamespace(returncode=0, stdout="vos_mv = 5.35\n", stderr=clean)

    monkeypatch.setattr(subprocess, "run", fake_run)
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "c.spice"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr("sys.argv", ["compose.py", str(deck), "--settle", "0.03"])
    compose.main()
    printed = capsys.readouterr().out
    assert calls == ["run.sp", "settle.sp", "run.sp"]
    assert "vos_mv = 5.35" in printed and "-45.3" not in printed
    assert (tmp_path / "nodeset.inc").read_text().count(".nodeset") == 2


def test_fallback_without_settle_fails(cases, tmp_path, monkeypatch):
    fallback = (cases / "op_transient_fallback.log").read_text()
    deck = tmp_path / "tb.sp"
    deck.write_text("Title\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(subprocess, "run", lambda command, **options: SimpleNamespace(
        returncode=0, stdout="vos_mv = -45.3\n", stderr=fallback))
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "c.spice"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr("sys.argv", ["compose.py", str(deck)])
    with pytest.raises(SystemExit, match="transient fallback"):
        compose.main()


def test_nodesets_come_from_the_last_row(cases):
    lines = compose.nodeset_lines(cases / "settled_nodes.txt")
    assert lines == [".nodeset v(out)=0.6", ".nodeset v(xop.tail)=0.85"]


@pytest.mark.parametrize("name", ["settled_short_row.txt", "settled_garbled.txt", "missing.txt",
                                  "settled_header_only.txt", "one_row.txt"])
def test_bad_settled_file_fails(cases, name):
    with pytest.raises(ValueError):
        compose.nodeset_lines(cases / name)


def test_params_must_be_name_value():
    assert compose.parse_params("phase=2 entry=1") == {"phase": "2", "entry": "1"}
    with pytest.raises(SystemExit):
        compose.parse_params("phase")
