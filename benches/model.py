"""Peak SNDR of the behavioural model with the block figures of one corner.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP set. Simulates the
range, settle and comparator benches at the corner, sweeps a 1007 Hz sine in amplitude through
model.modulator, and prints the peak, its amplitude, the integrators' largest outputs a side there,
and every parameter that the model took. The OTA's noise is an estimate from .noise, and its name
says so.
"""

import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402
from measure.waveform import BadTable  # noqa: E402
from model import blocks, loop, modulator  # noqa: E402


def gain_db(curve, level):
    """Incremental gain of a curve where its output is level a side, in dB."""
    inputs, outputs = np.asarray(curve["input_v"]), np.asarray(curve["output_v"])
    gain = np.gradient(outputs, inputs)
    return float(20 * np.log10(np.interp(2 * level, outputs, gain)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = blocks.measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]))
    (folder / "parameters.json").write_text(json.dumps(found, indent=1))
    parameters = modulator.Parameters.from_mapping(found)
    sndr, dbfs = modulator.peak(parameters)
    run = modulator.simulate(loop.sine(10 ** (dbfs / 20), modulator.CYCLES, modulator.SAMPLES), parameters)

    print(f"sndr_peak_db = {waveform.fmt(sndr)}")
    print(f"peak_amplitude_dbfs = {waveform.fmt(dbfs)}")
    print(f"v1_peak_v = {waveform.fmt(float(np.abs(run.v1).max()) * loop.REFERENCE_V / 2)}")
    print(f"v2_peak_v = {waveform.fmt(float(np.abs(run.v2).max()) * loop.REFERENCE_V / 2)}")
    for name in ("ota1", "ota2"):
        curve = found[name]
        print(f"{name}_gain_centre_db = {waveform.fmt(gain_db(curve, 0.0))}")
        print(f"{name}_gain_0v30_db = {waveform.fmt(gain_db(curve, 0.3))}")
        print(f"{name}_reach_v = {waveform.fmt(min(-curve['output_v'][0], curve['output_v'][-1]) / 2)}")
        print(f"{name}_offset_mv = {waveform.fmt(1e3 * float(np.interp(0.0, curve['output_v'], curve['input_v'])))}")
    print(f"settle_error_ppm = {waveform.fmt(1e6 * parameters.settle_error)}")
    print(f"threshold_after_one_mv = {waveform.fmt(1e3 * parameters.threshold_after_one_v)}")
    print(f"threshold_after_zero_mv = {waveform.fmt(1e3 * parameters.threshold_after_zero_v)}")
    print(f"ota_noise_estimate_uv = {waveform.fmt(1e6 * parameters.ota_noise_v)}")
    print(f"cpu_minutes = {waveform.fmt(resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60)}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BadRun, BadTable, modulator.BadParameters, KeyError) as error:
        sys.exit(f"model: {error}")
