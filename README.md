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

The first integrator (its OTA amplifier, CMFB network, bias branch, switches, DAC selects and the
common-centroid MIM array with its dummy ring) is drawn in Magic from the kit's generators. It
passes DRC in KLayout and in Magic's full rules and matches its schematic in LVS, in
`signoff run signoff/integrator1.toml` inside `bash .ci/run` on clean clones of commits 02ee182 and
98932c9 (2026-12-20), and both caught the planted lost via. The first of those CI runs was stopped
during the modulator's configuration, because its dc runs on the extracted cells could not finish
within CI's time (see signoff/pending), and the second had not reached the end of that
configuration when these figures were written, so no whole CI run is quoted here. The other figures
below come from single runs of `signoff sim` on 2026-12-20 on the sources of commit b3d3023 or
later, which hold the final sizes.
Extracted means the drawn cells simulated from their extracted layouts (capacitance only), and
schematic means every block as a schematic with junction areas and estimated wire loads.

| Figure | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|
| settle, half-scale step to 0.1% | at most 200 ns | 138.9 to 144.4 ns | 176.0 to 178.3 ns | 110.4 to 116.5 ns | extracted |
| settle, the same | at most 200 ns | 108.2 to 112.5 ns | 140.7 to 143.6 ns | | schematic |
| OTA linear range a side (own row) | at least 0.33 V | | 0.337 to 0.410 V | 0.334 V at 1.62 V, 85 C | schematic |
| OTA gain, full bias | at least 60 dB | | 70.4 dB | 71.5 dB | schematic |
| phase margin, integrating | at least 55 deg | | 77.7 deg | 73.7 deg | schematic |
| phase margin, holding | at least 55 deg | | 64.8 deg | 61.2 deg | schematic |
| CMFB phase margin | at least 45 deg | | 82.2 deg | 80.0 deg | schematic |
| reference start-up | at most 500 ns | | | 482.5 ns at 1.62 V, 85 C | schematic |
| supply current while converting | at most 120 uA | 78.3 uA | | | schematic |

Each settle figure is the range over -40, 27 and 85 C. The extracted settle figures come from
`signoff run signoff/integrator1.toml` inside a later `bash .ci/run` on a clean clone of commit
98932c9, which ended in SIGNOFF PASS with the lost via caught. An
earlier run with a looser warm-up tolerance took wrong decisions at fast, 85 C (doc/failures.rst,
Test benches). The schematic settle figures were taken with
the earlier bench of sixteen warm-up periods. The OTA's gain and margins are the
worst over -40, 27 and 85 C. On the extracted amplifier and CMFB cells, before the sinks were
widened, tt gave 70.0 dB, 72.6 deg integrating, 59.7 deg holding and 82.5 deg for the CMFB loop.
The dc and wake benches were not run on the final sources: function_tt, ones_density,
ones_density_mismatch and wake stand as last measured in CI (the previous landing) until the next
CI run. The area of the drawn first integrator is 103,510 um^2 (OTA amplifier 11,903, CMFB network
867, bias branch 4,339).

![Drawn first integrator](doc/fosca_integrator1.png)

The picture is generated by layout/png.py from the GDS that `make layout` builds. The settle row
misses the 170 ns that was aimed at on the extracted block at the slow corner (178.3 ns), because
each output carries about 350 fF of wiring and each summing node about 240 fF.

The crossings of supply, temperature and process that the locked corners leave out are run by
`make crossed` and recorded in doc/crossed_corners.rst. The rows of the model, its agreement with
the transistors, the decimator and its flow, and the datasheet are not built yet. They stand in
signoff/pending with the other unmet items.

### Run time

A 256-clock dc run at tt takes 242,000 to 253,000 Newton iterations with the breakpoints that the
comparator needs (doc/failures.rst, Modulator), about 7 to 10 CPU minutes under CI's load. The
settle bench takes about 6 CPU minutes a run on the schematic. `.ci/run` prints its wall time and
the CPU minutes of all its children. The whole run is estimated at 300 to 400 CPU minutes, over the
200 that a two-core machine allows within CI's 120 minutes, and stands in signoff/pending.

## Set-up and use

Two commands set the project up on a fresh machine with the tools below on PATH. The first passes
the tests (it installs the Python packages that the project imports), and the second runs the whole
modulator at the typical corner, the three DC tests of function_tt:

    make test
    make tt

`make tt` builds the layout into build/layout and prints a line for each row that the dc bench
serves. It exits with an error while
model_agreement, which compares the dc runs with the model, has no model to compare with. The
function_tt line is the result.

`make budget` prints the Python budget of finite-gain leakage, incomplete settling and kT/C,
`make timing` times a 10-clock DC run at the slow corner, `make layout` draws the first integrator
and its cells into build/layout, and `make crossed` runs the crossed corners.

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

The tools used are ngspice 45, Magic 8.3 with the kit's generators, KLayout (its Python module draws
the PNG), signoff, Python 3.11 with numpy and pytest, and GNU make.

## Files

Every subcircuit and cell carries the prefix fosca_.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: ota_amp, ota_cmfb, ota, bias_branch, bias_core, comparator, phase_gen, gates, sc_switch, integrator1, integrator2, modulator |
| layout/ | Magic scripts of the drawn cells (ota_amp, ota_cmfb, bias_branch, integrator1), the extraction script and finger merge that make the netlists the benches simulate, and the PNG script |
| benches/ | ngspice benches (dc is a command, ota_ac.sp is written by ota_ac.py) |
| measure/ | measurements that the benches' scripts make, each with its tests |
| model/ | the ideal loop and the budget |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossed/ | the configuration of the crossed corners, run outside CI |
| doc/ | design review, failure notes, crossed corners and the layout picture |
| tests/ | tests of the measurements and the model, and the planted faults (tests/faults/) |
