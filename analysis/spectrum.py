"""Sine record spectrum."""
import re
import sys
from typing import NamedTuple

import numpy as np

import measure

SAMPLE_RATE = 12800 / 98
MIN_POINTS = 1024
DC_BINS = 8
TONE_HALF_WIDTH = 7

# Minimum 7-term Blackman-Harris, from H.-H. Albrecht, "A family of cosine-sum windows for
# high-resolution measurements", IEEE ICASSP 2001
BLACKMAN_HARRIS_7 = (
    0.27105140069342,
    0.43329793923448,
    0.21812299954311,
    0.06592544638803,
    0.01081174209837,
    0.00077658482522,
    0.00001388721735,
)


class ToneFigures(NamedTuple):
    sndr_db: float
    sfdr_db: float
    tone_bin: int
    spur_bin: int
    tone_dbfs: float


def blackman_harris(count):
    """Periodic 7-term Blackman-Harris window of count points."""
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** term * weight * np.cos(term * phase)
               for term, weight in enumerate(BLACKMAN_HARRIS_7))


def checked(record, window):
    """Record and window as float arrays, the window defaulting to Blackman-Harris."""
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or len(values) < MIN_POINTS:
        raise measure.MeasureError(f"a record needs at least {MIN_POINTS} points, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("the record holds a value that is not a number")
    if window is None:
        window = blackman_harris(len(values))
    window = np.asarray(window, dtype=float)
    if window.shape != values.shape:
        raise measure.MeasureError(f"a window of {window.size} points for a record of {values.size}")
    return values, window


def bin_powers(values, window):
    """One-sided power of each bin, mean removed, a sine on a bin centre reading its amplitude squared."""
    spectrum = np.fft.rfft((values - values.mean()) * window) * 2 / window.sum()
    powers = np.abs(spectrum) ** 2
    powers[0] /= 4
    if len(values) % 2 == 0:
        powers[-1] /= 4
    return powers


def tone_figures(record, full_scale=measure.CODES / 2, window=None):
    """SNDR, SFDR, tone bin, largest spur bin and tone level of a sine record.

    full_scale is the peak of a full-scale sine in the record's unit (codes or volts).
    """
    values, window = checked(record, window)
    powers = bin_powers(values, window)
    last = len(powers) - 1

    # Find the tone above the DC bins
    tone = DC_BINS + int(np.argmax(powers[DC_BINS:]))
    if tone - TONE_HALF_WIDTH < DC_BINS or tone + TONE_HALF_WIDTH > last:
        raise measure.MeasureError(f"the tone at bin {tone} of {last} lies too close to DC or Nyquist")
    in_tone = np.zeros(len(powers), dtype=bool)
    in_tone[tone - TONE_HALF_WIDTH:tone + TONE_HALF_WIDTH + 1] = True
    others = ~in_tone
    others[:DC_BINS] = False
    tone_power = powers[in_tone].sum()
    noise_power = powers[others].sum()

    # Take a spur as the window's main lobe around its largest bin, so that its whole power is
    # compared with the tone's and a pure -90 dBc spur reads 90 dB wherever it falls
    candidates = np.where(others, powers, -1.0)
    spur = int(np.argmax(candidates))
    near_spur = np.zeros(len(powers), dtype=bool)
    near_spur[max(spur - TONE_HALF_WIDTH, 0):spur + TONE_HALF_WIDTH + 1] = True
    spur_power = powers[near_spur & others].sum()
    if noise_power <= 0 or spur_power <= 0:
        raise measure.MeasureError("the record holds no power outside the tone")

    # Divide the summed lobe by the noise bandwidth to get the tone's amplitude squared
    bandwidth = len(window) * np.sum(window**2) / window.sum() ** 2
    return ToneFigures(
        sndr_db=float(10 * np.log10(tone_power / noise_power)),
        sfdr_db=float(10 * np.log10(tone_power / spur_power)),
        tone_bin=tone,
        spur_bin=spur,
        tone_dbfs=float(10 * np.log10(tone_power / bandwidth / full_scale**2)),
    )


def power_spectrum(record, full_scale=measure.CODES / 2, sample_rate=SAMPLE_RATE, window=None):
    """Frequencies in Hz and one-sided power in dBFS of each bin, for the datasheet's plot."""
    values, window = checked(record, window)
    powers = bin_powers(values, window)
    frequencies = np.fft.rfftfreq(len(values), 1 / sample_rate)

    # Floor empty bins at -300 dBFS to keep the plot finite
    dbfs = 10 * np.log10(np.maximum(powers / full_scale**2, 1e-30))
    return frequencies, dbfs


def read_record(path):
    """Codes of a record file, one integer a line, # starting a comment."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise measure.MeasureError(f"no record {path}: {error}") from error

    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if not re.fullmatch(r"[+-]?[0-9]+", text):
            raise measure.MeasureError(f"{path} line {number}: not an integer code: {text!r}")
        code = int(text)
        if not 0 <= code < measure.CODES:
            raise measure.MeasureError(f"{path} line {number}: code {code} is outside 0 to {measure.CODES - 1}")
        codes.append(code)

    if not codes:
        raise measure.MeasureError(f"{path} holds no codes")
    if len(codes) < MIN_POINTS:
        raise measure.MeasureError(f"{path} holds {len(codes)} codes, at least {MIN_POINTS} needed")
    return np.array(codes, dtype=np.int64)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: spectrum.py FILE")
    figures = tone_figures(read_record(sys.argv[1]))
    print(f"sndr_db = {figures.sndr_db:.2f}")
    print(f"sfdr_db = {figures.sfdr_db:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"spectrum: {error}")
