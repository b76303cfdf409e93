"""What limits the model's peak SNDR at one corner, and what each error would have to fall to.

Reads the parameters that benches/model.py wrote (parameters.json in its run folder) and prints the
peak with every error, with each error left out in turn, and, for each noise source, the share of
its power that would leave 84 dB.

Run as python3 -m model.breakdown build/signoff/modulator/spec/model/CORNER/parameters.json.
"""

import dataclasses
import json
import sys

from model import budget, modulator

TARGET_DB = 84.0
STEPS = 8


def with_changes(parameters, **changes):
    return dataclasses.replace(parameters, **changes)


def ktc_scaled(parameters, share):
    """The same parameters with the kT/C noise power scaled by share, through the temperature."""
    kelvin = (parameters.temp_c + budget.KELVIN) * share
    return with_changes(parameters, temp_c=max(kelvin, 1e-3) - budget.KELVIN)


def share_for(target, make, steps=STEPS):
    """The largest share in [0, 1] of a noise power whose peak reaches target, by bisection.

    None when even none of it reaches the target.
    """
    if modulator.peak(make(0.0))[0] < target:
        return None
    low, high = 0.0, 1.0
    if modulator.peak(make(high))[0] >= target:
        return high
    for _ in range(steps):
        middle = (low + high) / 2
        if modulator.peak(make(middle))[0] >= target:
            low = middle
        else:
            high = middle
    return low


def main(path):
    parameters = modulator.Parameters.from_mapping(json.loads(open(path).read()))
    ideal = modulator.ideal(parameters.temp_c)
    cases = {
        "every error": parameters,
        "without the OTA noise (a .noise estimate)": with_changes(parameters, ota_noise_v=0.0),
        "without kT/C": ktc_scaled(parameters, 0.0),
        "with ideal OTA curves": with_changes(parameters, ota1=ideal.ota1, ota2=ideal.ota2),
        "without the settling error": with_changes(parameters, settle_error=0.0),
        "without comparator thresholds": with_changes(parameters, threshold_after_one_v=0.0, threshold_after_zero_v=0.0),
    }
    for name, case in cases.items():
        sndr, dbfs = modulator.peak(case)
        print(f"{name:44s} {sndr:6.2f} dB at {dbfs:+.2f} dBFS")
    sndr, dbfs = modulator.peak(parameters, noise=False)
    print(f"{'without noise':44s} {sndr:6.2f} dB at {dbfs:+.2f} dBFS")

    ota = share_for(TARGET_DB, lambda share: with_changes(parameters, ota_noise_v=parameters.ota_noise_v * share ** 0.5))
    ktc = share_for(TARGET_DB, lambda share: ktc_scaled(parameters, share))
    for name, share in (("OTA noise power", ota), ("kT/C noise power", ktc)):
        if share is None:
            print(f"{TARGET_DB:.0f} dB is out of reach by the {name} alone, with the other noise as it is")
        else:
            print(f"{TARGET_DB:.0f} dB needs the {name} at most {share:.2f} of its present value")


if __name__ == "__main__":
    main(sys.argv[1])
