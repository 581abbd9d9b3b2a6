"""SNDR of a coherent record."""

import math

import numpy as np


class SpectrumError(Exception):
    pass


def sndr(codes, signal_bin):
    """SNDR in dB and ENOB of a coherently sampled sine, with no window.

    signal_bin is the number of whole signal periods in the record, so the signal lies in bin signal_bin
    of the record's DFT (bin 0 is DC). The signal is that bin alone, DC is left out, and every other bin
    from 1 to N/2 is noise and distortion, the bin at N/2 counted once.
    """
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise SpectrumError(f"expected a record of at least 8 codes, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds a value that is not a finite number")
    count = values.size
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, (int, np.integer)) \
            or not 1 <= signal_bin < count / 2:
        raise SpectrumError(f"signal bin {signal_bin!r} is not a whole number from 1 to below {count / 2:g}")

    # One-sided power of each bin
    spectrum = np.fft.rfft(values)
    power = np.abs(spectrum) ** 2
    power[1:(count + 1) // 2] *= 2

    signal = power[signal_bin]
    noise = power[1:].sum() - signal
    if signal <= 0:
        raise SpectrumError(f"no signal in bin {signal_bin}")
    # Rounding error of the transform alone is not noise
    if noise <= 1e-20 * signal:
        raise SpectrumError("the record holds no noise or distortion, so its SNDR is not finite")
    ratio_db = 10 * math.log10(signal / noise)
    return ratio_db, (ratio_db - 1.76) / 6.02
