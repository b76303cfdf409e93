"""Generates the datasheet's curves (doc/*.png) from the run folders of a signoff run or sim.

RUNS is the folder that holds the benches' run folders (build/signoff/modulator/spec after
`signoff run`, or OUT/spec after `signoff sim ... --out OUT`): model/CORNER/parameters.json for the
SNDR curves and the spectrum, settle/tt_temp_27/settle.txt and wake/tt_temp_27/wake1.txt for the
waveforms.

Run as python3 doc/plots.py RUNS [RUNS ...]; the first folder that holds a file is used.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import settle, waveform  # noqa: E402
from model import loop, modulator  # noqa: E402

OUT = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
AMPLITUDES = np.arange(-80.0, 0.1, 2.0)
SIZE = (6.0, 3.4)


def find(folders, relative):
    for folder in folders:
        path = Path(folder) / relative
        if path.is_file():
            return path
    raise SystemExit(f"no {relative} under {', '.join(map(str, folders))}")


def parameters(folders, corner):
    return modulator.Parameters.from_mapping(json.loads(find(folders, f"model/{corner}/parameters.json").read_text()))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=100)
    plt.close(figure)


def sndr_curves(folders):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.plot(AMPLITUDES, modulator.sweep(parameters(folders, corner), AMPLITUDES), label=corner)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 7.8 kHz (dB)")
    axes.set_title("model, 1007 Hz sine, block figures at each corner")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, "sndr_amplitude.png")


def spectrum(folders, dbfs=-3.0):
    bits = modulator.simulate(loop.sine(10 ** (dbfs / 20), modulator.CYCLES, modulator.SAMPLES), parameters(folders, "tt")).bits
    window = np.hanning(len(bits))
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    # a full-scale sine reads 0 dB
    power /= (window.sum() / 2) ** 2
    frequency = np.fft.rfftfreq(len(bits), 1 / loop.SAMPLE_HZ)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axes.axvline(loop.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"model at tt, {dbfs:g} dBFS, 2^16 samples, Hann window")
    axes.set_ylim(-160, 5)
    axes.grid(True, alpha=0.3)
    save(figure, "spectrum.png")


def settle_waveform(folders):
    table = waveform.read(find(folders, "settle/tt_temp_27/settle.txt"))
    time = table["time"]
    clock = waveform.column(table, "clk")
    v1 = (waveform.column(table, "v1p") - waveform.column(table, "v1n")) / 2
    start, end = settle.longest_low(time, clock, (clock.max() + clock.min()) / 2)
    inside = (time >= start - 20e-9) & (time <= start + 300e-9)
    final = waveform.value_at(time, v1, end)
    step = final - waveform.value_at(time, v1, start)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((time[inside] - start) * 1e9, v1[inside] * 1e3)
    for edge in (-1, 1):
        axes.axhline((final + edge * 1e-3 * abs(step)) * 1e3, color="grey", linewidth=0.6)
    axes.set_xlabel("time from the integration phase's start (ns)")
    axes.set_ylabel("v1, a side (mV)")
    axes.set_title("half-scale step of the first integrator, tt, 27 C, extracted layout")
    axes.grid(True, alpha=0.3)
    save(figure, "settle.png")


def wake_waveform(folders):
    table = waveform.read(find(folders, "wake/tt_temp_27/wake1.txt"))
    time = table["time"] * 1e6
    inside = time <= 3.0
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True, height_ratios=(1, 2))
    for offset, name in enumerate(("clk", "pd", "run")):
        logic.plot(time[inside], waveform.column(table, name)[inside] / 1.8 + 1.3 * offset, linewidth=0.8)
        logic.text(time[inside][0], 1.3 * offset + 0.3, name, fontsize=8, ha="right")
    logic.set_yticks([])
    v1 = (waveform.column(table, "xmod.v1p") - waveform.column(table, "xmod.v1n")) / 2
    analog.plot(time[inside], v1[inside] * 1e3)
    analog.set_xlabel("time (us)")
    analog.set_ylabel("v1, a side (mV)")
    logic.set_title("release of pd 20 ns before a rising clock edge, tt, 27 C")
    analog.grid(True, alpha=0.3)
    save(figure, "wake.png")


def main(folders):
    sndr_curves(folders)
    spectrum(folders)
    settle_waveform(folders)
    wake_waveform(folders)


if __name__ == "__main__":
    main(sys.argv[1:] or [ROOT / "build/signoff/modulator/spec"])
