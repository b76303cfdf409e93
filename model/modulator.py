"""The loop of model.loop with the errors and noise of its blocks.

Finite gain and incomplete settling follow Cusinato, Stefani and Baschirotto, "Power Consumption
Reduction in High-Speed Sigma-Delta Bandpass Modulators", section 2. Leakage and noise follow Razavi,
"Oversampling Converters", the parts "Integrator Leakage" and "Noise Components".

Run as python3 -m model.modulator.
"""

import dataclasses
import math

import numpy as np

from model import budget, loop

SAMPLES = 2 ** 16
CYCLES = 33
BAND_BINS = int(SAMPLES * loop.BAND_HZ / loop.SAMPLE_HZ)
SEED = 1

# charge ratios per side, from the capacitors of model.budget
FIRST_RATIO = loop.A1  # Cs1 / Ci1
SECOND_RATIO = loop.A2  # Cs2 / Ci2
DAC_RATIO = loop.B2  # Cdac2 / Ci2

# the tables reach this far past the measured curve, in full scale
REACH = 1e6

KEYS = ("temp_c", "ota1", "ota2", "settle_error", "threshold_after_one_v", "threshold_after_zero_v", "ota_noise_v")


class BadParameters(ValueError):
    pass


def _number(mapping, key):
    if key not in mapping:
        raise BadParameters(f"missing {key}")
    value = mapping[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise BadParameters(f"{key} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise BadParameters(f"{key} is not finite: {value}")
    return value


def _curve(mapping, key):
    if key not in mapping:
        raise BadParameters(f"missing {key}")
    curve = mapping[key]
    if not isinstance(curve, dict) or set(curve) != {"input_v", "output_v"}:
        raise BadParameters(f"{key} must hold exactly input_v and output_v")
    arrays = []
    for name in ("input_v", "output_v"):
        values = curve[name]
        if isinstance(values, (str, bytes)) or any(isinstance(v, (bool, str, bytes)) for v in values):
            raise BadParameters(f"{key}.{name} is not a list of numbers")
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise BadParameters(f"{key}.{name} is not a list of numbers") from error
        if array.ndim != 1 or not np.all(np.isfinite(array)):
            raise BadParameters(f"{key}.{name} must be a flat list of finite numbers")
        arrays.append(array)
    inputs, outputs = arrays
    if len(inputs) != len(outputs) or len(inputs) < 5:
        raise BadParameters(f"{key} needs at least five points of input and output alike")
    if np.any(np.diff(outputs) <= 0) or np.any(np.diff(inputs) < 0):
        raise BadParameters(f"{key} must have a rising output against a non-falling input")
    if not outputs[0] < 0 < outputs[-1]:
        raise BadParameters(f"{key} must reach both sides of zero output")
    return tuple(inputs), tuple(outputs)


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block figures at one corner. Curves are (input, output) in differential volts."""

    temp_c: float
    ota1: tuple
    ota2: tuple
    settle_error: float
    threshold_after_one_v: float
    threshold_after_zero_v: float
    ota_noise_v: float  # in-band rms at the first integrator's input, an estimate from .noise

    @classmethod
    def from_mapping(cls, mapping):
        unknown = set(mapping) - set(KEYS)
        if unknown:
            raise BadParameters(f"unknown keys {sorted(unknown)}")
        found = {key: _number(mapping, key) for key in KEYS if key not in ("ota1", "ota2")}
        found["ota1"] = _curve(mapping, "ota1")
        found["ota2"] = _curve(mapping, "ota2")
        if found["temp_c"] <= -budget.KELVIN:
            raise BadParameters("temp_c below absolute zero")
        # negative for a first integration that passes its final value
        if not -1 < found["settle_error"] < 1:
            raise BadParameters("settle_error must lie in (-1, 1)")
        if found["ota_noise_v"] < 0:
            raise BadParameters("ota_noise_v is negative")
        return cls(**found)

    def to_mapping(self):
        found = dataclasses.asdict(self)
        for key in ("ota1", "ota2"):
            found[key] = {"input_v": list(found[key][0]), "output_v": list(found[key][1])}
        return found


def ideal(temp_c=27.0):
    """Infinite gain, full settling, no offset, no hysteresis and no OTA noise."""
    flat = {"input_v": [0.0] * 5, "output_v": [-2.0, -1.0, 0.0, 1.0, 2.0]}
    return Parameters.from_mapping({
        "temp_c": temp_c, "ota1": flat, "ota2": flat, "settle_error": 0.0,
        "threshold_after_one_v": 0.0, "threshold_after_zero_v": 0.0, "ota_noise_v": 0.0,
    })


def example():
    """Made-up figures for the printout, not from any simulation."""
    inputs = np.linspace(-4e-3, 4e-3, 81)
    curve = {"input_v": list(inputs), "output_v": list(1.0 * np.tanh(2000 * inputs / 1.0) + 2 * inputs)}
    return Parameters.from_mapping({
        "temp_c": 85.0, "ota1": curve, "ota2": curve, "settle_error": 1e-3,
        "threshold_after_one_v": -5e-3, "threshold_after_zero_v": 5e-3, "ota_noise_v": 20e-6,
    })


def _beyond(outputs, inputs):
    """The curve with one more point at each end, REACH away, for np.interp to run to.

    Past the sweep the amplifier is taken to have at most unity gain, so that it clips there
    unless the sweep itself showed more. A sweep that stopped short of the swing, as a weak
    amplifier's does, then costs what a clipped one would rather than passing as linear.
    """
    low = max((inputs[1] - inputs[0]) / (outputs[1] - outputs[0]), 1.0)
    high = max((inputs[-1] - inputs[-2]) / (outputs[-1] - outputs[-2]), 1.0)
    outputs = np.concatenate(([outputs[0] - REACH], outputs, [outputs[-1] + REACH]))
    inputs = np.concatenate(([inputs[0] - low * REACH], inputs, [inputs[-1] + high * REACH]))
    return outputs, inputs


class Integrator:
    """Charge conservation on the summing node with the amplifier's static curve, in full scale.

    g(v) is the differential input that the amplifier needs for output v. Over one integrating phase
    v' + k g(v') = v + g(v) + (charge in) / Ci, where k is one plus every capacitor switched onto the
    node over Ci. With g(v) = v / A, v' = (1 - gamma) v + (charge in) / (Ci (1 + delta)), the finite-gain
    integrator of Cusinato, Stefani and Baschirotto, section 2, and Razavi, "Integrator Leakage".
    """

    def __init__(self, curve, k):
        inputs = np.asarray(curve[0]) / loop.REFERENCE_V
        outputs = np.asarray(curve[1]) / loop.REFERENCE_V
        self.k = k
        outputs, inputs = _beyond(outputs, inputs)
        self.need = (outputs, inputs)
        # v' + k g(v') is piecewise linear and rising in v', so its inverse is a table too; it is
        # kept as g(v') against the sum, so that an ideal amplifier gives v' = sum - k * 0 exactly
        self.solve = (outputs + k * inputs, inputs)

    def step(self, v, charge):
        total = v + np.interp(v, *self.need) + charge
        return total - self.k * np.interp(total, *self.solve)


def noise_variances(parameters):
    """Per-sample noise variances in differential V^2: Cs1's kT/C, the OTA's, Cs2's kT/C."""
    kt = budget.BOLTZMANN * (parameters.temp_c + budget.KELVIN)
    # kT/C in sampling and in transfer, both sides (Razavi, "Noise Components")
    sampling1 = 4 * kt / budget.CS1
    sampling2 = 4 * kt / budget.CS2
    # white over the Nyquist band, so 1/OSR of it falls in band
    ota = parameters.ota_noise_v ** 2 * loop.OSR
    return sampling1, ota, sampling2


def simulate(x, parameters, seed=SEED, noise=True):
    """Bits and integrator states from reset, as model.loop.simulate, for one record or rows of them."""
    x = np.asarray(x, dtype=float)
    single = x.ndim == 1
    columns = np.atleast_2d(x).T.copy()
    samples, rows = columns.shape

    # noise referred to the integrators' inputs, Razavi, "Noise Components"
    second_noise = None
    if noise:
        sampling1, ota, sampling2 = noise_variances(parameters)
        generator = np.random.default_rng(seed)
        columns += generator.standard_normal(columns.shape) * math.sqrt(sampling1 + ota) / loop.REFERENCE_V
        second_noise = generator.standard_normal(columns.shape) * math.sqrt(sampling2) / loop.REFERENCE_V

    first = Integrator(parameters.ota1, 1 + FIRST_RATIO)
    second = Integrator(parameters.ota2, 1 + SECOND_RATIO + DAC_RATIO)
    settled_share = 1 - parameters.settle_error
    after_one = parameters.threshold_after_one_v / loop.REFERENCE_V
    after_zero = parameters.threshold_after_zero_v / loop.REFERENCE_V
    middle, half = (after_one + after_zero) / 2, (after_one - after_zero) / 2

    bits, v1s, v2s = np.empty_like(columns), np.empty_like(columns), np.empty_like(columns)
    v1 = np.zeros(rows)
    v2 = np.zeros(rows)
    y = np.full(rows, -1.0)
    for n in range(samples):
        # v2' + (1 + (Cs2 + Cdac2)/Ci2) g2(v2') = v2 + g2(v2) + (Cs2/Ci2) v1' - (Cdac2/Ci2) y
        seen = v1 if second_noise is None else v1 + second_noise[n]
        v2 = second.step(v2, SECOND_RATIO * seen - DAC_RATIO * y)

        # threshold of the previous decision, reset reads as -1
        y = np.where(v2 > middle + half * y, 1.0, -1.0)

        # v1' + (1 + Cs1/Ci1) g1(v1') = v1 + g1(v1) + (Cs1/Ci1)(x - y)
        settled = first.step(v1, FIRST_RATIO * (columns[n] - y))

        # incomplete settling as a gain error, Cusinato, Stefani and Baschirotto, section 2
        v1 = settled if settled_share == 1 else v1 + settled_share * (settled - v1)
        bits[n], v1s[n], v2s[n] = y, v1, v2

    if single:
        return loop.Run(bits[:, 0], v1s[:, 0], v2s[:, 0])
    return loop.Run(bits.T, v1s.T, v2s.T)


def dc_estimate(level, parameters, clocks=256):
    """Input in full scale estimated from the mean of the bits over clocks from reset, without noise."""
    return float(simulate(np.full(clocks, float(level)), parameters, noise=False).bits.mean())


def sweep(parameters, amplitudes_dbfs, seed=SEED, noise=True):
    """SNDR in the 7.8 kHz band for a 1007 Hz sine at each amplitude; harmonics count as distortion."""
    amplitudes = 10 ** (np.asarray(amplitudes_dbfs, dtype=float) / 20)
    records = amplitudes[:, None] * loop.sine(1.0, CYCLES, SAMPLES)[None, :]
    bits = simulate(records, parameters, seed=seed, noise=noise).bits
    return np.array([loop.sqnr_db(row, CYCLES, BAND_BINS) for row in bits])


def peak(parameters, seed=SEED, noise=True):
    """Peak SNDR (dB) and its amplitude (dBFS): 2 dB steps, then 0.25 dB steps around the best."""
    coarse = np.arange(-20.0, 0.1, 2.0)
    found = sweep(parameters, coarse, seed, noise)
    best = coarse[int(np.argmax(found))]
    fine = np.arange(best - 1.75, min(best + 1.75, 0.0) + 0.01, 0.25)
    found = sweep(parameters, fine, seed, noise)
    index = int(np.argmax(found))
    return float(found[index]), float(fine[index])


def main():
    sndr, dbfs = peak(ideal(), noise=False)
    print(f"ideal loop without noise: peak SNDR {sndr:.1f} dB at {dbfs:+.2f} dBFS")

    parameters = example()
    sndr, dbfs = peak(parameters)
    print("example parameters (made up, not simulated): 66 dB OTAs clipping near 0.5 V a side, "
          f"settling error {parameters.settle_error:g}, hysteresis 10 mV, "
          f"OTA noise {parameters.ota_noise_v * 1e6:.0f} uV (a .noise estimate), {parameters.temp_c:.0f} C")
    print(f"  peak SNDR {sndr:.1f} dB at {dbfs:+.2f} dBFS")


if __name__ == "__main__":
    main()
