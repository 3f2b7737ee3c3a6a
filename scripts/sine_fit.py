"""Sine power over the residual of a short decoded record, after a sinc^5 filter and a sine fit."""
import numpy as np

SINC_LENGTH = 16
SINC_ORDER = 5


def sinc_lowpass(words):
    """sinc^5 filter with nulls at multiples of fs/16; returns the output and its delay."""
    words = np.asarray(words, dtype=float)
    box = np.ones(SINC_LENGTH) / SINC_LENGTH
    kernel = np.array([1.0])
    for _ in range(SINC_ORDER):
        kernel = np.convolve(kernel, box)
    if len(words) < len(kernel) + 32:
        raise ValueError(f"record of {len(words)} words is too short for the filter")
    return np.convolve(words, kernel, mode="valid"), (len(kernel) - 1) / 2.0


def signal_to_residual(words, period_cycles):
    """Fit a sine of the known period and a DC term to the filtered record.

    Returns (ratio_db, amplitude, residual_rms). The amplitude is corrected for
    the filter's gain at the tone. The residual holds in-band noise, distortion
    and what the filter leaves of the shaped noise, but the filter also takes up
    to 20 dB off the shaped noise near the band edge, so the ratio is not the
    in-band SNDR. A 256-word record is too short for an FFT to resolve the band.
    """
    if period_cycles <= 2:
        raise ValueError("period must be longer than two cycles")
    filtered, delay = sinc_lowpass(words)
    n = np.arange(len(filtered)) + delay
    omega = 2 * np.pi / period_cycles
    basis = np.stack([np.sin(omega * n), np.cos(omega * n), np.ones_like(n)], axis=1)
    coef, *_ = np.linalg.lstsq(basis, filtered, rcond=None)
    residual = filtered - basis @ coef
    filtered_amplitude = float(np.hypot(coef[0], coef[1]))
    residual_rms = float(np.sqrt(np.mean(residual ** 2)))
    if residual_rms == 0:
        raise ValueError("residual is exactly zero; the record is not a converter output")
    ratio_db = 20 * np.log10(filtered_amplitude / np.sqrt(2) / residual_rms)
    return ratio_db, filtered_amplitude / sinc_gain(1.0 / period_cycles), residual_rms


def sinc_gain(frequency):
    """Gain of the filter at a frequency in cycles a sample."""
    return abs(np.sin(np.pi * frequency * SINC_LENGTH)
               / (SINC_LENGTH * np.sin(np.pi * frequency))) ** SINC_ORDER
