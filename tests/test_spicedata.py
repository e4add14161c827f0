# wrdata reader tests

import numpy as np
import pytest

from measure.spicedata import read_wrdata


def test_reads_every_vector_of_a_good_file(cases):
    data = read_wrdata(cases / "bits_10110.txt", ["v(dout)", "v(clk)"])
    assert list(data) == ["time", "v(dout)", "v(clk)"]
    assert len(data["time"]) == 254
    assert data["time"][1] == pytest.approx(1e-10)
    assert data["v(clk)"][1] == pytest.approx(0.012)
    assert data["time"][-1] == pytest.approx(156.25e-6)
    assert np.max(data["v(dout)"]) == pytest.approx(1.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_vector_fails(cases):
    with pytest.raises(ValueError, match="no vector v\\(rdy\\)"):
        read_wrdata(cases / "bits_10110.txt", ["v(dout)", "v(rdy)"])


def test_repeated_time_keeps_the_later_row(cases):
    data = read_wrdata(cases / "time_repeated.txt", ["v(dout)", "v(clk)"])
    assert list(data["time"]) == pytest.approx([0, 1e-10, 2e-10, 4e-10])
    assert list(data["v(dout)"]) == pytest.approx([0, 0, 1.2, 1.2])
    assert data["v(clk)"][2] == pytest.approx(0.036)


@pytest.mark.parametrize("name, message", [
    ("garbled_value.txt", "not a number"),
    ("short_row.txt", "2 columns, header names 3"),
    ("time_backwards.txt", "time is not increasing"),
    ("one_row.txt", "at least 2"),
    ("no_singlescale.txt", "wr_singlescale"),
    ("no_vecnames.txt", "wr_vecnames"),
])
def test_garbled_file_fails(cases, name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(cases / name)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(path)


def test_value_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a) \n 0 1 \n 1e-9 nan \n 2e-9 1 \n")
    with pytest.raises(ValueError, match="not finite"):
        read_wrdata(path)
