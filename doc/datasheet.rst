fosca-delta: second-order delta-sigma modulator for SKY130
===========================================================

fosca-delta is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for the sensor ADC of a microcontroller on SKY130 (sky130A). It samples at 2 MHz and
keeps a 7.8 kHz band (oversampling ratio 128). A sinc3 decimator in synthesisable SystemVerilog
turns its bitstream into 22-bit words at 15.625 kHz. Both integrator amplifiers use clocked
adaptive biasing: each folded-cascode OTA takes its full current only in its own integration
phase and a tenth of it in the other, and none in power-down. The integrators integrate in
opposite phases, so the supply current stays nearly constant. Every node is reset while the
modulator is stopped, so it wakes from power-down in under 2 us without relying on charge kept
through a sleep. There is no trim, and every offset and error in this datasheet is untrimmed.

Block diagram
-------------

::

               refp refn vcm                                   clk     pd
                 |    |   |                                     |       |
      inp --+  +-v----v---v-------+    +----------------+   +---v-------v--+
            +--> integrator 1      |--->| integrator 2   |-->| comparator   |--> y
      inn --+  | Cs1 0.5p, Ci1 2p  | v1 | Cs2 0.25p,     | v2| StrongARM,   |
               | OTA, bias branch  |    | Cdac 62.5f,    |   | SR latch     |
               +--^-------------^--+    | Ci2 0.6p, OTA  |   +------+-------+
                  | y           |       +--^---------^---+          | ready
                  |       iref1 |          |   iref2 |       +------v-------+
               +--+--------+  +-+----------+---------+--+    | phase        |--> run
               | DAC select |  | bias core (constant gm) |    | generator,   |
               +------------+  +-------------------------+    | synchroniser |
                                                              +--------------+

      y, run, clk --> fosca_decimator (sinc3, 128) --> word[21:0], strobe, valid, first

The loop is that of Boser and Wooley with the integrator gains a1 = 0.25, a2 = 5/12 and the second
DAC branch b2 = a1 a2, which gives the noise transfer function (1 - z^-1)^2 and the signal transfer
function z^-1. With every voltage normalised to the differential reference (0.9 V),

::

   v1[n+1] = v1[n] + a1 (x[n] - y[n])
   v2[n+1] = v2[n] + a2 v1[n+1] - b2 y[n]
   y[n]    = sign(v2[n])

Ports
-----

The analog block is the subcircuit fosca_modulator (spice/fosca_modulator.spice).

.. list-table::
   :header-rows: 1
   :widths: 12 12 24 52

   * - Port
     - Direction
     - Range
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - supply and ground
   * - clk
     - input
     - 0 to vdd, 2 MHz
     - sampling clock, 50% duty cycle; phase 1 in its high half, phase 2 in its low half
   * - pd
     - input
     - 0 to vdd
     - power-down, high is off, asynchronous
   * - inp, inn
     - input
     - vcm +- 0.45 V each
     - differential input, +-0.9 V full scale about vcm
   * - refp, refn, vcm
     - input
     - 1.35, 0.45, 0.9 V
     - references and common mode, each from a source of 20 Ohm or less with 100 pF beside it in
       the testbenches
   * - y
     - output
     - 0 to vdd
     - bitstream, 1 for a positive input; valid from 30 ns after each falling edge of clk to the
       next
   * - run
     - output
     - 0 to vdd
     - high while converting; the first y after its rise is a valid bit

The decimator is the module fosca_decimator (rtl/fosca_decimator.sv), clocked by the modulator's
clk.

.. list-table::
   :header-rows: 1
   :widths: 12 12 24 52

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - the modulator's clock; y and run are sampled at its rising edge
   * - rst_n
     - input
     - 1
     - reset, low is reset; asserted asynchronously, released through two flip-flops
   * - run
     - input
     - 1
     - the modulator's run; the filter is cleared while it is low
   * - y
     - input
     - 1
     - the modulator's bitstream
   * - word
     - output
     - 22
     - filtered word, offset binary: 0 for all zeros, 2^21 for all ones, 2^20 for a zero input
   * - strobe
     - output
     - 1
     - high for one clock with each new word, every 128 clocks from run's rise
   * - valid
     - output
     - 1
     - the word holds only samples taken while run was high
   * - first
     - output
     - 1
     - high with strobe on the first valid word after run rises

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - clock frequency
     -
     - 2
     -
     - MHz
   * - refp, refn, vcm
     -
     - 1.35, 0.45, 0.9
     -
     - V
   * - input, differential
     - -0.9
     -
     - 0.9
     - V

The characteristics below hold at the three sign-off corners: tt (typical process, 1.8 V, 27 C),
slow (ss, 1.62 V, -40 C, high resistors and capacitors) and fast (ff, 1.98 V, 85 C, low resistors
and capacitors), with the short rows also at -40, 27 and 85 C at each. The crossings of supply,
temperature and process that these leave out are recorded in doc/crossed_corners.rst.

Electrical characteristics
--------------------------

Min and max are over the three corners at -40, 27 and 85 C where a bench runs at those
temperatures, and typ is the tt corner at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 26 26 8 8 8 7 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - peak SNDR, 7.8 kHz band
     - 1007 Hz sine swept in amplitude
     - 81.2
     -
     - 82.3
     - dB
     - model, CI run
   * - input at the peak
     -
     - -3.0 to -2.75
     -
     -
     - dBFS
     - model, CI run
   * - ones-density error, 256 clocks
     - DC -0.5, 0, +0.5 of full scale
     -
     - 0
     - 0
     -
     - extracted, CI run
   * - the same, five mismatch samples
     - tt
     -
     -
     - 0.008
     -
     - extracted, CI run
   * - input estimated from the mean output, model against transistors
     - the same DC inputs
     -
     -
     - 0
     - full scale
     - extracted and model, CI run
   * - supply current while converting
     - x = 0.3 of full scale
     - 69.2
     - 83.5
     - 106.7
     - uA
     - extracted, supply runs
   * - supply current in power-down
     - 1 us after pd rises, clock running
     - 14.0
     - 30.3
     - 2838
     - nA
     - extracted, supply runs
   * - wake-up, pd release to the first integration within 0.1%
     - release 20 ns before and after a rising edge and before a falling edge
     - 1.39
     -
     - 1.92
     - us
     - extracted, CI run
   * - reference start-up to within 5%
     - from pd release and from a 10 us supply ramp
     -
     -
     - 284
     - ns
     - extracted, CI run
   * - first integrator, half-scale step to 0.1%
     - from the integration phase's start, loaded by the second stage
     - 114.3
     - 147.4
     - 183.9
     - ns
     - extracted, CI run
   * - first integration's shortfall at the phase end
     - the same step
     - -6.3
     -
     - 24.8
     - ppm
     - extracted, CI run (model bench)
   * - OTA DC gain, full bias
     - both OTAs
     - 67.4
     -
     - 69.9
     - dB
     - extracted, CI run
   * - OTA phase margin, integrating at full bias
     - both OTAs
     - 72.0
     -
     -
     - deg
     - extracted, CI run
   * - OTA phase margin, holding at floor bias
     - both OTAs
     - 58.7
     -
     -
     - deg
     - extracted, CI run
   * - CMFB phase margin
     - worse of integrating and holding
     - 78.9
     -
     -
     - deg
     - extracted, CI run
   * - OTA linear output range, a side
     - incremental gain within 6 dB of the centre, both OTAs in place
     - 0.345
     - 0.494
     - 0.569
     - V
     - extracted, CI run
   * - OTA input noise, 30 Hz to 7.8 kHz
     - first OTA in place, full bias
     - 25.6
     - 26.9
     - 28.2
     - uV rms
     - estimate from .noise, extracted, CI run (model bench)
   * - comparator threshold after a 1 and after a 0
     - differential, at v2
     - -6.1
     -
     - 6.1
     - uV
     - schematic, CI run (model bench)

The supply runs are ``signoff sim signoff/modulator.toml supply --corner tt,slow,fast --at
temp=-40,27,85`` on 2026-12-21, on the sources of commit 81ec6a6, with the first integrator
extracted. In power-down the current rises steeply with temperature at the fast corner (27.6 nA
at -40 C, 249 nA at 27 C and 2.84 uA at 85 C). That rise was not traced to its devices. The figure
includes the current that the running clock's edges draw.

Each figure names its run, listed under Sources below, and says where it comes from: the
behavioural model with block figures from simulation (model), transistors with the drawn cells
from their extracted layouts (extracted), or the schematic.

Power-down and wake-up
----------------------

While pd is high the bias core and both bias branches are off, the synchroniser is cleared, run
is low, every integrator capacitor and output is held at vcm and the comparator is reset (y = 0).
pd clears run within a gate delay. On its release the reference starts at once, and run rises at
the third rising edge of clk after it, that is 1.0 to 1.5 us later. Phase 1 starts at that edge,
and the first y, decided at the next falling edge, is a valid bit.

::

   pd    ----------\______________________________________________________________
   clk   _/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/-
   iref  ___________/-------------------------------------------------------------
   run   _________________________/-----------------------------------------------
   y     XXXXXXXXXXXXXXXXXXXXXXXXXXXXX< y0 >< y1 >< y2 >< y3 >< y4 >< y5 >< ...

Wake-up is timed from the release of pd to the end of the first integration of the first
integrator, settled within 0.1% of the same step taken later in the run. The time depends on where
in the clock period the release falls: a release just before a rising edge gives the shortest and
one just after a rising edge the longest. The decimator's first valid word follows 384 clocks
(192 us) after run rises, because the sinc3 filter's window is 382 samples long.

Decimator
---------

The decimator is a sinc3 filter (three integrators at the clock rate and three combs at the word
rate) with a decimation of 128. Its registers are 22 bits wide, and the integrators wrap modulo
2^22, which the combs undo because a word never exceeds 2^21. A word is offset binary, so a DC
input x (in full scale) gives 2^20 (1 + x). While run is low the filter is cleared. The count of
128 starts with the first sample after run rises, and a word comes with strobe after every 128th
sample. Its window of 382 samples ends two samples before that strobe's sample, the delay of the
integrator registers. The third word, the first whose window holds no sample from before run's
rise, comes after the 384th sample (192 us after run rises) and is flagged with first and valid.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - word rate
     - 15.625 kHz
     - design
   * - first valid word after run rises
     - 384 clocks, 192 us
     - reference model (model/decimator.py) and testbench
   * - words compared with the reference, failures
     - 169 words, 0
     - decimator bench, CI run
   * - unknown outputs after reset
     - 0
     - decimator bench, CI run
   * - routing and design-rule violations
     - 0
     - flow bench, CI run
   * - worst setup slack, ss 100 C 1.60 V and ff -40 C 1.95 V, 5% derate
     - 19.09 ns
     - flow bench, CI run
   * - worst hold slack, same corners
     - 0.116 ns
     - flow bench, CI run
   * - die, cell area
     - 189.7 um square, 12,881 um^2 of cells (40%)
     - ``signoff sim signoff/modulator.toml flow`` on the sources of commit 3b12c17

The testbench (benches/fosca_decimator_tb.sv) plays seven bitstreams written from the model's
ideal loop by tests/cases/decimator/generate.py (DC inputs of -0.5, 0 and +0.5 of full scale, a
-3 dBFS sine, all ones, all zeros, and run falling and rising again) and compares every word and
both flags with the reference. The reset test drives unknown inputs before reset and counts every
unknown output bit at each clock after its release. The worst setup path is the bound on the
asynchronous reset's assertion (20 ns), and the worst hold path a removal check at the fast
corner.

Layout
------

The first integrator (its OTA amplifier and CMFB network as two subcells, the bias branch, the
transmission gates, the DAC selects and the 20 MIM units of Cs1 and Ci1 in a common-centroid array
with a dummy ring) is drawn by layout/fosca_integrator1.tcl from the kit's generators. It measures
457.4 um by 226.3 um (103,510 um^2). Its cells are the OTA amplifier (148.4 by 80.2 um), the CMFB
network (70.5 by 12.3 um) and the bias branch (57.8 by 75.1 um). The second integrator, the bias
core, the comparator and the phase generator are not drawn.

.. image:: fosca_integrator1.png

Curves
------

The curves are made by doc/plots.py from the run folders named under Sources.

.. image:: sndr_amplitude.png

SNDR in the 7.8 kHz band against the amplitude of a 1007 Hz sine, from the model with the block
figures of each corner.

.. image:: spectrum.png

Output spectrum of the model at tt for a -3 dBFS sine, 2^16 samples with a Hann window.

.. image:: settle.png

The first integrator's half-scale step at tt, 27 C, on the extracted layout, with the 0.1% band.

.. image:: wake.png

Release of pd 20 ns before a rising edge of clk at tt, 27 C, with the first integrator's output.

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - What it gave
   * - CI run
     - ``bash .ci/run`` on a clean clone of commit 9595026 (2026-12-21, eight cores): every figure named so above, from ``signoff run signoff/modulator.toml`` (dc,
       model, settle, ota_ac, wake, startup, range, supply at tt, decimator and flow benches), and
       the curves, drawn by ``python3 doc/plots.py`` from its run folders
   * - supply runs
     - ``signoff sim signoff/modulator.toml supply --corner tt,slow,fast --at temp=-40,27,85`` on
       2026-12-21, on the sources of commit 81ec6a6, whose supply bench and circuits are those of
       the CI run
   * - flow run
     - ``signoff sim signoff/modulator.toml flow`` on 2026-12-21, on the sources of commit 3b12c17
       (the die and cell area)
   * - layout
     - ``make layout`` and the GDS's bounding boxes, read with KLayout's Python module
