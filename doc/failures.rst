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
   forced points, which were pulses with 20 ps edges.

No reference step in the wake bench at the fast corner
   At ff, 1.98 V the only later decision equal to the first one fell exactly eight periods after
   it, and rounding in the edge times left it out of the search, so wake printed no figure. The
   search now starts half a period earlier.
