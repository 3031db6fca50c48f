"""Tests of the sine record spectrum."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ANALYSIS = os.path.join(os.path.dirname(__file__), "..", "analysis")
sys.path.insert(0, ANALYSIS)
import measure  # noqa: E402
import spectrum  # noqa: E402

POINTS = 4096
AMPLITUDE = 0.81
FREQUENCY = 0.49
NOISE = 144e-6
SEED = 1

# The quantiser's own noise in the spur's lobe moves the quantised spur cases by up to 0.7 dB
# with the sine's phase, so every case uses this one phase.
PHASE = 1.0


def phase(points=POINTS):
    return 2 * np.pi * FREQUENCY * np.arange(points) / spectrum.SAMPLE_RATE + PHASE


def quantise(volts):
    return np.array([measure.ideal_code(value) for value in volts])


def sine(amplitude=AMPLITUDE, harmonics=(), noise=0.0, points=POINTS):
    """Volts of the bench's sine with harmonics given as (order, dBc) and white noise in V rms"""
    angle = phase(points)
    volts = amplitude * np.sin(angle)
    for order, level_dbc in harmonics:
        volts += amplitude * 10 ** (level_dbc / 20) * np.sin(order * angle)
    if noise:
        volts += np.random.default_rng(SEED).normal(0.0, noise, points)
    return volts


def write_record(path, codes, header="# sine record\n"):
    with open(path, "w") as handle:
        handle.write(header)
        handle.writelines(f"{code}\n" for code in codes)


# window
def test_window_coefficients():
    coefficients = spectrum.BLACKMAN_HARRIS_7
    assert sum(coefficients) == pytest.approx(1.0, abs=1e-12)
    window = spectrum.blackman_harris(POINTS)
    assert window.max() == pytest.approx(1.0, abs=1e-9)
    assert abs(window[0]) < 1e-6
    print(f"window: peak {window.max():.12f}, end {window[0]:.3e}")


# SNDR
def test_ideal_quantiser():
    figures = spectrum.tone_figures(quantise(sine()))
    print(f"ideal quantiser: sndr_db = {figures.sndr_db:.2f}, tone bin {figures.tone_bin}, "
          f"tone {figures.tone_dbfs:.2f} dBFS")
    assert figures.sndr_db == pytest.approx(88.7, abs=0.5)
    assert figures.tone_bin == 15
    assert figures.tone_dbfs == pytest.approx(20 * math.log10(AMPLITUDE / 1.2), abs=0.01)


def test_volts_read_as_codes():
    volts = sine()
    in_codes = spectrum.tone_figures(quantise(volts))
    in_volts = spectrum.tone_figures(quantise(volts) * 2.4 / measure.CODES - 1.2, full_scale=1.2)
    print(f"codes {in_codes.sndr_db:.3f} dB, volts {in_volts.sndr_db:.3f} dB")
    assert in_volts.sndr_db == pytest.approx(in_codes.sndr_db, abs=1e-6)
    assert in_volts.tone_dbfs == pytest.approx(in_codes.tone_dbfs, abs=1e-6)


def test_white_noise():
    figures = spectrum.tone_figures(quantise(sine(noise=NOISE)))
    print(f"144 uV rms noise: sndr_db = {figures.sndr_db:.2f}")
    assert figures.sndr_db == pytest.approx(71.9, abs=0.3)


def test_rectangular_window_fails():
    figures = spectrum.tone_figures(quantise(sine()), window=np.ones(POINTS))
    print(f"rectangular window: sndr_db = {figures.sndr_db:.2f}")
    assert figures.sndr_db < 60


def test_halved_amplitude_loses_6_db():
    full = spectrum.tone_figures(quantise(sine(noise=NOISE)))
    half = spectrum.tone_figures(quantise(sine(amplitude=AMPLITUDE / 2, noise=NOISE)))
    loss = full.sndr_db - half.sndr_db
    print(f"halved amplitude: {full.sndr_db:.2f} dB to {half.sndr_db:.2f} dB, loss {loss:.2f} dB")
    assert loss == pytest.approx(20 * math.log10(2), abs=0.25)


def test_tone_beside_dc_fails():
    with pytest.raises(measure.MeasureError):
        spectrum.tone_figures(quantise(sine(points=1024)))


def test_record_with_nan_fails():
    volts = sine()
    volts[100] = float("nan")
    with pytest.raises(measure.MeasureError):
        spectrum.tone_figures(volts, full_scale=1.2)


# SFDR
@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5])
def test_spur_between_bins_reads_its_power(offset):
    # Place an unquantised spur at a bin centre, a quarter bin off and half a bin off
    points = np.arange(POINTS)
    frequency = (46 + offset) / POINTS
    volts = sine() + AMPLITUDE * 10 ** (-90 / 20) * np.sin(2 * np.pi * frequency * points)
    figures = spectrum.tone_figures(volts, full_scale=1.2)
    print(f"unquantised spur at bin {46 + offset}: sfdr_db = {figures.sfdr_db:.3f}")
    assert figures.sfdr_db == pytest.approx(90.0, abs=0.01)


def test_third_harmonic():
    figures = spectrum.tone_figures(quantise(sine(harmonics=[(3, -90)])))
    print(f"third harmonic at -90 dBc: sfdr_db = {figures.sfdr_db:.2f}, spur bin {figures.spur_bin}")
    assert figures.sfdr_db == pytest.approx(90.0, abs=0.5)
    assert figures.spur_bin == 46


@pytest.mark.parametrize("third, fifth, spur_bin", [(-90, -100, 46), (-100, -90, 77)])
def test_larger_spur_wins(third, fifth, spur_bin):
    figures = spectrum.tone_figures(quantise(sine(harmonics=[(3, third), (5, fifth)])))
    print(f"third {third} dBc, fifth {fifth} dBc: sfdr_db = {figures.sfdr_db:.2f}, spur bin {figures.spur_bin}")
    assert figures.sfdr_db == pytest.approx(90.0, abs=0.5)
    assert figures.spur_bin == spur_bin


# plot
def test_power_spectrum():
    frequencies, dbfs = spectrum.power_spectrum(quantise(sine()))
    peak = int(np.argmax(dbfs))
    print(f"spectrum: peak {dbfs[peak]:.2f} dBFS at {frequencies[peak]:.4f} Hz")
    assert len(frequencies) == len(dbfs) == POINTS // 2 + 1
    assert frequencies[-1] == pytest.approx(spectrum.SAMPLE_RATE / 2)
    assert frequencies[peak] == pytest.approx(FREQUENCY, abs=spectrum.SAMPLE_RATE / POINTS)
    assert -4.5 < dbfs[peak] < 20 * math.log10(AMPLITUDE / 1.2) + 0.01
    assert np.all(np.isfinite(dbfs))


# record file
def test_record_reads_back(tmp_path):
    codes = quantise(sine())
    path = tmp_path / "record.txt"
    write_record(path, codes, header="# sine record\n\n  # phase 1 rad\n")
    with open(path, "a") as handle:
        handle.write("16384  # extra code\n")
    assert list(spectrum.read_record(str(path))) == list(codes) + [16384]


def test_short_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, quantise(sine())[:spectrum.MIN_POINTS - 1])
    with pytest.raises(measure.MeasureError, match="at least 1024"):
        spectrum.read_record(str(path))


def test_empty_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [])
    with pytest.raises(measure.MeasureError, match="no codes"):
        spectrum.read_record(str(path))


@pytest.mark.parametrize("line", ["16384.5", "code", "16384 16385", "16_384", "0x4000"])
def test_garbled_record_fails(tmp_path, line):
    codes = [str(code) for code in quantise(sine())]
    codes[2000] = line
    path = tmp_path / "record.txt"
    write_record(path, codes)
    with pytest.raises(measure.MeasureError, match="line 2002"):
        spectrum.read_record(str(path))


@pytest.mark.parametrize("code", [-1, 32768])
def test_code_out_of_range_fails(tmp_path, code):
    codes = list(quantise(sine()))
    codes[10] = code
    path = tmp_path / "record.txt"
    write_record(path, codes)
    with pytest.raises(measure.MeasureError, match="outside 0 to 32767"):
        spectrum.read_record(str(path))


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        spectrum.read_record(str(tmp_path / "record.txt"))


# command line
def run_command(path):
    return subprocess.run([sys.executable, os.path.join(ANALYSIS, "spectrum.py"), str(path)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, quantise(sine()))
    result = run_command(path)
    print(result.stdout.strip().replace("\n", ", "))
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"sndr_db", "sfdr_db"}
    assert float(lines["sndr_db"]) == pytest.approx(88.7, abs=0.5)


def test_command_fails_on_garbled_record(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, ["16384", "garbled"])
    result = run_command(path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "spectrum:" in result.stderr and "line 3" in result.stderr
