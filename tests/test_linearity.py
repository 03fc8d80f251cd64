import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import linearity  # noqa: E402
from linearity import RecordError  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def ramp(levels, hits=20, low=-3, high=1027):
    """Codes of a uniform ramp through a converter with the given transition levels (LSB)."""
    points = (np.arange(low * hits, high * hits) + 0.5) / hits
    return np.searchsorted(np.asarray(levels[1:]), points, side="right")


def ideal_levels():
    return np.arange(1024, dtype=float)


# Known answers

def test_ideal_ramp_reads_zero():
    result = linearity.summary(linearity.histogram_linearity(ramp(ideal_levels())))
    assert result["dnl_lsb"] == 0.0
    assert result["inl_lsb"] == 0.0
    assert result["missing_codes"] == 0
    assert result["hits_per_code"] == 20.0


def test_pattern_record_reads_back_exactly():
    # code 300 is 2 LSB wide and code 700 is missing, so the transitions between sit 1 LSB high
    codes, keys = linearity.read_codes(CASES / "ramp_pattern.codes")
    assert keys["hits"] == "4"
    result = linearity.histogram_linearity(codes)
    dnl, inl = result["dnl"], result["inl"]
    assert dnl[300] == 1.0
    assert dnl[700] == -1.0
    assert np.all(dnl[np.r_[1:300, 301:700, 701:1023]] == 0.0)
    assert list(result["missing"]) == [700]
    assert np.all(inl[301:701] == 1.0)
    assert np.all(inl[np.r_[1:301, 701:1024]] == 0.0)
    figures = linearity.summary(result)
    assert figures["dnl_lsb"] == 1.0
    assert figures["dnl_code"] == 300
    assert figures["inl_lsb"] == 1.0
    assert figures["inl_code"] == 301
    assert figures["missing_codes"] == 1


def test_narrow_code_has_negative_dnl_and_inl():
    # transition into code 512 moved up by 0.45 LSB: code 511 wide, code 512 narrow by the same
    levels = ideal_levels()
    levels[512] += 0.45
    result = linearity.histogram_linearity(ramp(levels))
    assert result["dnl"][511] == pytest.approx(0.45, abs=1e-9)
    assert result["dnl"][512] == pytest.approx(-0.45, abs=1e-9)
    assert result["inl"][512] == pytest.approx(0.45, abs=1e-9)
    assert result["inl"][513] == pytest.approx(0.0, abs=1e-9)


def test_end_point_inl_removes_gain():
    # a gain error of 1% moves every transition proportionally, which end-point INL ignores
    levels = 1.0 + (ideal_levels() - 1.0) * 1.01
    result = linearity.summary(linearity.histogram_linearity(ramp(levels, hits=50, high=1040)))
    assert result["inl_lsb"] < 0.05
    assert result["dnl_lsb"] < 0.05


def test_bow_gives_its_inl():
    k = ideal_levels()
    levels = k + 0.8 * np.sin(np.pi * (k - 1) / 1022)
    levels[0] = 0.0
    result = linearity.histogram_linearity(ramp(levels))
    for code in (100, 300, 512, 800):
        assert result["inl"][code] == pytest.approx(levels[code] - code, abs=0.06)
    assert linearity.summary(result)["inl_lsb"] == pytest.approx(0.8, abs=0.06)


# Bad records

def test_ramp_short_of_an_end_fails():
    with pytest.raises(RecordError):
        linearity.histogram_linearity(ramp(ideal_levels(), low=2))
    with pytest.raises(RecordError):
        linearity.histogram_linearity(ramp(ideal_levels(), high=1020))


@pytest.mark.parametrize("name", ["empty.codes", "garbled.codes", "sine_short.codes", "no_such.codes"])
def test_bad_record_fails(name, capsys):
    with pytest.raises(RecordError):
        linearity.read_codes(CASES / name)
    assert linearity.main([str(CASES / name)]) == 1
    assert "linearity:" in capsys.readouterr().err


def test_record_without_header_fails(tmp_path):
    path = tmp_path / "plain.codes"
    path.write_text("512\n513\n")
    with pytest.raises(RecordError):
        linearity.read_codes(path)


def test_code_above_ten_bits_fails(tmp_path):
    path = tmp_path / "wide.codes"
    path.write_text("# codes 2\n512\n1024\n")
    with pytest.raises(RecordError):
        linearity.read_codes(path)


def test_command_prints_the_figures(capsys):
    assert linearity.main([str(CASES / "ramp_pattern.codes")]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = 1.0000" in out
    assert "inl_lsb = 1.0000" in out
    assert "missing_codes = 1" in out
