"""DC test of the whole modulator: ones over 256 clocks from run's rise at one input level.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_DC set.
Prints density_error, the ones count, each integrator's largest output at the ends of its integration
phases (settled) and at any time (peak), its largest wrong-way kick within a phase, v1 at the end
(an analog figure that shows mismatch acting), the decisions taken against the comparator's input
beyond 5 mV (the simulator's, measure/decisions.py) and the largest such input, how often y left
its decision before the next one (y_flips), and the run's transient iterations and CPU minutes.
In a nominal run it also prints model_error, the input estimated from the mean of the bits against
the behavioural model's estimate at the same corner and input, in units of full scale.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import decisions, density, swing, waveform  # noqa: E402
from model import blocks, modulator  # noqa: E402

PERIOD = 500e-9
HIGH = 249e-9
EDGE = 1e-9
RELEASE = 300e-9
CLOCKS = int(os.environ.get("DC_CLOCKS", "256"))
SAMPLE_DELAY = 200e-9
# the comparator samples v2 this long after the falling clock edge
DECIDE_DELAY = 1e-9
HALF_REFERENCE = 0.45
VCM = 0.9

# breakpoints after the falling clock edge: from, to and spacing (ns)
TICKS = ((3.5, 7.0, 0.25), (8.0, 30.0, 2.0))
# after the rising edge, through the comparator's reset (ns)
RISE_TICKS = (1.0, 6.0, 1.0)
# and about each rising edge that the synchroniser can act on (ns)
SYNC_TICKS = (-0.5, 2.0, 0.25)

DECK = """\
* dc test of the modulator
.include "{header}"
.include "{netlist}"
.include "{root}/spice/fosca_modulator.spice"

* supply and bench references, each through its source impedance
vdd vdd 0 {vdd}
vrefp refps 0 1.35
rrefp refps refp 20
crefp refp 0 100p
vrefn refns 0 0.45
rrefn refns refn 20
crefn refn 0 100p
vvcm vcms 0 0.9
rvcm vcms vcm 20
cvcm vcm 0 100p

* input, clock and power-down
vinp inps 0 {inp}
rinp inps inp 200
vinn inns 0 {inn}
rinn inns inn 200
* Clock and breakpoints are written out over the whole run. Repeating sources lost the
* breakpoints of 7 to 12 rising edges in 64 clocks, and a step across an edge flipped y.
vclk clks 0 pwl({clock})
rclk clks clk 100
vpd pds 0 pwl(0 {vdd} {release} {vdd} {release_end} 0)
rpd pds pd 100

xmod vdd 0 clk pd inp inn refp refn vcm y run fosca_modulator
cy y 0 50f
crun run 0 50f

* Breakpoints each period, every 1 ns through the comparator's reset after the rising edge,
* every 0.25 ns through its decision (steps of 0.1 ns at most) and every 2 ns from there to past
* p2d. Gear steps much longer than the latch's time constant reverse or stall its regeneration,
* and a long step across the reset, p2 or p2d let Newton flip the decided latch.
* Through the synchroniser's rising edges up to run the breakpoints are 0.25 ns apart. A 0.35 ns
* step across the third flip-flop's capture at tt let Newton settle its master in the other
* state, so run stayed low.
vtick tick 0 pwl({ticks})
rtick tick 0 1k

.options {options}
.save v(y) v(run) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n)
.tran 10n {stop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata dc.txt v(y) v(run) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n)
rusage traniter
quit
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dc = float(os.environ["SIGNOFF_DC"])
    run_latest = RELEASE + 3 * PERIOD
    stop = run_latest + (CLOCKS + 1) * PERIOD

    def spread(first, last, spacing):
        return [1e-9 * (first + spacing * index) for index in range(round((last - first) / spacing) + 1)]

    periods = PERIOD * np.arange(int(np.ceil(stop / PERIOD)) + 1)
    each_period = spread(*RISE_TICKS) + [HIGH + EDGE + offset for ticks in TICKS for offset in spread(*ticks)]
    edges = periods[(periods >= RELEASE) & (periods <= run_latest)]
    breaks = {round(start + offset, 13) for start in periods for offset in each_period}
    breaks |= {round(edge + offset, 13) for edge in edges for offset in spread(*SYNC_TICKS)}
    ticks = " ".join(f"{instant:.12g} 0" for instant in sorted(breaks) if 0 < instant < stop)
    corners = ((0.0, 0.0), (EDGE, vdd), (EDGE + HIGH, vdd), (2 * EDGE + HIGH, 0.0))
    clock = " ".join(f"{start + time:.12g} {level:g}" for start in periods for time, level in corners)
    # Gear, because trapezoidal integration let a kick flip the comparator's latch. trtol 20 for
    # run time, with the breakpoints above guarding the decision. reltol 5e-4, because at 2e-3 the
    # comparator decided against inputs of up to 6.4 mV at the fast corner and at 1e-3 up to 4.1 mV.
    deck = DECK.format(ticks=f"0 0 {ticks} {stop:.12g} 0", clock=clock,
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, vdd=vdd,
        inp=VCM + dc * HALF_REFERENCE, inn=VCM - dc * HALF_REFERENCE,
        release=RELEASE, release_end=RELEASE + EDGE, stop=stop, max_step=50e-9, options="method=gear trtol=20 reltol=5e-4 klu",
    )
    (folder / "dc.sp").write_text(deck)
    (folder / "dc.txt").unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or failed:
        sys.exit(f"ngspice failed (exit {done.returncode}): {failed[:2]}")
    # the run's cost in Newton iterations, which unlike CPU time does not move with the machine's load
    iterations = re.findall(r"Transient iterations = (\d+)", text)
    if not iterations:
        sys.exit("ngspice printed no transient iteration count")

    table = waveform.read(folder / "dc.txt")
    time = table["time"]
    run = waveform.column(table, "run")
    rise = density.rising_crossing(time, run, vdd / 2)
    instants = density.sampling_instants(rise, 0.0, PERIOD, HIGH + EDGE, CLOCKS, SAMPLE_DELAY)
    bits = density.sample_bits(time, waveform.column(table, "y"), vdd / 2, instants)
    v1 = waveform.column(table, "xmod.v1p") - waveform.column(table, "xmod.v1n")
    v2 = waveform.column(table, "xmod.v2p") - waveform.column(table, "xmod.v2n")
    running = time >= rise

    # integration phases after run rises: the first integrator's in clock-low, the second's in clock-high
    rising_edges = PERIOD * np.arange(np.ceil(rise / PERIOD), np.floor(time[-1] / PERIOD) + 1)
    falling_edges = rising_edges + HIGH + EDGE
    phase2 = [(fall, fall + PERIOD - HIGH - EDGE) for fall in falling_edges if fall + PERIOD - HIGH - EDGE <= time[-1]]
    phase1 = [(edge, edge + HIGH + EDGE) for edge in rising_edges if edge + HIGH + EDGE <= time[-1]]

    print(f"density_error = {waveform.fmt(density.density_error(bits, dc))}")
    print(f"ones = {int(bits.sum())}")
    print(f"clocks = {len(bits)}")
    print(f"run_rise_us = {waveform.fmt(rise * 1e6)}")
    print(f"v1_peak_v = {waveform.fmt(np.abs(v1[running]).max() / 2)}")
    print(f"v2_peak_v = {waveform.fmt(np.abs(v2[running]).max() / 2)}")
    print(f"v1_settled_v = {waveform.fmt(swing.settled_peak(time, v1, [end for _, end in phase2]) / 2)}")
    print(f"v2_settled_v = {waveform.fmt(swing.settled_peak(time, v2, [end for _, end in phase1]) / 2)}")
    print(f"v1_kick_v = {waveform.fmt(swing.kick(time, v1, *zip(*phase2)) / 2)}")
    print(f"v2_kick_v = {waveform.fmt(swing.kick(time, v2, *zip(*phase1)) / 2)}")
    print(f"v1_end_v = {waveform.fmt(v1[-1])}")
    wrong, worst = decisions.against_input(time, v2, instants - SAMPLE_DELAY + DECIDE_DELAY, bits)
    print(f"wrong_decisions = {wrong}")
    print(f"wrong_decision_mv = {waveform.fmt(worst * 1e3)}")
    held_to = instants[1:] - SAMPLE_DELAY + DECIDE_DELAY
    print(f"y_flips = {decisions.flips(time, waveform.column(table, 'y'), vdd / 2, instants[:-1], held_to)}")
    print(f"iterations = {iterations[-1]}")

    # Model half, nominal runs only. The model runs without noise, as the transistors do in a
    # transient, and with both otas' curves from the range bench at this corner. Comparator
    # thresholds and a settling gain error are left out: the loop shapes a threshold twice and
    # the error scales input and reference alike (both pass Cs1), so neither moves a DC estimate.
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not re.search(r"^\.param MC_MM_SWITCH=1\b", header.read_text(), flags=re.MULTILINE):
        found = blocks.measure(folder / "model", header, os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]),
                               settling=False, comparator=False, noise=False)
        estimate = modulator.dc_estimate(dc, modulator.Parameters.from_mapping(found), clocks=len(bits))
        measured = 2 * float(np.mean(bits)) - 1
        print(f"transistor_estimate = {waveform.fmt(measured)}")
        print(f"model_estimate = {waveform.fmt(estimate)}")
        print(f"model_error = {waveform.fmt(abs(measured - estimate))}")
    print(f"cpu_minutes = {waveform.fmt(resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60)}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BadRun, waveform.BadTable, modulator.BadParameters) as error:
        sys.exit(f"dc: {error}")
