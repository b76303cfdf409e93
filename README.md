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

Every figure below comes from the schematic: every block as transistors on the kit's models, with
junction areas and estimated wire loads, and no block drawn yet. All were printed by the
`signoff run signoff/modulator.toml` inside one `bash .ci/run` on a clean clone of these sources
(2026-12-20). The corners are the
specification's tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistors and capacitors) and fast
(ff, 1.98 V, 85 C, low resistors and capacitors). A bench with a temperature sweep ran at -40, 27
and 85 C at each corner, and the worst value is given.

| Row | Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|---|
| function_tt, ones_density | ones over 256 clocks at -0.5, 0, +0.5 of full scale | ideal 64, 128, 192 | 64, 128, 192 | 64, 128, 192 | 64, 128, 192 | dc |
| function_tt, ones_density | worst ones-density error | at most 0.02 | 0 | 0 | 0 | dc |
| settle | half-scale step to 0.1%, bias switch-on included | at most 200 ns | 123.3 ns | 167.1 ns | 97.0 ns | settle |
| wake | power-down release to the first integration settled | at most 2 us | 1.149 us | 1.199 us | 1.121 us | wake |
| wake_stretch | the same at the corner's own temperature, stretch row | at most 1 us | missed, 1.147 us | missed, 1.199 us | missed, 1.121 us | wake |
| ota_gain | OTA DC gain at full bias | at least 60 dB | 74.8 dB | 74.1 dB | 74.8 dB | ota_ac |
| pm_integrate | phase margin, full bias, integrating | at least 55 deg | 80.5 deg | 82.1 deg | 78.6 deg | ota_ac |
| pm_hold | phase margin, floor bias, holding | at least 55 deg | 72.7 deg | 73.8 deg | 71.6 deg | ota_ac |
| pm_cm | CMFB loop phase margin | at least 45 deg | 84.1 deg | 84.0 deg | 82.9 deg | ota_ac |
| startup | reference current within 5% after release or a supply ramp | at most 500 ns | 162.7 ns | 202.1 ns | 335.0 ns | startup |
| supply_current | average supply current while converting | at most 120 uA | 73.2 uA | | | supply |
| ones_density_mismatch | worst ones-density error, five mismatch samples | at most 0.02 | 0.0078 | | | dc |
| linear_range (the project's own, no limit) | least OTA output range a side where the incremental gain halves | | 0.344 V | 0.196 V | 0.405 V | range |

The wake figures are the worst of three releases (20 ns before a rising edge, 20 ns after a falling
edge and 20 ns before a falling edge), with the CMFB nodes started at 0 V in the first and at vdd
in the others. Wake within 1 us is met only when pd is released just before a rising clock edge
(0.86 to 0.95 us over the corners). pd rising takes run low within 0.9 ns at every corner.

The five mismatch samples at tt counted 64 to 66, 127 to 130 and 191 to 194 ones. The dc runs
printed peaks of the first integrator's output up to 0.33 V a side at the three corners and 0.47 V
in the mismatch samples, and of the second's up to 0.23 V and 0.28 V. The linear range at ss, 1.62 V, 85 C is
0.196 V a side, under the 0.28 V that v1 reaches at -3 dBFS in the ideal loop, so the model must
show what that clipping costs.

The settle bench's operating point converges only through ngspice's transient fallback, which
signoff notes. The bench runs sixteen clocked periods with set decisions before the measured step.
The comparator and phase_gen benches carry no row, so `signoff run` does not run them. They are
run with `signoff sim`.

The rows of the model, its agreement with the transistors, the decimator and its flow, and the
drawn first integrator are not built yet. They stand in signoff/pending with the other unmet items.

### Run time

One 256-clock dc run took 8.8 to 13.3 CPU minutes in that run, 268 CPU minutes for its 24 dc runs
(each run prints its own `cpu_minutes`). `make timing`, a 10-clock dc run at the slow corner, took
0.49 CPU minutes. The whole `signoff run` makes about 80 ngspice runs, and `bash .ci/run` took 51
minutes of wall time on 8 cores with an empty HOME. That is longer than the 30 minutes that CI aims
at, and the dc runs take most of it.

## Set-up and use

Two commands set the project up on a fresh machine with the tools below on PATH. The first passes
the tests (it installs the Python packages that the project imports), and the second runs the whole
modulator at the typical corner, the three DC tests of function_tt:

    make test
    make tt

`make tt` prints a line for each row that the dc bench serves. It exits with an error while
model_agreement, which compares the dc runs with the model, has no model to compare with. The
function_tt line is the result.

`make budget` prints the Python budget of finite-gain leakage, incomplete settling and kT/C, and
`make timing` times a 10-clock DC run at the slow corner.

## Sign-off

`signoff` is the project's sign-off tool and is needed to run the benches. `signoff run
signoff/modulator.toml` runs every bench at the typical, slow and fast corners and judges each
figure against the specification's limits, which are copied unchanged into
signoff/modulator.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of unmet figures
and of parts not built yet, which CI prints. `bash .ci/run` runs the tests and every configuration
in signoff/.

The tools used are ngspice 45, signoff, Python 3.11 with numpy and pytest, and GNU make.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: ota, bias_branch, bias_core, comparator, phase_gen, gates, sc_switch, integrator1, integrator2, modulator |
| benches/ | ngspice benches (dc is a command, ota_ac.sp is written by ota_ac.py) |
| measure/ | measurements that the benches' scripts make, each with its tests |
| model/ | the ideal loop and the budget |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and failure notes |
| tests/ | tests of the measurements and the model |
