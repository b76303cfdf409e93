Design failures
===============

Each note gives what failed, its cause and the fix. The notes are grouped by block.

OTA and bias branch
-------------------

Ratioed current sources of different widths
   Sources built as one wide device against a narrow reference starved the folding branches and
   pushed the sinks into triode, because of the narrow-width shift of the threshold. Every ratioed
   device is now one identical element repeated with m.

Transmission gate with its ports in the wrong order
   The operating point silently fell back to a transient one and the output common mode read
   -0.3 V. The subcircuit's port order was corrected.

Zero-current state in the bias branch
   The PMOS cascode line was biased from the tail line, which itself hung on a leg cascoded by
   that line, so the branch could rest with no current. The cascode legs now take their current
   from iref.

Common-mode sense on the wrong side of the probe
   In ota_ac the bench's common-mode sense read the amplifier side of Tian's probe, shunted the
   CMFB loop and gave a false crossing (270 deg). It now reads the load side, and the margin is
   taken modulo 360 deg.

Long drain-switched units kicked the gate lines
   The tail current reached 135% 15 ns after the switch-on, and the output common mode moved 60 mV
   between phases. The tail elements were shortened and dummy elements driven in antiphase were
   added to the gate lines.

Folding-node step coupled through the cascode gates
   vcasp was kicked by 115 to 159 mV at the full-bias switch-on. Its line was decoupled and
   small MIM trims from the enables were added.

Noise of short current sources
   Sources and sinks of L = 0.5 um gave 54 uV rms in band. Elements of L = 2 um bring it to 21 to
   23 uV (a .noise estimate).

Slow wake of the heavier gate lines
   vbp took about 0.9 us to reach its level. Boost current comparators and clamps to the opposite
   rail on the cascode lines fixed it. Those clamps then drew 8 to 14 uA in power-down, which
   series power-down switches removed. Minimum-length enable logic leaked 0.43 uA at ff, 85 C and
   was lengthened to L = 0.3 um.

Linear range lost to the pmos stack when hot
   At ss, 1.62 V, 85 C the range was 0.196 V a side. The pmos cascode left saturation first, on
   the rising output (its gds rose 13 times by 0.25 V), because the triode device of the vcasp
   line put the folding sources at 0.30 V drain-source hot (0.20 V cold), while the sources and
   cascodes needed 0.18 and 0.15 V of saturation voltage. The sources are now 5/1 elements, the
   cascodes 48/1 with their replicas scaled, the triode devices shorter and the drain switches
   doubled, for at least 0.345 V at every corner.

Linear range lost to the pmos cascodes at ff, 1.62 V, 85 C
   On the drawn OTA the range was 0.327 V a side there (0.3305 V at ss, 1.62 V, 85 C). The pmos
   cascodes ended it: with 0.53 V across them at the centre, their gds rose 4.2 times by the edge,
   against 1.6 times for the nmos cascodes, while the folding sources and sinks stayed saturated.
   The vcasp line's triode device went from 0.55/1.5 to 0.55/1.2, which raises the folding nodes
   by about 27 mV, for at least 0.342 V everywhere. It costs about 3 dB of centre gain and 6 ns of
   settling at the slow corner (184 ns against 178 ns).

Gain of the cold corner traded for swing of the hot one
   The triode drop that sets the sources' drain level rises about 1.6 times from -40 to 85 C,
   faster than their saturation voltage (1.4 times). Sized for the hot swing, it leaves the
   sources close to triode when cold, so the OTA's gain is 69.7 dB at ss, -40 C against 71 dB
   hot. The 0.55 um wide triode device used since rises about 1.4 times, as the saturation
   voltage does.

Bias core
---------

Ammeter ringing under trapezoidal integration
   The currents through the bench's 0 V ammeters rang by several percent, so the core seemed to
   take 8 us to settle. The startup bench uses Gear integration.

Leaking LVT clamps
   Off LVT PMOS clamps leaked 0.1 to 0.4 uA at ff, 85 C, which moved the reference by 10% and drew
   0.44 uA in power-down. The clamps are standard PMOS.

Heavy start-up pull-up
   A pull-up gated by vn put 0.2 pF on vn and lifted its own stack above vdd, which slowed the
   release to 250 to 400 ns. The pull-up now has its gates on vss.

No start during a supply ramp at ss, -40 C
   Without a coupling capacitor the core stayed off until about 1.55 V. A MIM capacitor on the
   kick node and LVT kick devices start it at about 1.2 V.

Supply-referenced ramp figures came out negative
   The core tracks a 10 us ramp, so a start time counted from the ramp's end was negative. The
   ramp's start time is counted from the earlier of the current reaching 5% of its final value and
   the supply reaching vdd, against the steady current at the present supply.

Comparator and phase generator
------------------------------

Offset of the first input pair
   A 2/0.3 input pair gave offsets up to -18 mV over three mismatch samples. It was enlarged to
   4/0.5.

ready before the latch had settled
   ready came from the first latch output to move and rose before y was valid. It now comes from
   the last one to move.

cclk fell after p1 rose
   The first comparator clock (NOR of p1d and p1) fell 0.14 ns after p1 rose. cclk now stays high
   until p2d has fallen, which is 9 to 14 ns before p1 rises.

Synchroniser passed a 1 through both flip-flops at one edge
   In two of the three dc runs of one mismatch sample at tt, run rose at the first rising clock edge
   after release, 200 ns after it, instead of at the second. q1 rose 0.23 ns after the edge while
   the second flip-flop's master was still open, because both flip-flops share the slow gated clock
   and have no non-overlap of their own. q1 now reaches the second flip-flop through an RC delay of
   1.6 to 2.3 ns over the corners. The clear is also released 1.7 to 2.6 ns after pd, since at
   release the gated clock falls while the master is about to pass a 1. A first try with a resistor
   a quarter as long gave only 0.6 to 1.3 ns, which was lengthened. With the final delays run rose
   at the second edge in all 30 samples of 2-clock dc runs at tt and slow. Those samples draw new
   mismatch, because the added devices take their own draws, so the failing draw itself was not
   repeated.

Coarse time step in the threshold search
   A bisection at 1 ns steps found a false 0.79 mV threshold at the slow corner. The search uses
   0.1 ns steps.

Modulator
---------

Two subcircuits named tgate
   The phase generator's small gate and the integrators' switch had the same name, and ngspice kept
   the first definition, so the integrators ran with 0.42 um switches. The integrators' switch is
   now sc_switch.

Lost integrations from an undecided comparator
   In the first 256-clock run at 0 V input, 12 integrations of the first integrator were missing
   and 122 ones were counted against 128. Where the comparator was still undecided, ready never
   rose and p2d never closed. The phase generator now closes p2d about 10 ns after p2 even without
   ready, so an undecided comparator costs the old bit only.

Gear integration with loose time-step control froze the latch
   With trtol = 20 the StrongARM stayed balanced for whole phases on inputs of 16 to 70 mV in 9 of
   117 periods, because large Gear steps damp the latch's growing mode. Trapezoidal integration
   instead let a switching kick flip the latch. The dc bench keeps Gear.

A long time step flipped the regenerated latch
   At ss, 1.62 V, -40 C, with trtol = 20 and forced time points only through the first 8 ns of the
   decision, 6 of 38 decisions came out wrong, one of them on -281 mV. The StrongARM had decided,
   and a single 2.6 ns step near the rise of p2 ended with the latch in its other state, which the
   time-step control passed because the latch nodes hold only a few fC. The dc bench now forces a
   time point every 1 ns from 2 to 30 ns after the falling clock edge, through p2d's rise. A run of the
   same length then gave no wrong decision in 38, and took 24% less CPU time than the earlier
   forced points, which were pulses with 20 ps edges. Those points were later found too coarse at
   the fast corner and in mismatch samples (the notes below).

Large Gear steps hold the StrongARM at its balanced point
   With trtol = 20 and no forced time points at ss, 1.62 V, -40 C, single steps of 0.7 to
   0.8 ns spanned the rise of the comparator's clock, and Newton landed both latch nodes at
   0.85 V, where Gear's damping held them for the whole phase (8 of 11 wrong decisions, on
   inputs of 6 to 11 mV). Short steps through the decision are needed.

Steps of 0.2 to 0.45 ns reverse the comparator's decision
   Gear with steps much longer than the latch's time constant turns its growing mode into a
   decaying one of alternating sign, so the imbalance reverses between steps. At ff, 1.98 V, 85 C
   breakpoints every 2 ns gave 6 wrong decisions in 65 (8 to 24 mV). Every 0.5 ns (steps up to
   0.22 ns) passed slow and fast at +-0.5 and tt, but a tt mismatch sample reversed on a 0.22 ns
   step (-7.7 mV) and another gave four decisions that no threshold explains. The dc bench now
   forces breakpoints every 0.25 ns from 3.5 to 7 ns after the falling clock edge (0.1 ns at most).

A step across p2's rise flipped a decided comparator
   Steps of 5 to 7 ns that spanned p2's rise, with the latch long decided, ended with the
   StrongARM at its balanced point or in its other state and the SR latch flipped with it (two
   decisions on 96 and 371 mV). Time-step control does not see it, because each latch node holds
   less charge than chgtol. Breakpoints every 2 ns through p2 and p2d prevent it. A chgtol of 1e-16
   did not: it doubled the iterations and still gave three wrong decisions.

Breakpoints 4 ns apart through p2 and p2d
   Spacing the breakpoints after the decision 4 ns apart instead of 2 ns (steps up to 1.6 ns) saved
   7% of the dc bench's iterations. In 64-clock runs the nominal corners took no decision against
   their input, but one tt mismatch sample decided -8.35 mV as a 1 where the 2 ns spacing decided
   -1.06 and -2.03 mV as 0s in the same sample. The 2 ns spacing stays. The dc bench now counts
   decisions against an input beyond 5 mV (measure/decisions.py), and the row decisions of
   signoff/modulator.toml holds the nominal runs at none.

Step control by a sine on a bench capacitor does not hold the step
   Two 1 pF capacitors driven with a windowed sine and cosine were to hold the step near a fifth of
   the sine's period without the breakpoints' cut. With a 1 ns sine the steps stayed at 0.45 to
   0.58 ns, and a decision at the fast corner came out wrong. Breakpoints are used instead.

The wake reference moves with the tolerance
   Loosening reltol to 1e-3 between the first integration and the reference search changed the
   loop's decisions, and the four periods searched (5 to 7 us) held no decision 1, so wake printed
   no figure at tt. Even at 1e-4 the decisions at tt left four periods without a 1 (4.25 to 5.25 us),
   so a four-period search is marginal. The wake bench keeps reltol 1e-4 throughout.

No reference step in the wake bench at the fast corner
   At ff, 1.98 V the only later decision equal to the first one fell exactly eight periods after
   it, and rounding in the edge times left it out of the search, so wake printed no figure. The
   search now starts half a period earlier.

Layout
------

Metal3 next to a MIM bottom plate
   The first CMFB layout dropped each top plate to metal2 through a metal3 island 0.3 um from the
   bottom plates, and DRC failed on capm.2b_a (1.2 um from a bottom plate to other metal3), capm.11
   (1.34 um from capm) and met3.6 (area of a 0.38 um island). The islands now sit 1.25 um from the
   plates and are 0.7 um tall.


Notches between vias on one metal2 track
   A diode-connected device put the via of its gate and the via of its drain on the same 0.2 um
   track 0.05 um apart, and DRC failed on met2.2. Tracks are now as wide as the via pads (0.37 um).

Gate via stack beside the contact pad
   A via pad 0.01 um above a wide gate pad and 0.015 um wider than its riser left a metal1 notch
   (met1.2). The riser is now as wide as the via pad.

MIM generator clamps small capacitors
   sky130::sky130_fd_pr__cap_mim_m3_1 silently draws a 2 um square when asked for the OTA's trims
   (1.63 um and 1.35 um), because its defaults set wmin and lmin to 2 um, and LVS would then see a
   50% larger capacitor. The script passes wmin 1 lmin 1; both trims pass DRC and LVS at their sizes.

Via4 on a MIM top plate
   Magic refused a via4 painted over the unit's cap contact ("Can't overlap those layers", and
   "MiM cap contact width" in the full rules), because both are contacts on the m4 plane. Each
   top plate now steps out on m4 past the plate edge to a via4 beside the unit, and m5 carries
   it to the column's m4 track.

Bottom-plate strip of the MIM generator
   The kit's generator draws a via3 strip and an m4 bar on the right of every unit (bottom plate)
   even with bconnect 0. The top-plate m4 tracks of the next column came within 0.22 um of it
   (met4.2). The tracks now sit 1.5 um apart and 0.6 um left of the channel centre.

Unused gate contacts under the m1 area
   The generated devices' second gate contacts (0.071 um^2) fail met1.6 when nothing is wired to
   them. They are widened in m1 to 0.14 to 0.22 um^2.

Separate n-wells in the DAC select
   The three PMOS of a select at 2.4 um pitch each brought their own n-well, 0.29 um apart
   (nwell.2a, hvi.5). One n-well now covers all three.

Crossed pin jogs
   Leaf pins were sorted by their right edge instead of their height, so the jogs crossed the
   horizontal stubs and left thin m2 slivers and holes (met2.1, m2.7). They are sorted by height,
   highest nearest the cell.

Via centres off the 5 nm grid
   A pin centre at 2.5 nm gave a via2 of 0.275 um, which the GDS writer reported. Via and stub
   centres are snapped to the grid.

Coupling between the summing nodes
   With sump and sumn on adjacent bus tracks the extraction gave 60 fF between them, and 29 fF
   from sump to outn. The bus now puts vcm between them, the channel tracks are 0.4 um wide away
   from their vias, and the leaf jogs of the summing nodes and outputs have 2.1 um gaps. 20 fF
   remain, 8 fF of them inside the amplifier.

Unit enable coupled onto the tail gate line
   The first extracted settle run at tt, 27 C gave 171 ns and a 208 mV dip of vbn at the bias
   switch-on (120 ns and 40 mV on the schematic). vbn carries about 200 fF, and the bus added
   12 fF from enb to it, because iref and vss, the tracks between them, stopped short of the
   amplifier. vdd, vss and vcm now run the whole bus as shields, with the bias lines between
   vdd and vss and the enables outside, and the bias jogs have wide gaps: 2 fF of the routing's
   own remain, and 9.8 fF inside the amplifier. The rerun gave 156 to 162 ns and 111 to 118 mV
   at tt over -40 to 85 C; the rest of the dip follows the amplifier's own enb to vbn coupling.

Ideal wire loads fail LVS
   signoff's LVS refuses any ideal element in the flattened schematic of a drawn cell, so the
   cw_* estimates in fosca_ota_amp and fosca_bias_branch fail fosca_integrator1. They must leave
   those subcircuits; the second integrator, which is not drawn, takes them at its own level.

Leaf cell read while its script rewrote it
   A build that ran while the bias branch's script was rewriting its files found no .mag and
   left the marked place empty, and LVS then lacked 30 devices. The script now prints which
   leaf cell it did not find, and the leaf scripts must run before it.

Enables beside the gate lines in the leaf channels
   The channel tracks were packed by left edge alone, so enb ran beside vbn along the tail row
   and outp beside vcasn (9.6 and 9.8 fF in the amplifier). The tracks are now laid in groups
   (gate lines next to the row, then each signal, then the enables and the rest) with a track of
   the row's supply between groups, and enb to vbn fell to 1.05 fF inside the amplifier.

One net in both outer slots of a channel
   With the new order sp9 took the outermost slot of both rows of one channel, 0.55 um apart, and
   the two via2 pads on its 0.3 um spine left m3 notches (met3.2). The spines are now as wide as
   the pads (0.37 um).

Enable jogs beside the gate-line jogs
   The amplifier's enb and vbn pins came to lie next to each other, and their jogs ran 2.1 um
   apart up to the bus (1.7 fF). A vss shield now runs up the middle of every widened jog gap.

One instance a finger in the extracted netlists
   Magic's extraction gives one transistor instance a finger: the amplifier's 31 schematic
   instances became 182 and the first integrator's 115 became 372. ngspice evaluates the model
   once an instance, so a 32-clock dc run at tt took 1.67 times the schematic's CPU time at the
   same Newton iteration count, and the 256-clock runs no longer fitted CI's time. layout/merge.py
   now merges fingers that share every net, W and L into one instance with m, with each junction's
   area and perimeter summed over the fingers, and signoff simulates that netlist (its extracted
   key). The wiring capacitance is unchanged (1,525 fF in the amplifier, 4,374 fF in the first
   integrator, as in signoff's own extraction), and the same 32-clock run took 1.10 times the
   schematic's CPU time.

First integration after a release at the slow corner on the drawn block
   With the extracted first integrator, at ss, 1.62 V, -40 C, the first integration after a
   release 20 ns before a rising edge with both CMFB nodes at 0 V ended 0.134% from its step, and
   the wake bench printed no wake time; the schematic's run gave one. The error is nearly static
   through the end of the phase (0.141% at 220 ns, 0.134% at 248 ns, read from that CI run's
   waveform): the first integration transfers 0.45 mV less of its 339 mV step than the steady
   ones, so more time in the phase would not close it. The cause is not isolated yet; the case
   starts with the CMFB nodes at 0 V, so bias or common mode still recovering at the first
   integration is the first suspect: this release leaves 520 ns from release to run, the others
   730 and 770 ns, and start-up at that corner takes up to 284 ns to come within 5%. A third
   synchroniser stage now lets run rise one clock later, which at that corner gave 0.001 to 0.002%
   on a trial copy. The dc bench stops one clock later and the settle bench measures the decision-0
   step one clock later, so both keep their warm-up. The wake bench's second release moved from
   20 ns after a falling edge to 20 ns after a rising edge, the latest run for a given clock.

Test benches
------------

y left its decision across the rising clock edge in the dc bench
   In 64-clock dc runs at the three corners y changed state between the bit's reading and the next
   decision 17 times in 8 runs, after inputs of up to 107 mV, so the second integrator integrated
   with the wrong reference (at ss, -40 C, dc +0.5, v2 rose 46 mV in place of 238 mV). The clock's
   pulse source and the repeating breakpoint source lost their breakpoints at 7 to 12 of 65 rising
   edges, and single steps of 0.9 to 4 ns crossed the edge and the comparator's reset. The dc bench
   now writes the clock and its breakpoints out over the whole run, adds breakpoints every 1 ns
   from 1 to 6 ns after each rising edge, and prints y_flips, which the row held_decisions holds
   at zero. The decisions row reads the bit 200 ns after the falling edge, so it never saw these.

Cheaper steps in the dc bench
   Device bypass (``.options bypass=1``) left the iteration count as it was, and its decisions
   parted from the present bench's at an input of 0.1 mV. Breakpoints from 4 ns through the
   decision and from 12 to 26 ns through p2 and p2d took 6 to 9% fewer iterations, but were judged
   against runs that still had the flips above. An XSPICE triangle oscillator that was to cap the
   step through temporary breakpoints took 662 points a clock against 195. None is used.
   Measured in CPU time in 64-clock runs, bypass took 20% less, but at the fast corner two runs
   each took a decision against an input beyond 5 mV, and at tt v2 drifted 0.6 mV a side from a run
   at reltol = 1e-4 within five clocks. trtol = 40 with chgtol = 1e-13 took 16% fewer iterations,
   but v2 drifted steadily to 0.54 mV a side from the reltol = 1e-4 run in 12 clocks, where the
   present bench stayed within 0.09 mV. Neither is used. Device evaluation is 74% of a dc run's
   time (587 transistors, 1.8 ms a Newton iteration on an idle core). In one 64-clock run at tt,
   +0.5 of full scale, leaving out the breakpoints through the decision took 34% fewer iterations
   and gave 6 decisions against inputs beyond 5 mV and a flip of y; leaving out those after the
   rising edge took 5% fewer and gave a flip of y; leaving out those from 8 to 30 ns through p2 and
   p2d took 15% fewer with no wrong decision in that run, but with them only 4 ns apart a mismatch
   sample decided against its input (Breakpoints 4 ns apart through p2 and p2d, above).

Maximum step of the start-up bench
   A 3 ns maximum step moved the release figure at ff, 85 C from 34.72 to 31.84 ns, and 4 and 5 ns
   moved it 1.3 and 1.9 ns at tt, so the step stays at 2 ns. Most of the bench's cost is its supply
   sweep, where 271 of 361 points fall back on gmin stepping. A 20 mV sweep moved the ramp's figure
   at ff, 85 C by 1.9 ns, so the sweep runs in 10 mV steps (within 0.2 ns of 5 mV, 40% fewer
   iterations).

Third synchroniser flip-flop settled in the wrong state in the dc bench
   With the third stage in place, the dc bench at tt (Gear, trtol = 20, reltol = 2e-3) took a
   0.35 ns step across the flip-flop's first capture. Newton left its master node at 0.2 V with the
   hold gate closed, so run pulsed for 1 ns at every rising edge and never stayed high. The same
   flip-flop captured with 0.1 ns steps, and the second stage had not shown it. The dc bench now
   sets breakpoints every 0.25 ns from 0.5 ns before to 2 ns after each rising edge up to run.

Loose warm-up tolerance in the settle bench
   With the ten warm-up periods at reltol = 1e-3 and 1e-5 only from the period before the
   measured step, the comparator took wrong decisions at ff, 1.98 V, 85 C, v1 walked away from its
   periodic state (0.17 to 0.88 V a side), and the measured step was 0.22 V at 384 ns. The bench
   runs at reltol = 1e-5 throughout, which gave 116.5 ns with the 0.335 V step. For run time it
   later went to reltol = 1e-4 throughout: with six warm-up periods, on the extracted first
   integrator at tt 27 C, ss -40 C and ff 85 C, that gave 142.0, 178.1 and 116.5 ns against 142.0,
   178.3 and 116.5 ns with ten periods at 1e-5, with the same 0.335 V step. The bench keeps the
   ten periods that the design review asks for before the measured step.

Bench circuits listed as cells of the drawn block's configuration
   Listing the phase generator, bias core and comparator with no layout in the configuration of
   the drawn first integrator failed its settle row as "has no layout yet", although those blocks
   only drive the bench. They are included as plain subcircuits in that configuration.

Settle warm-up cut below the design review's ten periods
   Measuring the first half-scale step, two clocked periods after run, gave settle times within
   0.2 ns of the step ten periods after at the three corners and temperatures, for about half the
   run. The cut was judged by that figure alone, while the design review's fix for its finding 15
   asks for at least ten clocked periods before the measured step. The bench keeps the ten.

Wake bench's reference window
   The wake bench took its reference step at least 8 periods after the first integration, so each
   run lasted 8.3 us. In the wake runs at tt the y = 1 steps 5 and 8 periods after the first differed
   by 0.015 to 0.017% and neither by more than that from the first, so the search now starts 4
   periods after it and the runs last 6.8 us. A first cut gave the second release only four periods
   to search, which the note on the wake reference above shows to be marginal at x = -0.5; each
   release now has five. A 5 ns step limit in place of 2 ns moved wake by up to 7 ns earlier and is
   not used.

dc bench simulated the schematic first integrator
   The dc bench, a command, names the blocks that its netlist holds. Its list had only the leaf
   cells, so the netlist held the drawn OTA, CMFB network and bias branch from their extracted
   layouts, but the first integrator's switches, capacitors and wiring came from its schematic
   through spice/fosca_modulator.spice. The deck benches (settle, wake, supply) had the extracted
   block, because signoff supplies the cells that a deck instantiates. fosca_integrator1 is now in
   the dc bench's list. The netlist is included ahead of the modulator, and ngspice keeps the first
   definition of a subcircuit and ignores a later one with a warning, which the run log shows for
   fosca_integrator1. A 16-clock run at tt, +0.5 of full scale, took 19,694 Newton iterations
   against 19,752 with the schematic block.

Weak amplifier taken as linear past its sweep
   With an NMOS cascode gate on vbn the sweep of +-1 mV reached only 0.07 V a side at 43 dB, and
   the model, which extended each curve along its end slopes, took the amplifier as linear to any
   swing. Past the sweep the model now gives the amplifier at most unity gain, so a curve that
   stops short of the swing clips where it stops. A healthy OTA's sweep runs deep into clipping,
   where this changes nothing.

A slip in the drawn block's schematic voids its extracted netlist
   A planted cascode-bias slip in spice/fosca_ota.spice, which the drawn first integrator's
   schematic includes, made signoff reject build/merged/fosca_integrator1.spice as no extraction
   of that schematic, so the model row gave no value rather than a low one. The range bench now
   sweeps each OTA in place, inside its own integrator, and the model takes both curves from it.
   The planted slip sits in the second integrator, which is not drawn.

Every point of the range bench's sweep falls back on gmin stepping
   Each point of the range bench's DC sweep needs dynamic gmin stepping, about 0.12 s a point at
   tt. itl2 = 500, rshunt of 1e9 to 1e12 and linear controlled sources in place of the behavioural
   ones left every point stepping. Run without ngbehavior = hsa, the range bench stepped at 4 of
   its 202 points and took 6.2 s against 2 minutes with it, under the same load. ngspice's start-up
   file for sign-off sets hsa, in which the kit's models are read, so the bench keeps it and its
   cost.

Decisions against 6 mV at the fast corner with the extracted first integrator
   Once the dc bench held the extracted first integrator, the CI run of commit 1bf5f31 had two
   nominal runs at the fast corner (dc 0 and +0.5) that decided against v2 of 6.1 to 6.4 mV, and
   the row decisions failed. v2 was steady at the decision, and a 112-clock run of the same bench
   decided the same bit the right way with v2 at 6.6 mV, so the decision turned on the run's steps
   and tolerances. In 256-clock runs at the fast corner, dc 0 and +0.5, the largest input decided
   the wrong way was 6.4 mV at reltol = 2e-3, 4.1 mV at 1e-3, and none was decided the wrong way at
   5e-4 (19 decisions under 10 mV) or at 1e-4 (dc 0, 9 under 10 mV). The bench runs at 5e-4,
   which took 1.7 times the Newton iterations of 2e-3.

Power-down current read across a clock edge
   The supply bench first averaged the power-down current over 100 ns about the instant 1 us after
   pd rises, which at tt, 27 C gave -3.9 nA: that window held the clock's rising edge, whose charge
   couples back into the supply while the bench's clock keeps running. The current is now averaged
   over one whole clock period about that instant, which gave 30.3 nA there.
