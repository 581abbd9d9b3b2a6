"""DNL and INL from a ramp histogram"""

import numpy as np

BITS = 10


class LinearityError(Exception):
    pass


def ramp_inputs(vref, per_code, bits=BITS):
    """A slow ramp over the differential full scale, per_code conversions a code width, spread evenly
    and kept off the outer half-codes."""
    lsb = 2 * vref / 2**bits
    count = per_code * (2**bits - 2)
    return list(-vref + lsb + (np.arange(count) + 0.5) * (2 * vref - 2 * lsb) / count)


def dnl_inl(codes, bits=BITS):
    """DNL and INL in LSB of codes 1 to 2**bits - 2 from the histogram of a uniform ramp; the end codes,
    which collect the overrange, are left out."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not len(codes):
        raise LinearityError("the ramp gave no codes")
    if codes.dtype.kind not in "iu" or codes.min() < 0 or codes.max() >= 2**bits:
        raise LinearityError(f"the ramp gave codes outside 0 to {2**bits - 1}")
    counts = np.bincount(codes, minlength=2**bits)[1:-1].astype(float)
    if counts.sum() == 0:
        raise LinearityError("the ramp gave only end codes")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    return dnl, inl
