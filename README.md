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

RESULTS_TABLE

## Set-up and use

Two commands set the project up on a fresh machine with the tools below on PATH. The first passes
the tests (it installs the Python packages that the project imports), and the second runs the whole
modulator at the typical corner, the three DC tests of function_tt:

    make test
    make tt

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
