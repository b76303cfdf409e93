Crossed corners
===============

The locked corners pair slow process with low supply and cold, and fast process with high supply
and hot. The crossings below are the rest of the specification's range (1.62 to 1.98 V, -40 to
85 C, and resistors and capacitors against the transistors). They are defined in
``crossed/crossed.toml`` and run outside CI by ``make crossed``, with the drawn cells (the first
integrator, the OTA amplifier and CMFB network, and the bias branch) simulated from their extracted
layouts and the other blocks as schematics.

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

The figures below were printed by ``make crossed`` on 2026-12-21, on the sources of commit e5595e1
with the drawn cells extracted (``make layout``), in 18 minutes of wall time and 114 CPU minutes on
eight cores. Startup, the OTA figures and settle are the worst over the bench's cases; wake is the
worst of its three releases; dc is the worse of two 64-clock runs, at 0 and +0.5 of full scale.
Two benches of that commit differ from the present ones: settle measured the first half-scale step,
two clocked periods after run (within 0.2 ns of the step ten periods after at the three locked
corners and temperatures), where the design review asks for ten periods first and the bench now
has them; and the wake bench's second release had four periods to find its reference step in,
where it now has five.

.. list-table::
   :header-rows: 1

   * - Crossing
     - startup (ns)
     - linear range (V a side)
     - OTA gain (dB)
     - pm integrate, hold (deg)
     - pm CMFB (deg)
     - comparator decision (ns)
     - gap p1d to p2 (ns)
     - settle (ns)
     - wake (us)
     - dc density error; v1, v2 settled (V a side)

   * - ss_high_cold
     - 269.9
     - 0.543
     - 71.0
     - 74.0, 62.0
     - 78.9
     - 1.12
     - 11.9
     - 149.6
     - 1.89
     - 0; 0.169, 0.118
   * - ss_low_hot
     - 177.7
     - 0.345
     - 67.4
     - 74.6, 62.0
     - 80.1
     - 1.42
     - 12.4
     - 183.9
     - 1.92
     - 0; 0.170, 0.118
   * - ff_low_hot
     - 263.1
     - 0.342
     - 66.0
     - 72.5, 59.8
     - 79.8
     - 1.07
     - 9.8
     - 135.0
     - 1.87
     - 0; 0.168, 0.117
   * - ff_low_cold
     - 144.7
     - 0.412
     - 66.4
     - 72.9, 59.9
     - 80.0
     - 1.03
     - 11.2
     - 134.1
     - 1.87
     - 0; 0.168, 0.113
   * - ss_rc_low
     - 213.5
     - 0.380
     - 69.7
     - 74.0, 60.3
     - 80.4
     - 1.43
     - 11.2
     - 123.9
     - 1.87
     - 0; 0.171, 0.111
   * - ff_rc_high
     - 247.2
     - 0.510
     - 67.8
     - 73.6, 61.9
     - 79.4
     - 0.83
     - 12.0
     - 178.5
     - 1.92
     - 0; 0.170, 0.118

Every block worked at every crossing and every figure met its limit: the linear range was at
least 0.342 V a side (ff, 1.62 V, 85 C), settle at most 183.9 ns (ss, 1.62 V, 85 C), wake at most
1.92 us, and no dc run took a decision against the comparator's input beyond 5 mV or let y leave a
decision before the next one. The holding phase margin is 59.8 to 59.9 deg at ff and 1.62 V, above
the 55 deg limit and under the 60 deg aimed at for the worst locked corner. In the earlier run
below, v2 reached 0.300 V a side at the ends of its phases at ff, 1.62 V, 85 C, and here 0.117 V;
between the two runs the dc bench came to write its clock out and hold y through each rising edge,
and the third synchroniser stage and the shorter vcasp triode device were added. Which of these
changed v2 was not traced.

The dc runs in the table above simulated the first integrator's schematic around its extracted OTA
and bias branch, because the dc bench did not then list the drawn block among its cells
(doc/failures.rst, dc bench simulated the schematic first integrator), and the range bench then
swept the OTA alone. Both were run again at every crossing on the present benches, with the
extracted first integrator:

.. list-table::
   :header-rows: 1

   * - Crossing
     - linear range, first and second OTA (V a side)
     - dc density error, wrong decisions, y flips, model_error
   * - ss_high_cold
     - 0.548, 0.567
     - 0, 0, 0, 0
   * - ss_low_hot
     - 0.345, 0.357
     - 0, 0, 0, 0
   * - ff_low_hot
     - 0.344, 0.355
     - 0, 0, 0, 0
   * - ff_low_cold
     - 0.415, 0.426
     - 0, 0, 0, 0
   * - ss_rc_low
     - 0.384, 0.399
     - 0, 0, 0, 0
   * - ff_rc_high
     - 0.513, 0.533
     - 0, 0, 0, 0

The dc figures are the worse of two 64-clock runs at 0 and +0.5 of full scale, from
``DC_CLOCKS=64 signoff sim crossed/crossed.toml dc`` on 2026-12-21, on the sources of commit
f2701fc (ss_rc_low on those of commit 560402e, whose dc bench differs only in where its model half
takes the OTA curves). Each run took 66,000 to 93,000 Newton iterations and 4.3 to 5.5 CPU minutes
with other runs beside it. The ranges come from ``signoff sim crossed/crossed.toml range`` on the
sources of commit 560402e, the range bench that sweeps both OTAs in place. The smallest range is
0.344 V a side at ff, 1.62 V, 85 C.

Earlier run with the extracted cells
------------------------------------

These figures were printed by ``make crossed`` on 2026-12-21, on the sources of commit 4a2117c,
before the third synchroniser stage, the shorter vcasp triode device and the dc bench's written-out
clock.

.. list-table::
   :header-rows: 1

   * - Crossing
     - startup (ns)
     - linear range (V a side)
     - OTA gain (dB)
     - pm integrate, hold (deg)
     - pm CMFB (deg)
     - comparator decision (ns)
     - gap p1d to p2 (ns)
     - settle (ns)
     - wake (us)
     - dc density error; v1, v2 settled (V a side)
   * - ss_high_cold
     - 270.0
     - 0.537
     - 73.2
     - 73.7, 61.8
     - 78.9
     - 1.12
     - 12.0
     - 145.7
     - 1.17
     - 0.016; 0.230, 0.141
   * - ss_low_hot
     - 177.7
     - 0.331
     - 70.6
     - 74.2, 61.8
     - 80.0
     - 1.42
     - 12.8
     - 177.3
     - 1.20
     - 0; 0.225, 0.200
   * - ff_low_hot
     - 263.6
     - **0.327**
     - 69.4
     - 72.0, 59.6
     - 79.7
     - 1.07
     - 10.0
     - 128.4
     - 1.15
     - 0.016; 0.225, 0.300
   * - ff_low_cold
     - 144.7
     - 0.405
     - 69.2
     - 72.3, 59.5
     - 79.9
     - 1.03
     - 11.3
     - 128.2
     - 1.15
     - 0.016; 0.223, 0.160
   * - ss_rc_low
     - 213.7
     - 0.372
     - 72.0
     - 73.8, 60.1
     - 80.4
     - 1.43
     - 11.5
     - 121.2
     - 1.15
     - 0; 0.225, 0.113
   * - ff_rc_high
     - 247.5
     - 0.500
     - 71.0
     - 73.0, 61.6
     - 79.4
     - 0.83
     - 12.1
     - 170.4
     - 1.20
     - 0; 0.169, 0.118

Every block worked at every crossing, and every dc run took no decision against the comparator's
input beyond 5 mV. One row was missed: at ff, 1.62 V, 85 C the drawn OTA's linear range is 0.327 V
a side against the project's 0.33 V (0.334 V on the schematic, in the earlier run below), while
the dc run at +0.5 of full scale there drives v2 to 0.300 V a side at the ends of its phases. That
crossing is kept as the row linear_range_ff_low_supply of ``signoff/modulator.toml``. At ss,
1.62 V, 85 C, which is also the slow corner at 85 C, the range was 0.331 V. The pmos cascodes
ended the range there (doc/failures.rst, OTA and bias branch), and a shorter triode device on the vcasp line now
gives 0.342 V at ff, 1.62 V, 85 C (``signoff sim signoff/modulator.toml range --corner fast --at
vdd=1.62 --at temp=85`` on the extracted cells, 2026-12-21) and at least 0.342 V at the nine
locked points. The table above was not run again with it. Start-up at ff, 1.62 V, 85 C took 263.6 ns with the drawn bias branch, against 482.5 ns
with its schematic in a run of ``signoff sim crossed/crossed.toml startup --schematic`` on the same
sources. The holding phase margin is 59.5 to 59.6 deg at ff and 1.62 V, above the 55 deg limit and
under the 60 deg aimed at for the worst locked corner.

Earlier run on the schematic
----------------------------

The figures below were printed by ``signoff sim crossed/crossed.toml`` on 2026-12-20 with every
block as a schematic. The comparator and phase generator ran on the sources of commit 397c738, and
startup, range and ota_ac on those of commit 1bfc1b9 (OTA widened for range, before the first OTA's
current was raised). The rows marked final were run again by ``signoff sim
signoff/modulator.toml --schematic --at vdd=1.62`` on the sources of commit b3d3023.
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
