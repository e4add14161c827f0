# Coupling balance tests

import pytest

from measure.coupling import farads, imbalances, main, read_couplings


@pytest.mark.parametrize("text, value", [("4.9e-16", 4.9e-16), ("0.49f", 4.9e-16), ("490a", 4.9e-16), ("1p", 1e-12)])
def test_capacitance_values(text, value):
    assert farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "1meg", "", "1.2.3f"])
def test_unreadable_capacitance_fails(text):
    with pytest.raises(ValueError):
        farads(text)


def test_capacitors_are_summed_by_net_pair(cases):
    couplings, nets = read_couplings(cases / "layout" / "coupling.spice", "opamp_core")
    assert couplings[frozenset(("xamp_tail", "xamp_o1n"))] == pytest.approx(0.30)
    assert couplings[frozenset(("outap", "xamp_o1n"))] == pytest.approx(0.30)
    assert "ctl" in nets and "vinn" in nets


def test_single_and_mirrored_neighbours(cases):
    couplings, nets = read_couplings(cases / "layout" / "coupling.spice", "opamp_core")
    rows = imbalances(couplings, nets, "xamp_o1p", "xamp_o1n")
    worst = rows[0]
    assert worst[0] == pytest.approx(0.6)
    assert worst[1:3] == ("outap", "outan")
    tail = next(row for row in rows if row[1] == "xamp_tail")
    assert tail[0] == pytest.approx(0.10)
    assert all(row[1] != "vss" for row in rows)


def test_worst_is_found_in_both_orders(cases, tmp_path):
    text = (cases / "layout" / "coupling.spice").read_text()
    swapped = text.replace("C3 outap xamp_o1p 2.0e-15", "C3 outap xamp_o1p 1.4e-15")
    swapped = swapped.replace("C4 outan xamp_o1n 1.4e-15", "C4 outan xamp_o1n 2.0e-15")
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(swapped)
    couplings, nets = read_couplings(netlist, "opamp_core")
    assert imbalances(couplings, nets, "xamp_o1p", "xamp_o1n")[0][0] == pytest.approx(0.6)


def test_figures_are_printed(cases, capsys):
    assert main([str(cases / "layout" / "coupling.spice")]) == 0
    out = capsys.readouterr().out
    assert "coupling_o1_ff = 0.600" in out
    assert "coupling_za_ff = 0.050" in out
    assert "coupling_zb_ff = 0.100" in out


def test_netlist_from_the_environment(cases, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "layout" / "coupling.spice"))
    assert main([]) == 0
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert main([]) == 1


@pytest.mark.parametrize("change", [
    (".ends opamp_core", ""),
    ("C9 xamp_o1p xamp_o1n 1.5f", "C9 xamp_o1p xamp_o1n"),
    ("C12 xamp_zbp ctl 900a", "C12 xamp_zbp ctl 900x"),
    (".subckt opamp_core", ".subckt other"),
])
def test_garbled_netlist_fails(cases, tmp_path, change):
    text = (cases / "layout" / "coupling.spice").read_text()
    assert change[0] in text
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text.replace(change[0], change[1]))
    assert main([str(netlist)]) == 1


def test_missing_pair_fails(cases, tmp_path):
    text = (cases / "layout" / "coupling.spice").read_text().replace("xamp_zbn", "xamp_other")
    netlist = tmp_path / "no_zbn.spice"
    netlist.write_text(text)
    assert main([str(netlist)]) == 1


def test_missing_netlist_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice")]) == 1
