Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it and read only the
requirement and the plan. They worked concrete cases through it and recomputed its budgets. Each
finding below was fixed in the plan, and none eases a limit of the specification. The last column
names the test or run that covers the finding. Where a later part of the work covers it, that part is
named and the finding stays open until it lands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With integrator gains of 0.5, a -3 dBFS sine drives v1 to 0.55 V and v2 to 0.64 V a side, past
       the 0.32 V that a folded cascode holds at 1.62 V, ss, -40 C.
     - fatal
     - a1 = 0.25 (Ci1 = 2 pF, Cs1 stays 0.5 pF, so kT/C is unchanged)
     - ``make budget`` prints the ideal swings; the dc bench prints each integrator's settled and
       peak outputs; the model bench prints v1_peak_v and v2_peak_v at the swept peak at every
       corner
   * - 2
     - The second integrator samples v1[n+1] within the same period. With its DAC branch at a2 the
       loop's SQNR at -10 dBFS falls from 83.5 to 71.3 dB.
     - serious
     - b2 = a1 a2, giving the NTF (1 - z^-1)^2
     - ``tests/test_loop.py``: double zero at z = 1, STF z^-1, and a spoiled NTF with b2 = a2
   * - 3
     - The standard PMOS needs 1.22 V of |Vgs| at ss, -40 C, so a PMOS diode over an NMOS diode does not
       fit in 1.62 V, and a 1 um standard PMOS switch passes 1.3 MOhm at 0.9 V.
     - fatal
     - pfet_01v8_lvt in the bias core, the comparator latch and every mid-rail transmission gate
     - startup and settle at the slow corner, -40 C, settle on the extracted integrator
   * - 4
     - After a sleep the CMFB capacitors hold 0 V or have leaked to a rail, so the first integration
       starts with the output common mode 0.1 to 0.29 V low.
     - serious
     - while run is low and the bias is up, each CMFB node is held at its branch's replica level;
       run rises at the third rising edge after release, because with the extracted first integrator
       at ss, -40 C the first integration after a 520 ns release ended 0.13% short of its step
     - wake with ``.ic`` on both CMFB nodes at 0 V and at vdd, every corner at -40, 27 and 85 C
   * - 5
     - A wake figure taken from a stretched phase passes an under-biased first integration, and the
       0.1% band is below ngspice's default accuracy.
     - serious
     - wake judged on the real clock against the same step later in the run, at two release phases;
       startup row 500 ns; reltol = 1e-5 in settle, and 1e-4 in wake, where it moved
       wake_us by under 2 ns against 1e-5 at tt
     - wake releases 20 ns before a rising edge, 20 ns after a rising edge (the latest run) and 20 ns
       before a falling edge. The run with a weakened start-up device comes with the planted faults.
   * - 6
     - The OTA rows need the extracted OTA, but a flat extraction of the first integrator leaves no place
       for Tian's probe.
     - serious
     - the layout script draws the OTA as a cell of its own, probed at its ports
     - ota_ac probes fosca_ota_amp and fosca_ota_cmfb at their ports. Both are drawn as cells of
       their own inside the first integrator, and ``signoff/modulator.toml`` simulates them from
       their extracted layouts at every corner, -40, 27 and 85 C
   * - 7
     - Holding the CMFB node at a transient's value through 1 TOhm sets gain and margins at a wrong
       operating point, since 0.1 mV there moves the output common mode by 0.12 to 0.19 V.
     - serious
     - a bench common-mode sense closes the CMFB loop at DC only, through 1 GOhm, and the bench fails
       beyond 20 mV from vcm
     - ota_ac prints cm_out_v and fails beyond 20 mV; its reference moved by 1 mV leaves gain and
       margins in place
   * - 8
     - In the holding state the feedback factor rises to 0.95 and the load falls to 0.3 pF while gm and
       the folding pole fall tenfold, leaving 24 to 44 deg.
     - serious
     - the OTA is sized for the second OTA's holding state first
     - ota_ac prints pm_hold_deg for both OTAs at every corner, -40, 27 and 85 C
   * - 9
     - One 256-clock dc run costs 8 to 20 CPU minutes, so the 24 dc runs take 36 to 60 minutes.
     - serious
     - delays from kit RC, only the figures' nodes saved, the model skipped in mismatch samples
     - ``make timing`` times a 10-clock dc run at the slow corner; the README records the figures;
       the dc bench's model half runs in nominal runs only
   * - 10
     - pd reached run only through the synchroniser, so up to 740 ns of unbiased conversion counted
       as valid, and a 100 ns pd pulse never lowered run.
     - minor
     - pd clears the synchroniser asynchronously. The clear is released 1.7 to 2.6 ns after pd, and
       q1 and q2 each reach the next flip-flop through an rc delay (1.6 to 2.3 ns for q1), away from
       the gated clock's edges
     - wake raises pd 10 ns after a rising and a falling edge and pulses it for 100 ns, and prints
       run_fall_ns. dc prints run_rise_us in every run and mismatch sample
   * - 11
     - The settling budget was light, the decision could arrive after p2d, and both DAC selects could
       be high at once.
     - minor
     - budget updated; p2d waits for the latch's ready; DAC selects formed from the delayed phase
     - settle on the extracted first integrator at every corner, -40, 27 and 85 C, in
       ``signoff/integrator1.toml``; phase_gen bench prints the ready-to-p2d order
   * - 12
     - A phase-generator fault cannot fail settle if the settle bench holds no phase generator.
     - minor
     - the settle bench holds the phase generator and the bias core
     - the settle bench itself; the planted fault that swaps the first OTA's full-bias phase in the
       phase generator fails the row settle_tt
   * - 13
     - Worst over eight sine phases, v2 reaches 0.34 to 0.37 V a side at -3 dBFS, and peak SNDR falls to
       78.6 dB if v1 clips at 0.24 V.
     - serious
     - a2 = 5/12 and b2 = 5/48; the model takes each OTA's static curve, measured in place, so that
       swing costs gain as it does in the circuit
     - ``make budget`` prints the worst-phase swings; the range bench prints each OTA's linear range
       and gains at every corner; the model bench's row sndr_peak at every corner
   * - 14
     - A 2 uA branch cannot move the current-source gate lines in 15 ns.
     - serious
     - current sources of ten units, nine switched in series, so the gate lines stay put
     - settle prints switch_on_ns and bias_kick_mv on the extracted integrator, with the bias lines
       probed; the layout keeps the enables off the gate lines
   * - 15
     - A settle bench that steps from vcm with the smaller step measures an easier case.
     - minor
     - at least ten clocked periods first, the +0.169 V step, a non-zero start
     - the settle bench: ten periods, then the +0.169 V step from -0.112 V a side
   * - 16
     - The comparator's threshold shifts by 2.7 to 4.6 mV with the stored bit.
     - minor
     - the offset is measured after each previous decision
     - the comparator bench prints both thresholds, and the model bench takes them at every corner
   * - 17
     - A transmission gate's resistance peaks at 0.74 to 0.82 V, not at 0.9 V.
     - minor
     - gates sized at 0.78 V
     - settle on the extracted integrator at the slow corner, -40 C

Review of the first cut
-----------------------

The first cut was read block by block and its waveforms were looked at. Each finding below was
repaired in the work that closed the corners and drew the core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - At ss, 1.62 V, 85 C the OTA's linear range was 0.196 V a side (0.25 V at 27 C, 0.32 V at
       -40 C) and its gain 54 dB at 0.28 V, while the loop drives v1 to 0.277 V and v2 to 0.325 V a
       side at the swept peak.
     - serious
     - the PMOS cascode left saturation first on the rising side, because the vcasp line's triode
       drop rose with temperature faster than the sources' saturation voltage. Folding sources of
       5/1, cascodes of 48/1 with their replicas scaled, and a shorter triode device (0.55/1.2)
       give at least 0.34 V at every corner and temperature and at ff, 1.62 V, 85 C
     - the range bench, which sweeps both OTAs in place, and its row linear_range (at least 0.33 V)
       at every corner, -40, 27 and 85 C,
       and the row linear_range_ff_low_supply at ff, 1.62 V, 85 C; ``make crossed`` at ss, 1.62 V,
       85 C and ff, 1.62 V, -40 and 85 C
   * - 19
     - v1_peak_v read the wrong-way kick at each DAC edge rather than the loop's state, so 0.47 V in a
       mismatch sample said nothing about clipping.
     - minor
     - the dc bench prints each integrator's output at the end of its integration phases
       (v1_settled_v, v2_settled_v) and the kick apart (v1_kick_v, v2_kick_v)
     - every dc run of ``signoff run signoff/modulator.toml``, tested by ``tests/test_swing.py``
   * - 20
     - The ota_ac bench copied the integrators' loads with MIM sizes of its own.
     - minor
     - the bench loads each OTA with the integrators' own switch and capacitor networks
       (fosca_integrator1_network and fosca_integrator2_network) and the comparator
     - ota_ac at every corner, -40, 27 and 85 C
   * - 21
     - Subcircuits named inv, nand2, nor2, tgate and ota clash in an SoC's netlist and GDS.
     - minor
     - every subcircuit and cell carries the prefix fosca\_
     - LVS of the drawn cells in ``signoff run signoff/integrator1.toml``
   * - 22
     - CI took about 470 CPU minutes, over what a two-core machine gives inside CI's 120 minutes.
     - serious
     - the drawn cells are simulated with the fingers of each transistor merged into one instance;
       settle runs its ten warm-up periods (finding 15) at reltol 1e-4 (a looser warm-up tolerance
       gave wrong decisions and was withdrawn), and the wake bench takes its reference step from
       4 periods after the first integration, not 8; the dc bench keeps its breakpoints every
       0.25 ns where the comparator decides, because coarser ones gave wrong decisions at the fast
       corner and in mismatch samples, and it writes its clock and breakpoints out over the run,
       because the repeating sources lost some rising edges' breakpoints and y flipped there. The
       start-up bench sweeps its supply in 10 mV steps. With the extracted first integrator in its
       netlist the dc bench runs at reltol 5e-4 rather than 2e-3, for 1.7 times the iterations,
       because at 2e-3 it decided against 6.4 mV at the fast corner. The budget is not met and
       stands in ``signoff/pending``
     - ``.ci/run`` prints its CPU minutes beside its wall time; the rows decisions and
       held_decisions of ``signoff/modulator.toml`` count the dc runs' decisions against an input
       beyond 5 mV and the times y left its decision before the next one
