import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import spectrum  # noqa: E402
from linearity import RecordError, read_codes  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
POINTS = 4096
CYCLES = 2039


def tone(amplitude, cycles=CYCLES, phase=0.3):
    n = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * cycles * n / POINTS + phase)


# Known answers

def test_ideal_quantiser():
    codes, keys = read_codes(CASES / "sine_ideal.codes")
    figures = spectrum.sine_figures(codes, int(keys["cycles"]))
    assert figures["sndr_db"] == pytest.approx(61.96, abs=0.2)
    assert figures["enob"] == pytest.approx(10.0, abs=0.05)
    assert figures["amplitude_dbfs"] == pytest.approx(0.0, abs=0.02)


def test_harmonic_sets_sndr_and_thd():
    # no quantisation: a third harmonic 40 dB down is all the distortion there is
    x = 512 + tone(400.0) + tone(4.0, cycles=3 * CYCLES, phase=1.1)
    figures = spectrum.sine_figures(x, CYCLES)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)


def test_noise_power_not_amplitude():
    # white noise of 1 LSB rms under a tone of 400 LSB peak: SNR = 20 log10(400 / sqrt(2) / 1)
    generator = np.random.default_rng(7)
    x = 512 + tone(400.0) + generator.normal(0.0, 1.0, POINTS)
    figures = spectrum.sine_figures(x, CYCLES)
    assert figures["sndr_db"] == pytest.approx(20 * math.log10(400 / math.sqrt(2)), abs=0.3)


def test_amplitude_in_dbfs():
    figures = spectrum.sine_figures(512 + tone(512 * 10 ** (-6.0 / 20)) + tone(0.5, cycles=5), CYCLES)
    assert figures["amplitude_dbfs"] == pytest.approx(-6.0, abs=1e-6)


def test_wrong_tone_bin_reads_no_signal():
    codes, _ = read_codes(CASES / "sine_ideal.codes")
    assert spectrum.sine_figures(codes, CYCLES + 2)["sndr_db"] < -20


def test_incoherent_or_out_of_band_tone_fails():
    codes, _ = read_codes(CASES / "sine_ideal.codes")
    with pytest.raises(RecordError):
        spectrum.sine_figures(codes, 2048)
    with pytest.raises(RecordError):
        spectrum.sine_figures(codes, 3000)


# Bad records

@pytest.mark.parametrize("name", ["empty.codes", "garbled.codes", "sine_short.codes", "no_such.codes"])
def test_bad_record_fails(name, capsys):
    assert spectrum.main([str(CASES / name), "--cycles", str(CYCLES)]) == 1
    assert "spectrum:" in capsys.readouterr().err


def test_record_without_tone_fails(tmp_path, capsys):
    path = tmp_path / "untold.codes"
    path.write_text("# codes 4\n1\n2\n3\n4\n")
    assert spectrum.main([str(path)]) == 1
    assert "cycles" in capsys.readouterr().err


def test_command_prints_sndr(capsys):
    assert spectrum.main([str(CASES / "sine_ideal.codes")]) == 0
    out = capsys.readouterr().out
    assert out.startswith("sndr_db = 62.0")
