"""The second-order single-bit loop in normalised units (1.0 is the 0.9 V differential reference).

    v1[n+1] = v1[n] + a1 (x[n] - y[n])          first integrator, integrates in phase 2
    v2[n+1] = v2[n] + a2 v1[n+1] - b2 y[n]      second integrator, integrates in phase 1
    y[n]    = sign(v2[n])                       decided at the end of phase 1
"""

import dataclasses

import numpy as np

A1 = 0.25
A2 = 5 / 12
B2 = A1 * A2
REFERENCE_V = 0.9
SAMPLE_HZ = 2e6
OSR = 128
BAND_HZ = SAMPLE_HZ / 2 / OSR


@dataclasses.dataclass
class Run:
    bits: np.ndarray
    v1: np.ndarray
    v2: np.ndarray


def simulate(x, a1=A1, a2=A2, b2=B2):
    """Bits (+1 or -1) and the integrator states before each decision, from reset.

    Reset holds v1 = v2 = 0 and the latch at y = 0, which the first period reads as -1.
    """
    x = np.asarray(x, dtype=float)
    bits, v1s, v2s = np.empty(len(x)), np.empty(len(x)), np.empty(len(x))
    v1 = v2 = 0.0
    y = -1.0
    for n, sample in enumerate(x):
        v2 = v2 + a2 * v1 - b2 * y
        y = 1.0 if v2 > 0 else -1.0
        v1 = v1 + a1 * (sample - y)
        bits[n], v1s[n], v2s[n] = y, v1, v2
    return Run(bits, v1s, v2s)


def transfer(a1=A1, a2=A2, b2=B2, quantiser_gain=None):
    """(STF numerator, NTF numerator, common denominator) as polynomials in z, highest power first.

    With the quantiser replaced by y = k v2 + q, the loop gives
    Y [(z-1)^2 + k (a1 a2 z + b2 (z-1))] = k a1 a2 z X + (z-1)^2 Q.
    """
    k = 1 / b2 if quantiser_gain is None else quantiser_gain
    denominator = np.polyadd([1, -2, 1], k * np.array([a1 * a2 + b2, -b2]))
    return k * a1 * a2 * np.array([1, 0]), np.array([1, -2, 1]), denominator


def sine(amplitude, cycles, samples):
    """A sine of whole cycles over the record, amplitude in full scale."""
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def sqnr_db(bits, cycles, band_bins):
    """Signal to in-band noise of a coherent record, with a Hann window (signal in three bins)."""
    window = np.hanning(len(bits))
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    signal_bins = range(cycles - 1, cycles + 2)
    signal = spectrum[list(signal_bins)].sum()
    noise = spectrum[2:band_bins + 1].sum() - spectrum[[b for b in signal_bins if 2 <= b <= band_bins]].sum()
    return 10 * np.log10(signal / noise)
