"""Budget of finite-gain leakage, incomplete settling and kT/C for the first cut.

Finite gain and settling follow Cusinato, Stefani and Baschirotto, "Power Consumption Reduction in
High-Speed Sigma-Delta Bandpass Modulators", section 2. Leakage and noise follow Razavi, "Oversampling
Converters", the parts "Integrator Leakage" and "Noise Components".

Run as python3 -m model.budget.
"""

import math

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# first cut
CS1 = 0.5e-12
CI1 = CS1 / loop.A1
CS2 = 0.25e-12
CI2 = CS2 / loop.A2
CDAC2 = loop.B2 * CI2
MIM_UNIT = 0.25e-12
MIM_DENSITY = 2e-15  # F/um^2 of the kit's cap_mim_m3_1
MIM_EDGE_UM = 0.15

OTA_NOISE_V = 20e-6  # rms in band, input-referred, .noise estimate of the first cut's target
OTA_NOISE_FACTOR = 1.5
HOT_C = 85.0

GM_FULL = 112e-6
SLEW_CURRENT = 10e-6
INPUT_CAP = 0.23e-12
OUTPUT_CAP = 0.25e-12 + 0.05e-12  # Cs2 sampling v1 plus CMFB and wiring
HALF_SCALE_STEP_V = 0.169  # per side, the larger half-scale step
SETTLE_LIMIT_S = 200e-9
BIAS_SWITCH_ON_S = 15e-9
DAC_DELAY_S = 8e-9
SETTLE_ERROR = 1e-3


def signal_rms(dbfs):
    """Differential rms of a sine at dbfs of the reference."""
    return loop.REFERENCE_V / math.sqrt(2) * 10 ** (dbfs / 20)


def ktc_noise_v2(cs, temp_c, osr=loop.OSR, ota_factor=OTA_NOISE_FACTOR):
    """In-band differential noise power of the sampling network: 2 kT/Cs a side in each phase, two sides, 1/OSR in band."""
    return ota_factor * 4 * BOLTZMANN * (temp_c + KELVIN) / (cs * osr)


def dbc(noise_v2, dbfs=-3.0):
    return 10 * math.log10(noise_v2 / signal_rms(dbfs) ** 2)


def gain_errors(open_loop_gain, ratio):
    """delta and gamma of an SC integrator of gain Cs/Ci = ratio with an amplifier of finite gain A."""
    delta = (1 + ratio) / open_loop_gain
    gamma = (ratio / open_loop_gain) / (1 + delta)
    return delta, gamma


def integrator_dc_gain(open_loop_gain, ratio):
    """H0 = g0 / (1 - P0) of H(z) = g0 z^-1 / (1 - P0 z^-1), g0 = ratio (1 - delta), P0 = 1 - gamma."""
    delta, gamma = gain_errors(open_loop_gain, ratio)
    return ratio * (1 - delta) / gamma


def leakage_noise_rise(integrator_gain, osr=loop.OSR):
    """Relative rise of in-band quantisation noise of the second-order loop with leaky integrators."""
    m = osr / integrator_gain
    return 5 / math.pi ** 4 * m ** 4 + 10 / (3 * math.pi ** 2) * m ** 2


def gain_for_noise_rise(rise, ratio=loop.A1, osr=loop.OSR, steps=60):
    """The least amplifier gain whose leakage raises the in-band noise by rise, by bisection."""
    low, high = 1.0, 1e7
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if leakage_noise_rise(integrator_dc_gain(middle, ratio), osr) > rise:
            low = middle
        else:
            high = middle
    return high


def feedback_factor(cs, ci, cin):
    return ci / (ci + cs + cin)


def time_constant(gm, cs, ci, cin, cout):
    """Closed-loop time constant of the integrating phase: the load seen by the output over beta gm."""
    beta = feedback_factor(cs, ci, cin)
    load = cout + ci * (cs + cin) / (ci + cs + cin)
    return load / (beta * gm), load


def settling_time(step, slew_rate, tau, error=SETTLE_ERROR):
    """Slewing until the remaining step equals slew_rate tau, then a linear tail to error times the step."""
    linear_start = slew_rate * tau
    if step <= linear_start:
        return tau * math.log(1 / error)
    return (step - linear_start) / slew_rate + tau * math.log(linear_start / (error * step))


def mim_side_um(capacitance):
    """Side of a square kit MIM capacitor, from c = density (w + edge)(l + edge)."""
    return math.sqrt(capacitance / MIM_DENSITY) - MIM_EDGE_UM


def swings(samples=65536, cycles=33, phases=8):
    """Worst per-side integrator swings (V) and SQNR (dB) of the ideal loop."""
    found = {}
    for x in (-0.5, 0.5):
        run = loop.simulate(np.full(4096, x))
        found[f"dc {x:+.1f}"] = (np.abs(run.v1).max() * loop.REFERENCE_V / 2, np.abs(run.v2).max() * loop.REFERENCE_V / 2, None)
    band_bins = int(samples * loop.BAND_HZ / loop.SAMPLE_HZ)
    for dbfs in (-6.0, -3.0, -2.5):
        worst1 = worst2 = 0.0
        ratios = []
        for phase in range(phases):
            x = 10 ** (dbfs / 20) * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase * 2 * np.pi / phases)
            run = loop.simulate(x)
            worst1 = max(worst1, np.abs(run.v1).max() * loop.REFERENCE_V / 2)
            worst2 = max(worst2, np.abs(run.v2).max() * loop.REFERENCE_V / 2)
            ratios.append(loop.sqnr_db(run.bits, cycles, band_bins))
        found[f"sine {dbfs:+.1f} dBFS"] = (worst1, worst2, float(np.mean(ratios)))
    return found


def main():
    print("capacitors (per side)")
    for name, value in (("Cs1", CS1), ("Ci1", CI1), ("Cs2", CS2), ("Ci2", CI2), ("Cdac2", CDAC2)):
        print(f"  {name:6s} {value * 1e15:7.1f} fF")
    print(f"  MIM unit {MIM_UNIT * 1e15:.0f} fF is {mim_side_um(MIM_UNIT):.2f} um square; Cs1 {CS1 / MIM_UNIT:.0f} units, Ci1 {CI1 / MIM_UNIT:.0f}")

    print("\nloop")
    stf, ntf, denominator = loop.transfer()
    print(f"  a1 {loop.A1:.4f}  a2 {loop.A2:.4f}  b2 {loop.B2:.4f}; NTF zeros {np.roots(ntf).real.round(6)}, poles {np.roots(denominator).round(6)}")
    found = swings()
    for name, (v1, v2, sqnr) in found.items():
        text = f"  {name:16s} v1 {v1:.3f} V  v2 {v2:.3f} V per side"
        print(text + (f"  SQNR {sqnr:.1f} dB" if sqnr is not None else ""))

    print(f"\nnoise at -3 dBFS ({signal_rms(-3):.3f} V rms differential), {HOT_C:.0f} C")
    ktc = ktc_noise_v2(CS1, HOT_C)
    quantisation = 10 ** (-found["sine -3.0 dBFS"][2] / 10) * signal_rms(-3) ** 2
    total = ktc + OTA_NOISE_V ** 2 + quantisation
    print(f"  kT/C with {OTA_NOISE_FACTOR} for the OTA   {math.sqrt(ktc) * 1e6:5.1f} uV  {dbc(ktc):6.1f} dBc")
    print(f"  OTA (.noise estimate)       {OTA_NOISE_V * 1e6:5.1f} uV  {dbc(OTA_NOISE_V ** 2):6.1f} dBc")
    print(f"  quantisation, ideal loop    {math.sqrt(quantisation) * 1e6:5.1f} uV  {dbc(quantisation):6.1f} dBc")
    print(f"  total                       {math.sqrt(total) * 1e6:5.1f} uV  {dbc(total):6.1f} dBc, peak SNDR about {-dbc(total):.0f} dB")

    print("\nfinite gain")
    least = gain_for_noise_rise(0.1)
    print(f"  10% rise of in-band quantisation noise at A = {least:.0f} ({20 * math.log10(least):.1f} dB)")
    for gain_db in (60.0, 66.0):
        gain = 10 ** (gain_db / 20)
        delta, gamma = gain_errors(gain, loop.A1)
        print(f"  A = {gain_db:.0f} dB: delta {delta:.2e}, gamma {gamma:.2e}, noise rise {100 * leakage_noise_rise(integrator_dc_gain(gain, loop.A1)):.2f}%")

    print("\nsettling of the first integrator")
    tau, load = time_constant(GM_FULL, CS1, CI1, INPUT_CAP, OUTPUT_CAP)
    slew_rate = SLEW_CURRENT / load
    linear = settling_time(HALF_SCALE_STEP_V, slew_rate, tau)
    total_time = BIAS_SWITCH_ON_S + DAC_DELAY_S + linear
    print(f"  beta {feedback_factor(CS1, CI1, INPUT_CAP):.3f}, load {load * 1e12:.2f} pF, tau {tau * 1e9:.1f} ns, slew {slew_rate / 1e6:.1f} V/us")
    print(f"  {HALF_SCALE_STEP_V * 1e3:.0f} mV step to {SETTLE_ERROR:.1%}: {linear * 1e9:.0f} ns, with bias switch-on and DAC delay {total_time * 1e9:.0f} ns against {SETTLE_LIMIT_S * 1e9:.0f} ns")
    print(f"  settling error left at the limit: {math.exp(-(SETTLE_LIMIT_S - BIAS_SWITCH_ON_S - DAC_DELAY_S) / tau):.1e} (linear part alone)")


if __name__ == "__main__":
    main()
