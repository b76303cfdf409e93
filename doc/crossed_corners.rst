Crossed corners
===============

The locked corners pair slow process with low supply and cold, and fast process with high supply
and hot. The crossings below are the rest of the specification's range (1.62 to 1.98 V, -40 to
85 C, and resistors and capacitors against the transistors). They are defined in
``crossed/crossed.toml`` and run outside CI by ``make crossed``, with every block as a schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_high_cold
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_low_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_low_hot
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_low_cold
     - ff
     - 1.62 V
     - -40 C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

Results
-------

The figures below were printed by ``signoff sim crossed/crossed.toml`` on 2026-12-20. The comparator
and phase generator ran on the sources of commit 397c738, and startup, range and ota_ac on those of
commit 1bfc1b9 (OTA widened for range, before the first OTA's current was raised). The rows
marked final were run again by ``signoff sim signoff/modulator.toml --schematic --at vdd=1.62``
on the sources of commit b3d3023. The settle, wake and 64-clock dc runs of ``make crossed`` have
not been run at the crossings yet.

.. list-table::
   :header-rows: 1

   * - Crossing
     - startup, worst (ns)
     - linear range (V a side)
     - OTA gain (dB)
     - pm integrate, hold (deg)
     - pm CMFB (deg)
     - comparator decision (ns)
     - gap p1d to p2 (ns)
   * - ss_high_cold
     - 194.9
     - 0.551
     - 72.5
     - 76.1, 64.5
     - 83.4
     - 1.12
     - 11.9
   * - ss_low_hot
     - 166.6
     - 0.345
     - 71.1
     - 77.4, 65.7
     - 84.3
     - 1.42
     - 12.5
   * - ff_low_hot
     - 488.3 (final 482.5)
     - 0.353 (final 0.334)
     - 67.9
     - 74.8, 62.8
     - 83.3
     - 1.07
     - 9.8
   * - ff_low_cold
     - 143.2
     - 0.430 (final 0.412)
     - 67.1
     - 74.4, 61.7
     - 83.1
     - 1.03
     - 11.2
   * - ss_rc_low
     - 151.3
     - 0.395
     - 71.5
     - 76.3, 61.9
     - 83.9
     - 1.43
     - 11.2
   * - ff_rc_high
     - 199.3
     - 0.507
     - 68.9
     - 76.0, 65.7
     - 83.0
     - 0.83
     - 12.0

Every block worked at every crossing that was run, and no row was missed. Two cases lie close to
their limits. At ff, 1.62 V, 85 C the bias core takes 482.5 ns to come within 5% after a 10 us
supply ramp (limit 500 ns), and the OTA's linear range is 0.334 V a side (the project's limit
0.33 V). The rows startup and linear_range hold them only at the locked corners, so neither
crossing is a row of its own yet.
