"""In-band SNDR and dynamic range of decoded DOUT words, by a Blackman-Harris FFT."""
import argparse
import math
import re
import sys
from typing import NamedTuple

import numpy as np

FS_HZ = 35.7e6
OSR = 16
BAND_EDGE_HZ = FS_HZ / (2 * OSR)
CODES_PER_VOLT = 7
FULL_SCALE_AMPLITUDE_V = 1.0
FULL_SCALE_POWER_V2 = FULL_SCALE_AMPLITUDE_V ** 2 / 2
WORD_MIN = -512
WORD_MAX = 511
DR_POINTS = 2 ** 15
DR_LEVEL_DBFS = -60.0

# 4-term Blackman-Harris, -92 dB sidelobes
WINDOW_COEFFICIENTS = (0.35875, 0.48829, 0.14128, 0.01168)

# The DFT-even window puts a coherent tone into exactly seven bins, so three
# bins each side of the tone (and DC) are set aside from the noise.
LOBE_HALF_WIDTH = 3

# overload: SNDR this far under its peak
OVERLOAD_DROP_DB = 6.0

# Any DOUT record holds about 1e-9 V^2 of quantization noise in band, so less
# than this marks a constant record.
POWER_FLOOR_V2 = 1e-20

WORD_PATTERN = re.compile(r"[+-]?[0-9]+")


class Analysis(NamedTuple):
    tone_power: float
    noise_power: float
    sndr_db: float
    dr_db: float


def read_words(path, count):
    """Read exactly count DOUT words, one integer a line."""
    if count <= 0:
        raise ValueError(f"word count must be positive, not {count}")
    words = []
    with open(path) as f:
        for number, line in enumerate(f, start=1):
            text = line.strip()
            if not WORD_PATTERN.fullmatch(text):
                raise ValueError(f"{path} line {number}: {text!r} is not an integer DOUT word")
            word = int(text)
            if not WORD_MIN <= word <= WORD_MAX:
                raise ValueError(f"{path} line {number}: {word} is outside the 10-bit range "
                                 f"{WORD_MIN} to {WORD_MAX}")
            words.append(word)
    if len(words) != count:
        state = "truncated" if len(words) < count else "too long"
        raise ValueError(f"{path} is {state}: {len(words)} words, {count} expected")
    return np.array(words, dtype=int)


def coherent_bin(frequency_hz, points):
    """The odd FFT bin nearest to a frequency, so that the tone is coherent."""
    if not 0 < frequency_hz < FS_HZ / 2:
        raise ValueError(f"tone at {frequency_hz} Hz is outside 0 to fs/2")
    check_points(points)
    return 2 * math.floor(frequency_hz * points / FS_HZ / 2) + 1


def amplitude_v(level_dbfs):
    return FULL_SCALE_AMPLITUDE_V * 10 ** (level_dbfs / 20)


def band_edge_bin(points):
    return round(points * BAND_EDGE_HZ / FS_HZ)


def check_points(points):
    if points < 512 or points & (points - 1):
        raise ValueError(f"{points} points: the record must be a power of two of at least 512")


def blackman_harris(points):
    phase = 2 * np.pi * np.arange(points) / points
    window = np.zeros(points)
    for order, coefficient in enumerate(WINDOW_COEFFICIENTS):
        window += (-1) ** order * coefficient * np.cos(order * phase)
    return window


def power_spectrum(words):
    """One-sided spectrum in V^2 a bin.

    It is scaled by the window's power sum rather than its coherent gain, so a
    tone's lobe and the noise over a band both sum to their true power.
    """
    volts = np.asarray(words, dtype=float) / CODES_PER_VOLT
    points = len(volts)
    window = blackman_harris(points)
    spectrum = np.fft.rfft(volts * window)
    return 2 * np.abs(spectrum) ** 2 / (points * np.sum(window ** 2))


def analyse(words, tone_bin):
    """Tone power and in-band noise and distortion (V^2), SNDR and DR (dB)."""
    words = np.asarray(words, dtype=float)
    if words.ndim != 1:
        raise ValueError("words must be a one-dimensional record")
    points = len(words)
    check_points(points)
    if not np.all(np.isfinite(words)):
        raise ValueError("record holds a value that is not finite")

    edge = band_edge_bin(points)
    if tone_bin != int(tone_bin) or tone_bin % 2 == 0:
        raise ValueError(f"tone bin {tone_bin} is not an odd integer, so the tone is not coherent")
    if tone_bin - LOBE_HALF_WIDTH <= LOBE_HALF_WIDTH or tone_bin + LOBE_HALF_WIDTH > edge:
        raise ValueError(f"tone bin {tone_bin} and its lobe must lie between DC and "
                         f"the band edge at bin {edge}")

    # bins up to the band edge, less DC and the tone
    spectrum = power_spectrum(words)
    bins = np.arange(edge + 1)
    tone_lobe = np.abs(bins - tone_bin) <= LOBE_HALF_WIDTH
    noise_bins = (bins > LOBE_HALF_WIDTH) & ~tone_lobe
    tone_power = float(np.sum(spectrum[:edge + 1][tone_lobe]))
    noise_power = float(np.sum(spectrum[:edge + 1][noise_bins]))

    if noise_power < POWER_FLOOR_V2:
        raise ValueError(f"in-band noise of {noise_power:.3g} V^2 is too low for a converter output")
    if tone_power < POWER_FLOOR_V2:
        raise ValueError(f"no tone at bin {tone_bin}")
    return Analysis(tone_power, noise_power,
                    10 * math.log10(tone_power / noise_power),
                    10 * math.log10(FULL_SCALE_POWER_V2 / noise_power))


def curve_peak(levels_dbfs, sndr_db):
    """Input level and SNDR of the highest point of an SNDR curve."""
    levels, values = sorted_curve(levels_dbfs, sndr_db)
    best = int(np.argmax(values))
    return float(levels[best]), float(values[best])


def overload_level(levels_dbfs, sndr_db):
    """Lowest level above the peak whose SNDR is OVERLOAD_DROP_DB under it, or None."""
    levels, values = sorted_curve(levels_dbfs, sndr_db)
    best = int(np.argmax(values))
    for level, value in zip(levels[best + 1:], values[best + 1:]):
        if value <= values[best] - OVERLOAD_DROP_DB:
            return float(level)
    return None


def sorted_curve(levels_dbfs, sndr_db):
    levels = np.asarray(levels_dbfs, dtype=float)
    values = np.asarray(sndr_db, dtype=float)
    if levels.ndim != 1 or levels.shape != values.shape or len(levels) == 0:
        raise ValueError("levels and SNDR values must be non-empty lists of one length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise ValueError("curve holds a value that is not finite")
    if len(np.unique(levels)) != len(levels):
        raise ValueError("curve holds one input level twice")
    order = np.argsort(levels)
    return levels[order], values[order]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("dout_file", help="DOUT words, one integer a line")
    parser.add_argument("--points", type=int, required=True)
    parser.add_argument("--tone-bin", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        result = analyse(read_words(args.dout_file, args.points), args.tone_bin)
    except (OSError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"dr_db = {result.dr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
