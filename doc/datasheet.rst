narzoom datasheet
=================

narzoom is a 15-bit zoom incremental ADC macro in SKY130 for on-die telemetry. It converts
a differential input of up to +-1.2 V, 130.6 times a second from a 12.8 kHz clock, and draws
about 7 uA from a single 1.7 to 1.9 V supply. Each conversion is a 6-bit SAR search on a
capacitor DAC of 2 x 64 MIM units, which finds the coarse code k, and a 90-cycle
second-order incremental pass that resolves the window of four coarse LSBs around it to
11 bits. The result is Dout = (k - 2) * 512 + F, with F from 0 to 2047.

::

   vinp,vinn --> DAC (2 x 64 MIM units, switches) --+--> integrator 1 --> integrator 2 --+
                       ^ levels, element vectors    +--> comparator mux <------------------+
                       |                                      |
   clk --> phase generator --> switch drivers <-- decision latch
                                    ^                         |
   bias (constant-gm) --> OTAs      +-- controller (SystemVerilog) --> dout, valid, test_out

Normal operation
----------------

Hold rst_n low for at least twelve clock cycles after the supply is up, while the common-mode
loops settle, then release it. The first conversion starts at the third rising edge of clk
after the release, and every conversion after it follows at once. At the end of each
conversion dout takes the new result and valid is high for one clock cycle, whether or not
the code changed. Read dout while valid is high or at any time up to the next valid pulse.

A conversion takes 98 cycles of clk:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cycles
     - Action
   * - 0
     - The DAC samples the input. Both integrators are reset, and OTA1's offset is stored on a
       4.1 pF capacitor in series with each of its inputs.
   * - 1 to 6
     - SAR search, MSB first. The extra DAC unit is parked at vcm, so trial code t decides at
       t + 1/2 coarse LSB.
   * - 7
     - k = SAR code + 1, limited to 2..62. The DAC levels k - 2 and k + 2 are set up.
   * - 8 to 97
     - Fine pass. In each cycle the comparator decides on integrator 2, and the decision
       selects level k + 2 or k - 2 for the same cycle's integration. With chop_en high the
       first integrator is chopped in the sequence + - - + from cycle 8 on. With dem_en high
       the DAC's upper elements are shuffled from cycle to cycle.

The chopper encloses OTA1 with its offset-storage capacitors and auto-zero switches, so
whatever auto-zero leaves behind (its frozen noise, charge injection and mismatch residual)
changes sign with the chopper while the signal path does not. The decimator weighs the fine
cycles by a ramp, and the + - - + sequence cancels a constant and a ramp in each group of
four cycles, so no more than about 1/4005 of the frozen error reaches F. The chopper changes
state several microseconds into phase 1, through a latch in the switch drivers that opens only
once x1 has settled from the start of phase 1, because a change inside that settling leaves
a step of x1 that has the same sign in both directions. Tie chop_en high unless you need the
unchopped mode. A change of chop_en or a reset during a conversion can corrupt only that
conversion.

Each side of the DAC holds seven upper elements of 8 units (u0 to u6), binary groups of 1, 2
and 4 units, and an extra unit. Level L, from 0 to 64, takes m = floor(L/8) upper elements,
the binary groups of L mod 8, and at level 64 the extra unit as well. In the SAR pass the
upper elements are taken from u0 on. In the fine pass with dem_en high the controller takes
each level's m elements cyclically from a pointer, and after each decision moves the pointer
on by the m of the level that the decision chose (data-weighted averaging). Each element's
mismatch then reaches the integrator as the first difference of a bounded sequence, of
which the decimator keeps only a small part. The pointer starts at u0 in every conversion. The
controller sets the element vectors of both levels on the falling edge of clk, before
phase 2, and the decision picks one of them in the switch drivers, as it picks the binary
groups. With dem_en low every level takes its elements from u0, as a binary DAC would. The
difference in mean unit capacitance between the upper elements and the binary groups is
not shaped, so every unit of the drawn array is wired to its element's track in the same
way. Tie dem_en high unless you need the static mode.

The input is sampled again in every fine cycle, so it must stay within the window of the
SAR search (plus or minus one coarse LSB of 37.5 mV) through the conversion. A sine at full
swing and 0.49 Hz moves by half a coarse LSB in one conversion.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, shared by the analog core and the controller
   * - vinp, vinn
     - analog in
     - differential input, 0.3 to 1.5 V each around a common mode of 0.9 V
   * - vrefp, vrefn, vcm
     - analog in
     - 1.5 V, 0.3 V and 0.9 V from the board, each decoupled there
   * - clk
     - in
     - 12.8 kHz, 50 % duty. High is the sampling phase, low the integrating phase.
   * - rst_n
     - in
     - asynchronous reset, active low
   * - test_mode
     - in
     - selects the test output
   * - chop_en
     - in
     - high: the first integrator is chopped in the fine pass (normal operation). Low: the
       chopper stays in its + state and the offset left by auto-zero reaches the code.
   * - dem_en
     - in
     - high: the fine pass shuffles the DAC's upper elements (normal operation). Low: every
       level takes its upper elements from u0, and the elements' mismatch reaches the code
       statically.
   * - dout[14:0]
     - out
     - last result, held for a whole conversion
   * - valid
     - out
     - high for one cycle at the end of every conversion
   * - test_out
     - out
     - in test mode, the six SAR decisions MSB first in the second half of cycles 1 to 6,
       then the 90-bit bitstream in cycles 8 to 97. Low otherwise.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - Temperature
     - 0 C
     - 27 C
     - 100 C
   * - Clock frequency
     -
     - 12.8 kHz
     -
   * - Differential input, full scale
     - -1.2 V
     -
     - +1.2 V
   * - Differential input, accurate range
     - -1.18 V
     -
     - +1.18 V
   * - Source resistance of each input
     -
     - 1 kohm
     -

Beyond +-1.18 V the window is clamped at the ends of the DAC and the input falls outside the
part of the window that the fine pass resolves. Codes there stay monotonic and saturate at 0
and 32767 without wrapping.

Results
-------

Every figure below comes from the CI run of commit c544353 on a clean clone (2026-12-22,
``signoff run`` of the three configurations), before the integrators were drawn, except where
a row names a record made outside CI. The section on the drawn integrators gives the figures
that moved with their extraction, from the CI run of commit 71f5919. The source column says where a figure comes from: transistors with the drawn DAC and
comparator extracted and every other block as its schematic, a block schematic alone, a
drawn block alone, the real-number model, or the controller's RTL and routed layout. The
model's parameters come from block simulations at the same corner, with the DAC's
capacitances and the comparator's offsets and input capacitance from their extracted cells. The converter runs with
chop_en and dem_en high in every row except the ones that name either of them low.

.. list-table:: Converter
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - SNDR, 1.62 Vpp 0.49 Hz sine, worst of five mismatch samples
     - >= 72 dB
     - 83.91 dB
     - 84.44 dB
     - 83.09 dB
     - model
   * - SNDR without mismatch (stretch 78 dB)
     -
     - 84.46 dB
     - 85.19 dB
     - 83.63 dB
     - model
   * - SFDR without mismatch (stretch 86 dB)
     -
     - 99.6 dB
     - 101.0 dB
     - 99.8 dB
     - model
   * - SNDR with chop_en low, worst of the same five mismatch samples
     - >= 72 dB
     - 76.25 dB
     - 78.63 dB
     - 75.16 dB
     - model
   * - SNDR with dem_en low, worst of the same five mismatch samples
     - >= 72 dB
     - 82.90 dB
     - 83.61 dB
     - 82.19 dB
     - model
   * - SNDR with every DAC unit drawn again from the kit's older per-device mismatch
       model, worst of five samples (stretch 72 dB, a sensitivity)
     -
     - 74.74 dB
     - 74.82 dB
     - 74.66 dB
     - model
   * - SNDR with the comparator offset forced to +-24 mV
     - >= 72 dB
     - 84.74 dB
     - 85.32 dB
     - 84.09 dB
     - model
   * - DC code error, inputs -0.8511, 0.0207 and 0.9374 V
     - <= 32 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - transistors, extracted DAC and comparator
   * - Code error beside a coarse transition (x = 40.52)
     - <= 64 LSB
     - 0
     - 0
     - 0
     - transistors, extracted DAC and comparator
   * - SAR code error in test mode, six inputs
     - <= 1
     - 0
     - 0
     - 0
     - transistors, extracted DAC and comparator
   * - DC code error under mismatch, two samples
     - <= 32 LSB
     - 1 LSB
     -
     -
     - transistors, extracted DAC and comparator
   * - Least time from the DAC leaving the summing nodes (x opening at the end of phase 2)
       to a change of the chopper, three DC conversions
     - >= 0 ns
     - 10.79 ns
     - 14.44 ns
     - 10.96 ns
     - transistors, extracted DAC and comparator
   * - Least time from the last move of a leg's selected bit to the start of phase 2,
       three DC conversions
     - >= 0 ns
     - 30.77 ns
     - 42.52 ns
     - 24.53 ns
     - transistors, extracted DAC and comparator
   * - Model against transistors on the three DC inputs, noise off
     - <= 8 LSB
     - 0
     - 0
     - 1 LSB
     - model and transistors
   * - The same with the model's noise on
     -
     - 0
     - 0
     - 1 LSB
     - model and transistors
   * - Analog supply current
     - <= 25 uA
     - 5.88 uA
     - 5.65 uA
     - 7.05 uA
     - transistors, extracted DAC and comparator
   * - Reference current, each of vrefp and vrefn
     -
     - 0.068 uA
     - 0.077 uA
     - 0.060 uA
     - transistors, extracted DAC and comparator
   * - DAC level error, 65 levels
     - <= 8 LSB
     - 1.26 LSB
     - 0.41 LSB
     - 1.79 LSB
     - drawn DAC alone
   * - Largest difference in mean unit capacitance between the upper elements and the
       binary groups, extracted
     -
     - 0.000 %
     - 0.000 %
     - 0.000 %
     - drawn DAC alone

The DC limits apply at tt, and the other corners are printed for reference. The supply current
of the analog core is measured on transistors. The controller runs in co-simulation, so no
transistor bench counts its current. Its power in the routed flow at 1.8 V and 12.8 kHz, with
dec toggling at half the clock rate, is 1.47 uW, or 0.82 uA, which brings the estimated
supply current at tt from 5.88 uA to 6.70 uA.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 40 14 14 32

   * - Figure
     - Limit
     - Worst
     - Source
   * - OTA1 open-loop DC gain
     - >= 72 dB
     - 85.9 dB (slow_cold)
     - schematic
   * - OTA2 open-loop DC gain
     - >= 72 dB
     - 84.7 dB (slow_cold)
     - schematic
   * - CMFB phase margin, integrators 1 and 2
     - >= 50 deg
     - 90.6 and 87.9 deg (fast_hot)
     - schematic
   * - Differential loop phase margin, integrators 1 and 2
     - >= 60 deg
     - 91.4 and 89.0 deg (fast_hot)
     - schematic
   * - Bias start-up
     - <= 100 us
     - 1.74 us (slow_cold)
     - schematic
   * - Comparator offset sigma, 30 samples
     - <= 8 mV
     - 2.45 mV (tt)
     - drawn comparator, extracted
   * - The same in the drawn comparator's own configuration
     - <= 8 mV
     - 2.45 mV (tt)
     - drawn comparator alone
   * - Summing-node residual after auto-zero, chopper in its + state, ten samples
     - <= 73 uV
     - 8.39 uV (tt)
     - schematic
   * - Mean of that residual over the two chopper states (the part that reaches the code),
       ten samples
     - <= 7.3 uV
     - 0.46 uV (tt)
     - schematic

.. list-table:: Controller
   :header-rows: 1
   :widths: 50 14 36

   * - Figure
     - Limit
     - Result
   * - Failed checks of the self-checking bench around the model
     - 0
     - 1 of 291,079, not met (see below)
   * - Failed SAR code and window checks in the same bench
     - 0
     - 0
   * - Failed checks of the upper element vectors in the same bench, in every fine cycle
       and in the SAR pass, with dem_en high, low and changed during a conversion
     - 0
     - 0 of 71,223
   * - Outputs unknown after reset, Icarus
     - 0
     - 0 over 1,688 checked edges
   * - Routed violations (detailed route and antenna)
     - 0
     - 0
   * - Setup and hold slack at the slow corner, 5 % derate
     - >= 0
     - 31,244 ns and 0.276 ns
   * - Setup and hold slack at the fast corner, 5 % derate
     - >= 0
     - 31,248 ns and 0.097 ns
   * - Cells and area of the routed controller
     -
     - 1,005 cells, 9,478 um2

One check of the controller bench is not met. At exactly -1.2 V the bench expects code 0
and reads 1. With ideal parameters the loop lands x2 on exactly zero at the window's edge,
and the comparator takes zero as a 1. The input lies outside the accurate range, and the
converter's own model with each corner's parameters reads 0 there. A fixed feedback level in
place of the first fine decision was also tried, and it left the tie in place (see the
design failures, under the controller test at exactly -1.2 V). The row stays open with its attempts on the pending list.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a transient, so every
noise figure here is an estimate from .noise and kT/C, and so is every SNDR above. The
model draws three terms. The frozen auto-zero error is the noise of v(sp) - v(gp) on both
sides with OTA1 in auto-zero, integrated from the conversion rate upwards. It is redrawn
every conversion and takes the chopper's sign in each fine cycle. The sampled noise of each
fine cycle adds the DAC's kT/C on both sides to the same OTA noise. The comparator's noise
is the kT/C of its input capacitance. The table gives the terms that the sine bench derived
at each corner without mismatch in the CI run of commit c544353.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term, rms, differential
     - tt
     - slow_cold
     - fast_hot
   * - Frozen auto-zero error
     - 73.5 uV
     - 54.1 uV
     - 90.5 uV
   * - Sampled noise each fine cycle
     - 77.5 uV
     - 58.5 uV
     - 95.1 uV
   * - Comparator noise each decision
     - 418 uV
     - 418 uV
     - 458 uV

With chop_en low the frozen error reaches the code one to one, and it is the largest term of
the noise budget. With chop_en high the + - - + sequence cancels it. On the model with ideal
parameters and a frozen error of 15 mV rms, the chopped codes follow the frozen error with a
slope of 7.3e-5 (about 1/13,700), against one to one with chop_en low. That is below the
1/4005 that the ramp weights alone leave, because the integrator state at the end of the
conversion cancels part of the rest. The test test_chop_cancels_the_frozen_error in
tests/test_model.py holds the slope below 1/4005, and the figure of 7.3e-5 comes from a
scratch run, outside CI, of the model and controller of commit b64e548 on 20,000 inputs
across +-1.1 V with the same parameters. In the sine runs without mismatch of the CI run of
commit 372dd13, the chopper raises the SNDR from 77.25 to 83.32 dB at tt, from 79.35 to
84.10 dB at slow_cold and from 75.49 to 82.81 dB at fast_hot.

Mismatch
--------

The DAC's unit mismatch comes from the kit's combined model set that the sign-off loads,
sigma(dC/C) = 0.0047/sqrt(W L) for the MIM capacitor (0.047 % for the 10 x 10 um unit). Each
mismatch sample draws every unit, every transistor and every other capacitor of the blocks
that feed the model.

Element shuffling shapes the mismatch of the upper elements, and with the combined models'
small unit mismatch it gains about 1 dB: the worst of five samples at tt is 83.91 dB with
dem_en high and 82.90 dB with dem_en low (CI run of commit c544353). The sine bench also adds to every DAC unit a
draw from the kit's older per-device model, sigma(dC/C) = 0.028/sqrt(W L) or 0.28 % a unit,
from a seed fixed by each sample, and runs the default mode on it. Its 15 records over the three
corners read 74.66 to 84.92 dB, all above 72 dB (CI run of commit c544353). The draws are
made in Python on the model's unit values, not by the kit's model in ngspice, and the row
is a stretch row that gates nothing.

Drawn comparator
----------------

The comparator is drawn by layout/comparator.py in 40.1 x 33.4 um (1,338 um2). Each input
device is two fingers, interdigitated with the other's, with a dummy at each end, and the cross-coupled pairs and the precharge devices are mirrored about the
pair's centre line, so latchp and latchn, drainp and drainn see the same wiring. The mux
switches sit below the tail device, and the inverters and the SR latch at one end. Every
transistor row of the converter, the comparator's offset row and the model's comparator
parameters come from its extracted netlist: 39 MOSFETs (the input pair's four fingers and
six dummies among them) and 151 fF of wiring capacitance, most of it between vdd and vss
(its own configuration in the CI run of commit c544353).

The table sets the extracted cell beside its schematic. The offsets and delays come from
the comparator bench without mismatch (``signoff sim signoff/narzoom_comparator.toml
comparator --samples 0``, with and without ``--schematic``, on commit c544353, outside CI),
the input capacitance from the sine bench's block simulations, and the offset sigma from
30 mismatch samples at tt. The extracted column of those two comes from the CI run of
commit c544353 and the schematic column from the CI run of commit 0ddced3.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, extracted (schematic)
     - tt
     - slow_cold
     - fast_hot
   * - Offset in the fine pass, no mismatch
     - -0.16 mV (-0.22 mV)
     - -0.16 mV (-0.22 mV)
     - -0.16 mV (-0.28 mV)
   * - Offset in the SAR pass, no mismatch
     - -0.12 mV (-0.22 mV)
     - -0.12 mV (-0.22 mV)
     - -0.12 mV (-0.28 mV)
   * - Decision delay at 1 mV overdrive
     - 37.8 ns (20.9 ns)
     - 46.3 ns (25.0 ns)
     - 37.6 ns (21.5 ns)
   * - Input capacitance, each input
     - 47.5 fF (39.2 fF)
     - 43.1 fF (34.8 fF)
     - 49.0 fF (40.7 fF)
   * - Offset sigma, 30 samples
     - 2.45 mV (2.48 mV)
     -
     -

The offsets keep their sign, so an input of exactly zero still resolves to dec = 1, as the
loop's model does. The latch wiring makes the decision about 1.8 times slower, which the
design failures describe. It still lands far inside half a strobe period, and the timing
rows of the converter hold on the drawn cell.

Drawn integrators
-----------------

Both integrators are drawn by short scripts, layout/integrator1.py (418.0 x 209.4 um) and
layout/integrator2.py (179.7 x 132.6 um), which place the same folded-cascode OTA from
layout/ota.py at their own sizes. In the OTA the input pair is two fingers a device in
A B B A with a dummy at each end, each row of mirror units interleaves its mirrors with
dummies at the ends, and the output cascodes are mirrored about the centre line. Every
capacitor is built of the DAC's MIM unit (5 x 5 um in integrator 2), with its P and N
columns interleaved in one array inside a ring of dummies. Integrator 1 brings sp and sn
out on its bottom edge, facing the DAC's top-edge ports, and every chopper switch is the
same drawn cell, so both chopper states are wired alike. The converter, the OTA benches and
the model's block simulations run both cores extracted: integrator 1 with 106 MOSFETs and
305 wiring capacitors, integrator 2 with 94 MOSFETs and 650 (the cells of the edge bench in
the CI run of commit 71f5919).

The chopper changes state several microseconds into phase 1, at least 4.08 us after x
opens at fast_hot and 7.70 us at slow_cold in the convert bench (CI run of commit 71f5919),
after x1 has settled from
the kick that the start of phase 1 gives it. A change at the start of phase 1 left a step of
x1 with the same sign in both directions (-197 uV on the schematic at fast_hot), which the
+ - - + sequence does not cancel. The first integrator's own row holds the mean step of the
two directions to a tenth of an LSB of F, 21.97 uV at x1.

The table sets the extracted cells (CI run of commit 71f5919) beside the schematics (CI run
of commit c544353). The OTA figures come from the ota1 and ota2 benches, and the chopper step
from the first integrator's own configuration. The four drawn blocks' configurations ran
outside CI on a clean clone of commit a7d7df7 (``signoff run`` of each, all SIGNOFF PASS):
the second integrator's loop margin read 89.9, 112.9 and 87.4 deg at tt, slow_cold and
fast_hot, the DAC's level error 1.259, 0.406 and 1.793 LSB, and the drawn comparator's
offset sigma 2.45 mV over 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, extracted (schematic)
     - tt
     - slow_cold
     - fast_hot
   * - OTA1 open-loop DC gain
     - 85.9 dB
     - 85.7 dB (85.9 dB)
     - 86.5 dB
   * - OTA2 open-loop DC gain
     - 84.8 dB
     - 84.6 dB (84.7 dB)
     - 85.3 dB
   * - CMFB phase margin, integrators 1 and 2
     - 94.6 and 89.9 deg
     - 134.7 and 106.0 deg
     - 90.4 and 87.3 deg (90.6 and 87.9 deg)
   * - Differential loop phase margin, integrators 1 and 2
     - 95.1 and 89.9 deg
     - 131.7 and 112.7 deg
     - 90.8 and 87.4 deg (91.4 and 89.0 deg)
   * - Step of x1 across a change of the chopper, mean of both directions
     - 0.12 uV
     - 3.13 uV
     - 0.18 uV (-197 uV before the change of the chopper's timing)
   * - Model SNDR, worst of five mismatch samples
     - 85.36 dB
     - 85.67 dB
     - 85.12 dB (83.09 dB)

The schematic column gives the worst corner of the run of commit c544353 only. The model's
SNDR rose by about 2 dB at every corner, and the supply current at tt is 5.94 uA against
5.88 uA. The extracted wiring adds 1.2 % to a conversion's timepoints and about 28 % to its
CPU time, which the design failures record.

Records outside CI
------------------

``make records`` runs these on the model at tt, with the parameters of its own block
simulations, and two transistor conversions, one at +1.19 V and one at the edge bench's
input with chop_en low (``signoff sim records/narzoom_records.toml records over_range
unchopped --corner tt``). They ran on 2026-12-22 on a working tree whose circuits, benches,
controller and model are those of commit 6fa011c, before the comparator was drawn, so its
schematic stood in the transistor conversions and its block simulations. chop_en and dem_en
were high except in the unchopped conversion.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Record
     - Result
   * - Slow ramp over -1.25 to +1.25 V, 262,144 conversions, noise off, DNL and INL over
       the accurate range (codes 273 to 32495)
     - DNL 0.82 LSB, INL 1.66 LSB, no missing code
   * - The same over the whole ramp
     - DNL 9.16 LSB, INL 18.4 LSB and 2 missing codes, all at the clamped windows beyond
       +-1.18 V
   * - Sine of 65,536 conversions, noise on
     - SNDR 84.26 dB, SFDR 101.32 dB
   * - Sine with the kit's older per-device mismatch model, 0.028/sqrt(W L), added to each
       DAC unit, five draws made in Python
     - SNDR 74.0 to 83.9 dB, every draw above 72 dB
   * - One transistor conversion at +1.19 V, extracted DAC
     - code 32633 against an ideal 32631
   * - One transistor conversion at the edge bench's input (x = 40.52) with chop_en low,
       extracted DAC
     - code 20746 against an ideal 20746, the same code as the edge bench's chopped
       conversion at tt in the CI run of commit 6fa011c

The ramp runs with the noise off, where the chopper changes no code. The older model's unit
mismatch is six times the combined models' figure and is given as a sensitivity. On the
binary DAC of commit cd311b7, five draws from the same seeds read 65.9 to 80.4 dB, two of
them below 72 dB, and with element shuffling the worst of five reads 74.0 dB.

Plots
-----

.. figure:: spectrum.png

   Spectrum of the model's sine record at tt without mismatch, chop_en and dem_en high (CI
   run of commit c544353).

.. figure:: sndr.png

   Model SNDR at each corner: five mismatch samples with chop_en and dem_en high, with
   chop_en low, with dem_en low and with the older MIM mismatch model added, and the run
   without mismatch (CI run of commit c544353).

.. figure:: code_error.png

   Code error against input: a model sweep at tt with the noise off, and the transistor
   conversions of the convert and edge benches at every corner (CI run of commit c544353).

.. figure:: dac_layout.png

   The drawn DAC, 309.4 x 171.6 um, by layout/dac.py: seven upper elements of 8 units spread
   over each 8 x 8 array, the binary groups and the extra unit at its centre, the switch
   strip below, and sp and sn brought up to the middle of the top edge.

.. figure:: comparator_layout.png

   The drawn comparator, 40.1 x 33.4 um, by layout/comparator.py: the mux below the tail
   device, the input pair and the latch mirrored about the centre line, and the inverters
   and SR latch at the right end.

.. figure:: integrator1_layout.png

   The drawn first integrator, 418.0 x 209.4 um, by layout/integrator1.py: the offset-storage,
   integrating and CMFB capacitors as three arrays of interleaved P and N columns in rings of
   dummies, the switch strip above them and the OTA at the top, with sp and sn on the bottom
   edge.

.. figure:: integrator2_layout.png

   The drawn second integrator, 179.7 x 132.6 um, by layout/integrator2.py: the capacitor
   array of interleaved P and N columns in a ring of dummies at the top, the buses and the
   switch strip, and the OTA at the bottom.

.. figure:: controller_layout.png

   The routed controller on sky130hd, by the stock OpenROAD flow through flow/run.sh.
