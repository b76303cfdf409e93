# fosca-delta

fosca-delta is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator on SKY130 (sky130A) for a microcontroller's sensor ADC. It samples at 2 MHz and keeps a
7.8 kHz band (OSR 128) from a 1.62 to 1.98 V supply at -40 to 85 C. Both integrator amplifiers use
clocked adaptive biasing: each folded-cascode OTA runs at full current only in its own integration
phase and at one tenth in the other, and at zero in power-down. The integrators work in opposite
phases, so the supply current stays nearly constant. The modulator wakes from power-down in a few
clocks, because no node relies on charge kept through a sleep.

Every block is a hand-written SPICE subcircuit on the kit's devices and MIM capacitors. The loop
follows Boser and Wooley with a1 = 0.25, a2 = 5/12 and b2 = a1 a2, which gives the noise transfer
function (1 - z^-1)^2.

```
            refp refn vcm                                  clk     pd
              |    |   |                                    |       |
   inp --+  +-v----v---v-------+    +----------------+   +--v-------v--+
         +--> integrator1       |--->| integrator2    |-->| comparator  |--> y
   inn --+  | Cs1 0.5p, Ci1 2p  | v1 | Cs2 0.25p,     | v2| StrongARM,  |
            | OTA + bias branch |    | Cdac 62.5f,    |   | SR latch    |--> ready
            +--^-------------^--+    | Ci2 0.6p, OTA  |   +-------------+
               | y           |       +--^---------^---+         |
               |       iref1 |          |   iref2 |             |
            +--+--------+  +-+----------+---------+--+   +------v------+
            | DAC select |  | bias core (constant gm) |   | phase gen   |--> run
            +------------+  +-------------------------+   | p1 p1d p2   |
                                                          | p2d, bias   |
                                                          | phases, sync|
                                                          +-------------+
```

## Results

The datasheet, doc/datasheet.rst, gives the ports, operating conditions, electrical
characteristics over the corners, wake-up timing, the decimator's interface and the main curves.

The first integrator (its OTA amplifier, CMFB network, bias branch, switches, DAC selects and the
common-centroid MIM array with its dummy ring) is drawn in Magic from the kit's generators. In
`bash .ci/run` on a clean clone of commit 9595026 (2026-12-21, eight cores), `signoff run
signoff/integrator1.toml` passed DRC in KLayout and in Magic's full rules, LVS and extraction, met
the settle row on the extracted block and caught the planted lost via (SIGNOFF PASS). In the same run `signoff run signoff/modulator.toml` simulated the drawn cells
from their extracted layouts (capacitance only, the fingers of each transistor merged into one
instance by layout/merge.py) at every corner and gave SIGNOFF PASS, and caught its three planted
faults (the bias phases, the cascode bias and the decimator's register).

| Figure | Limit | Corner | Schematic | Extracted or model |
|---|---|---|---|---|
| settle, half-scale step to 0.1% | at most 200 ns | tt | 113.3 to 118.5 ns | 143.7 to 150.1 ns |
| | | slow | 147.2 to 149.4 ns | 182.2 to 183.9 ns |
| | | fast | 87.4 to 93.2 ns | 114.3 to 121.2 ns |
| OTA gain, full bias | at least 60 dB | tt, slow, fast | 67.1, 66.3, 67.6 dB | 68.4, 67.4, 69.0 dB |
| phase margin, integrating | at least 55 deg | tt, slow, fast | 75.8, 77.6, 73.8 deg | 73.2, 74.6, 72.0 deg |
| phase margin, holding | at least 55 deg | tt, slow, fast | 63.0, 64.8, 61.2 deg | 60.0, 61.4, 58.7 deg |
| CMFB phase margin | at least 45 deg | tt, slow, fast | 80.9, 82.0, 80.2 deg | 79.3, 80.1, 78.9 deg |
| OTA linear range a side, both OTAs in place (own row) | at least 0.33 V | tt, slow, fast | | 0.449, 0.345, 0.461 V (0.344 V at ff, 1.62 V, 85 C) |
| ones-density error, 256 clocks | at most 0.02 | tt, slow, fast | | 0, 0, 0 (mismatch samples at tt: at most 0.008) |
| input from the mean output, model against transistors | at most 0.02 of full scale | tt, slow, fast | | 0, 0, 0 |
| wake, release to the first integration settled | at most 2 us | tt, slow, fast | | 1.89, 1.92, 1.86 us |
| reference start-up | at most 500 ns | tt, slow, fast | | 166.4, 284.1, 203.5 ns |
| supply current while converting | at most 120 uA | tt | 77.9 uA | 83.5 uA |
| peak SNDR in 7.8 kHz, 1007 Hz (model) | at least 78 dB | tt, slow, fast | | 81.5, 82.3, 81.2 dB |
| decimator bench, failures; unknown outputs after reset | 0; 0 | | | 0 of 169 words; 0 |
| decimator flow: violations; setup, hold slack | 0; at least 0 ns | ss 100 C, ff -40 C | | 0; 19.09, 0.116 ns |

Each figure is the worst (for settle, the range) over -40, 27 and 85 C at that corner. The
extracted and model figures come from the CI run above. The model's peak SNDR takes its block
figures from simulations at the same corner on the extracted first integrator. The schematic figures come from `signoff sim signoff/modulator.toml BENCH
--schematic --corner tt,slow,fast` for settle and ota_ac, and at tt for supply, on 2026-12-21 on
the sources of commit 7b4dea9, whose circuits and settle and ota_ac benches are those of the CI
run's commit. Its supply bench averaged ten converting periods of the same run, before the
power-down current was added to it. The other rows were not run on the schematic of these sources.

Run rises at the third rising edge after a release of pd, so the wake time depends on where in the
clock the release falls. The wake bench releases 20 ns before a rising edge (1.39 to 1.46 us), 20 ns
after one, which gives the latest run (1.85 to 1.92 us), and 20 ns before a falling edge (1.64 to
1.71 us). In every case the first integration ends within 0.007% of the same step taken at least
four periods later in the run. In the nominal dc runs no decision went against the
comparator's input beyond 5 mV (the row decisions), and y never left a decision before the next
one (the row held_decisions). In samples 1 and 3 of the five mismatch samples the dc runs took 1 to
3 decisions against inputs of up to 8.4 mV, which a comparator offset in those samples could
explain (the offset of those samples was not measured). The area of the drawn first integrator is 103,510 um^2
(OTA amplifier 11,903, CMFB network 867, bias branch 4,339).

![Drawn first integrator](doc/fosca_integrator1.png)

The picture is generated by layout/png.py from the GDS that `make layout` builds. Two aims for the
extracted block are missed, with the limits met: settle at the slow corner takes 183.9 ns against
the 170 ns aimed at, because each output carries about 350 fF of wiring (128 fF of it to vss) and
each summing node about 240 fF, and the shorter vcasp triode device that holds the linear range at
ff, 1.62 V, 85 C cost about 6 ns there; and the holding phase margin at the fast corner is 58.7 deg
against the 60 deg aimed at.

The crossings of supply, temperature and process that the locked corners leave out are run by
`make crossed` and recorded in doc/crossed_corners.rst. At ff, 1.62 V, 85 C the drawn OTA's linear
range was 0.327 V a side, under the project's 0.33 V, before the OTA was mended. That crossing is
kept as the row linear_range_ff_low_supply, which gave 0.344 V in the CI run above. In `make
crossed` every block worked and met its limits at every crossing, with the drawn cells extracted.

### The stretch row

The model's peak SNDR is 81.2 dB at its worst corner (fast), against the stretch row's 84 dB.
`python3 -m model.breakdown` on that corner's parameters from the CI run shows the OTA's noise
limiting it. That noise is an estimate from .noise: 28.2 uV rms in the band at the first OTA's
input at ff, 85 C, with flicker noise in it. Without it the peak is 84.2 dB, and without the kT/C
noise of the sampling capacitors 82.9 dB. With ideal OTA curves it is 81.7 dB, and without the
settling error or the comparator's thresholds 81.0 and 81.4 dB, within the 0.3 dB that the seeded
noise moves a peak by. Reaching 84 dB needs the OTA's noise power at 0.07 of its present value
(about 7.5 uV rms) with the kT/C noise as it is. No cut of the kT/C noise alone reaches 84 dB while
the OTA's noise stays as it is. The figures are from the model, with the block figures of the
fast corner in the CI run above.
### Run time

In the CI run above (eight cores, twelve simulations of the modulator and two of the drawn block
at once) the whole run took 66 minutes of wall time and 474 CPU minutes, over the 200 that a
two-core machine allows within CI's 120 minutes; this stands in signoff/pending with the analysis
and the attempts made. The 24 dc runs took 12.9 to 15.8 CPU minutes each (445,000 to 474,000
Newton iterations), 339 CPU minutes in all. They hold the extracted first integrator and run at
reltol = 5e-4, because at 2e-3 the comparator decided against inputs of up to 6.4 mV at the fast
corner (doc/failures.rst, Test benches); the run of commit 1bf5f31, at 2e-3, took 355 CPU minutes
and 54 minutes. The model bench took 5.3 to 5.4 CPU minutes at each corner, and the flow 3.7.

## Set-up and use

Two commands set the project up on a fresh machine with the tools below on PATH. The first passes
the tests (it installs the Python packages that the project imports), and the second runs the whole
modulator at the typical corner, the three DC tests of function_tt:

    make test
    make tt

`make tt` builds the layout into build/layout and its extracted netlists into build/merged, and
prints a line for each row that the dc bench serves (function_tt, ones_density, model_agreement,
decisions and held_decisions) at the typical corner.

`make budget` prints the Python budget of finite-gain leakage, incomplete settling and kT/C,
`make timing` times a 10-clock DC run at the slow corner, `make layout` draws the first integrator
and its cells into build/layout, `make crossed` runs the crossed corners, `make flow` takes the
decimator through the stock OpenROAD flow into build/flow, and `make plots` draws the datasheet's
curves from the run folders of a sign-off run. `python3 -m model.breakdown PARAMETERS` prints what
limits the model's peak SNDR, from the parameters that the model bench wrote at one corner.

## Sign-off

`signoff` is the project's sign-off tool and is needed to run the benches. `signoff run
signoff/modulator.toml` runs every bench at the typical, slow and fast corners and judges each
figure against the specification's limits, which are copied unchanged into
signoff/modulator.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of unmet figures
and of parts not built yet, which CI prints. `signoff run signoff/integrator1.toml` judges DRC, LVS
and extraction of the drawn cells and the settle row on the extracted first integrator, against
signoff/integrator1.limits.toml. `bash .ci/run` builds the layout, runs the tests and every
configuration in signoff/, and prints its wall time and the CPU minutes of all its children.

In the CI run of commit 9595026 both configurations ended in SIGNOFF PASS, with their four planted
faults caught. signoff/pending still holds the CI budget, which that run missed (474 CPU minutes
against 200), with its analysis and the attempts made.

The tools used are ngspice 45, Magic 8.3 with the kit's generators, KLayout (its Python module draws
the layout's PNG), Icarus Verilog 13, Yosys with its built-in slang front end and OpenROAD through
the stock OpenROAD-flow-scripts in $FLOW_HOME (platform sky130hd), signoff, Python 3.11 with numpy,
matplotlib (the datasheet's curves) and pytest, and GNU make.

## Files

Every subcircuit and cell carries the prefix fosca_.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: ota_amp, ota_cmfb, ota, bias_branch, bias_core, comparator, phase_gen, gates, sc_switch, integrator1, integrator2, modulator |
| layout/ | Magic scripts of the drawn cells (ota_amp, ota_cmfb, bias_branch, integrator1), the extraction script and finger merge that make the netlists the benches simulate, and the PNG script |
| benches/ | ngspice benches (dc, model, decimator and flow are commands, ota_ac.sp is written by ota_ac.py), and the decimator's Icarus testbenches |
| measure/ | measurements that the benches' scripts make, each with its tests |
| model/ | the ideal loop, the budget, the behavioural model of errors and noise, its block figures from the benches, and the reference sinc3 decimator |
| rtl/ | the sinc3 decimator in SystemVerilog |
| flow/ | the decimator's configuration, constraints and scripts for the stock OpenROAD flow |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossed/ | the configuration of the crossed corners, run outside CI |
| doc/ | datasheet, design review, failure notes, crossed corners, the curves and the layout picture, and doc/plots.py, which draws the curves |
| tests/ | tests of the measurements, the model and the decimator's reference, bitstream cases for the decimator (tests/cases/, written by their generator), and the planted faults (tests/faults/) |
