# Centroid offset tests

import pytest

from measure.centroid import GROUPS, centroid_offset, extracted_devices, main, read_instances


def test_mirrored_instance_is_placed_by_its_transform(cases):
    centres, _ = read_instances(cases / "layout" / "input_row.mag")
    assert centres["XM1a"] == pytest.approx((0.5, 0.25))
    assert centres["XM1d"] == pytest.approx((15.5, 0.25))


def test_abba_row_shares_its_centroid(cases):
    centres, _ = read_instances(cases / "layout" / "input_row.mag")
    assert centroid_offset(centres, GROUPS["opamp_core"]["input_pair"]) == pytest.approx(0.0, abs=1e-9)


def test_aabb_row_is_two_pitches_off(cases):
    centres, _ = read_instances(cases / "layout" / "input_row_aabb.mag")
    assert centroid_offset(centres, GROUPS["opamp_core"]["input_pair"]) == pytest.approx(10.0)


def test_rotated_capacitor_block(cases):
    centres, _ = read_instances(cases / "layout" / "three_sides.mag")
    assert centres["XCaXCS1_1"] == pytest.approx((16.8, -10.0))
    assert centroid_offset(centres, GROUPS["opamp_core"]["cmfb_caps_a"]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("moved", ["XCaXCR_1", "XCaXCS1_0"])
def test_worst_side_is_found_whichever_side_moves(cases, tmp_path, moved):
    text = (cases / "layout" / "three_sides.mag").read_text().splitlines()
    at = text.index(next(line for line in text if line.endswith(moved)))
    words = text[at + 1].split()
    words[3] = str(int(words[3]) + 400)
    text[at + 1] = " ".join(words)
    layout = tmp_path / "moved.mag"
    layout.write_text("\n".join(text) + "\n")
    centres, _ = read_instances(layout)
    assert centroid_offset(centres, GROUPS["opamp_core"]["cmfb_caps_a"]) == pytest.approx(1.0)


def test_figures_are_printed(cases, capsys, monkeypatch):
    monkeypatch.setattr("measure.centroid.GROUPS", {"opamp_core": {"input_pair": GROUPS["opamp_core"]["input_pair"]}})
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([str(cases / "layout" / "input_row_aabb.mag")]) == 0
    assert "input_pair_um = 10.000" in capsys.readouterr().out


def test_layout_is_compared_with_the_extracted_netlist(cases, capsys, monkeypatch):
    monkeypatch.setattr("measure.centroid.GROUPS", {"opamp_core": {"input_pair": GROUPS["opamp_core"]["input_pair"]}})
    netlist = cases / "layout" / "input_row.spice"
    assert extracted_devices(netlist, "opamp_core") == {"sg13_lv_pmos": 4}
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert main([str(cases / "layout" / "input_row.mag")]) == 0
    assert "the same 4 devices" in capsys.readouterr().out


def test_cell_without_groups_fails(cases, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([str(cases / "layout" / "input_row.mag"), "--cell", "comparator"]) == 1
    assert "no matched groups are listed for comparator" in capsys.readouterr().err


def test_layout_that_was_not_extracted_fails(cases, tmp_path, capsys):
    text = (cases / "layout" / "input_row.spice").read_text()
    netlist = tmp_path / "three.spice"
    netlist.write_text(text.replace("X3 tail vinp o1p vdda sg13_lv_pmos", "* dropped"))
    assert main([str(cases / "layout" / "input_row.mag"), "--netlist", str(netlist)]) == 1
    assert "not the extracted one" in capsys.readouterr().err
    assert main([str(cases / "layout" / "input_row.mag"), "--netlist", str(tmp_path / "absent.spice")]) == 1


def test_missing_group_member_fails(cases, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([str(cases / "layout" / "input_row.mag")]) == 1
    assert "no instance matches" in capsys.readouterr().err


def test_missing_layout_fails(tmp_path):
    assert main([str(tmp_path / "absent.mag")]) == 1


@pytest.mark.parametrize("change", [
    ("magscale 1 2", "magscale 1 1"),
    ("transform 1 0 1000 0 1 0", "transform 1 0 x 0 1 0"),
    ("box 0 0 200 100\nuse", "use"),
])
def test_garbled_layout_fails(cases, tmp_path, change):
    text = (cases / "layout" / "input_row.mag").read_text()
    assert change[0] in text
    layout = tmp_path / "garbled.mag"
    layout.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(ValueError):
        read_instances(layout)
