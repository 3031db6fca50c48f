Crossings
=========

The sign-off corners pair slow transistors with the low supply, cold and high passives, and
fast transistors with the high supply, heat and low passives. The specification's ranges
also allow the crossings below, where a block can lose headroom or bias in a way that the
locked corners do not show. Each block's shortest bench is run once at each crossing, outside
CI, and the results are kept here.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - fast_hot_1v7
     - ff
     - 1.7 V
     - 100 C
     - low
   * - slow_cold_1v9
     - ss
     - 1.9 V
     - 0 C
     - high
   * - slow_cold_rc_low
     - ss
     - 1.7 V
     - 0 C
     - low
   * - fast_hot_rc_high
     - ff
     - 1.9 V
     - 100 C
     - high

Running the crossings
---------------------

The crossings have a configuration of their own, ``crossings/narzoom_crossings.toml``,
because the locked limits fix the corners of every configuration in ``signoff/`` and CI runs
all of those. It lists the same cells, the DAC as drawn and extracted and the others as
schematics, and the benches below. Its rows repeat the binding rows as stretch rows, so a
miss is printed but gates nothing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Figures read here
   * - ota1
     - integrator 1 fed by the bias cell, loaded by integrator 2
     - gain, gain at ±0.6 V output, CMFB and loop phase margins, bias and supply current
   * - ota2
     - integrator 2 fed by the bias cell, loaded by the comparator
     - gain, CMFB and loop phase margins, bias and supply current
   * - startup
     - bias
     - settling after a fast and a slow supply ramp, output currents
   * - comparator
     - comparator
     - offset sigma over five fixed-seed mismatch samples, decision delay
   * - dac
     - extracted DAC, loaded by the comparator
     - worst error of the 65 levels after a straight-line fit
   * - sar
     - phases, drivers, extracted DAC and comparator, with the controller in d_cosim
     - SAR code error in test mode for six inputs beside coarse transitions

The comparator runs mismatch samples only, because the matched comparator reads only its
systematic offset (0.2 mV at tt). To run everything, three simulations at a time:

.. code-block:: sh

   make crossings CROSSINGS_FLAGS="-j 3"

The target builds the controller and the DAC layout first, because the sar and dac benches
need them. Results are written to ``build/signoff/narzoom_crossings``, unless you pass
``--out`` in ``CROSSINGS_FLAGS``. The whole run took 25 minutes on three cores beside other
simulations, most of it in the four sar runs (470 to 605 CPU seconds each).

Results
-------

These figures come from ``make crossings CROSSINGS_FLAGS="-j 3"`` on 2026-12-21, run on a
clone of commit f1245d4 with the circuit and bench changes of the commit that brought this
page (high-threshold logic pfets in the drivers and the phase generator, KLU in the sar
deck). The DAC is drawn and extracted, and the other blocks are schematics with the wire
estimates that their cells held at that commit: on the summing nodes, x1, x2, vcm and the bias
lines in the top cell, inside both integrators, and on the phase lines in the phase generator.
The lines from the switch drivers to the DAC's switch gates had no estimate in that run. The
block benches of the OTAs, the bias cell and the comparator contain none of the changed
blocks, and they read the same figures, to the digits printed here, as an earlier run on
commit 08371ad with the OTA benches already fed from the bias cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_hot_1v7
     - slow_cold_1v9
     - slow_cold_rc_low
     - fast_hot_rc_high
   * - OTA1 DC gain (dB)
     - at least 72
     - 85.84
     - 86.62
     - 87.72
     - 85.15
   * - OTA1 gain at ±0.6 V output (dB)
     -
     - 81.11
     - 86.05
     - 84.94
     - 84.39
   * - OTA2 DC gain (dB)
     - at least 72
     - 84.70
     - 85.32
     - 86.30
     - 84.09
   * - CMFB 1 phase margin (deg)
     - at least 50
     - 92.3
     - 94.8
     - 120.3
     - 90.4
   * - CMFB 2 phase margin (deg)
     - at least 50
     - 89.2
     - 94.8
     - 102.2
     - 88.2
   * - integrator 1 loop phase margin (deg)
     - at least 60
     - 93.4
     - 95.6
     - 120.5
     - 91.0
   * - integrator 2 loop phase margin (deg)
     - at least 60
     - 90.2
     - 94.1
     - 113.2
     - 89.3
   * - bias current on ib1 and ib2 (µA)
     -
     - 0.588
     - 0.486
     - 0.736
     - 0.400
   * - bias start-up (µs)
     - at most 100
     - 1.22
     - 1.54
     - 1.23
     - 1.76
   * - OTA1 supply current (µA)
     -
     - 4.08
     - 3.36
     - 5.10
     - 2.78
   * - OTA2 supply current (µA)
     -
     - 1.90
     - 1.57
     - 2.37
     - 1.30
   * - comparator offset sigma, 5 samples (mV)
     - at most 8
     - 2.59
     - 2.49
     - 2.60
     - 2.24
   * - comparator delay, worst sample (ns)
     -
     - 22.2
     - 23.0
     - 25.1
     - 21.6
   * - DAC level error (LSB)
     - at most 8
     - 2.05
     - 0.82
     - 1.19
     - 1.94
   * - SAR code error (coarse LSB)
     - at most 1
     - 0
     - 0
     - 0
     - 0

Every binding row holds at every crossing, so no crossing was added to the sign-off as a row.

The DAC's level error follows the fast transistors, as at the sign-off corners (2.50 LSB at
fast_hot), and its worst level is the top one at every crossing.

The bias current follows the resistor corner more than the transistors. It runs from
0.40 µA with high resistors at fast_hot_rc_high to 0.74 µA with low resistors at
slow_cold_rc_low, against 0.50 µA at tt. The OTA supply currents and bandwidths follow it,
and the integrator 1 loop crosses over at 80 kHz at fast_hot_rc_high, against 130 kHz at tt.

The gain of OTA1 at ±0.6 V output is lowest at fast_hot_1v7 (81.1 dB, against 85.6 dB at
fast_hot and 1.9 V), so the low supply costs 4.5 dB at the edge of the swing with fast, hot
devices. It still holds the 80 dB design target for that swing.

At slow_cold_rc_low the integrator 1 loop gain levels off between 3 and 7 dB from 0.2 to
2 MHz, with its phase back near -30 deg, and crosses 0 dB at 3.6 MHz with a phase of
-59.5 deg. The crossover frequency is therefore very sensitive there, but the phase stays
above -60 deg all the way to it, so the margin of 120 deg is sound. The slow_cold sign-off corner shows the same shape.

The comparator's five samples use the same seeds at every crossing, and each sample's offset
moves by 0.53 mV at most across the four crossings.

Chopped first integrator
------------------------

The chopper adds switches to the first integrator, so its ota1 bench, the ota2 bench that
loads it and the startup bench ran again at the four crossings
(``signoff sim crossings/narzoom_crossings.toml ota1 ota2 startup -j 3``) on the working tree
just before commit cd311b7, whose cells and benches that commit holds unchanged. Every row
still holds. The worst figures are all at fast_hot_rc_high: OTA gains of 85.0 and 84.1 dB, CMFB
phase margins of 90.4 and 88.2 deg, loop phase margins of 90.9 and 89.3 deg for integrators
1 and 2, and a start-up of 1.76 µs. The summing-node residual of the matched run is at most
0.026 µV in the mean of the two chopper states at every crossing.

Shuffled DAC
------------

The redrawn DAC loads the OTA benches and carries the dac and sar benches, so those four
ran again at the four crossings (``signoff sim crossings/narzoom_crossings.toml ota1 ota2
dac sar -j 3``) with the cells and benches of commit 6fa011c. Every row still holds. The worst figures are all at fast_hot_rc_high: OTA
gains of 85.0 and 84.1 dB, CMFB phase margins of 90.4 and 88.2 deg, loop phase margins of
90.9 and 89.3 deg for integrators 1 and 2, and a DAC level error of 1.40 LSB, against 2.50 LSB
at fast_hot on the binary DAC. The SAR code error is 0 at every crossing, and the mean of the
two chopper states' summing-node residual is at most 0.016 uV (slow_cold_rc_low).

Drawn comparator
----------------

The comparator's bench ran again at the four crossings on its extracted cell
(``signoff sim crossings/narzoom_crossings.toml comparator -j 1``, on the working tree of
commit c544353), with the same five seeds. The offset sigma is 2.03 to 2.04 mV at every
crossing, against 2.24 to 2.60 mV for the schematic, and each sample's offset moves by
0.34 mV at most across the crossings. The worst sample's decision at 1 mV overdrive takes
38.9 ns at fast_hot_1v7, 42.3 ns at slow_cold_1v9, 46.8 ns at slow_cold_rc_low and 37.7 ns at
fast_hot_rc_high, about 1.8 times the schematic's, as at the sign-off corners.

The sar bench, whose conversions run on the extracted DAC and comparator, ran again at the
four crossings on the same working tree (``signoff sim crossings/narzoom_crossings.toml sar
-j 2``). Its six SAR codes equal the ideal ones at every crossing.

Drawn integrators
-----------------

Both integrators are drawn and extracted, and the chopper now changes state several
microseconds into phase 1, so the ota1, ota2 and sar benches ran again at the four
crossings on the extracted cells (``signoff sim crossings/narzoom_crossings.toml ota1 ota2
sar -j 4``, on the working tree of commit 792b071). Every row still holds. The worst figures
are all at fast_hot_rc_high: OTA gains of 85.0 and 83.8 dB, CMFB phase margins of 90.3 and
87.6 deg and loop phase margins of 90.6 and 87.9 deg for integrators 1 and 2. The mean step
of x1 across a change of the chopper is at most 0.57 uV (slow_cold_rc_low) against the
21.97 uV that the first integrator's own row allows, and the mean of the two chopper states'
summing-node residual at most 0.038 uV (fast_hot_1v7). The six SAR codes equal the ideal
ones at every crossing.
