Design review
=============

The plan was reviewed before design work by working concrete cases through it: headroom,
range, stability and start-up at the worst corner, the controller's sequences and the CPU time
of the longest run. Each finding below was shown by a failing case, and the plan was fixed
before the circuits were drawn up. The table keeps the case, its severity, the fix and what
covers it now. Where a part is not built yet, its case stands on the pending list that CI
prints. The figures in the failing cases are the review's own calculations on the plan,
not runs of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the extra unit parked at vcm, trial code t decides at x = t + 1/2, so the search
       ends at floor(x - 1/2). Taking that as k put 0 V at the window edge (u = +0.5), and a
       SAR code one low then moved the input out of the window (154 LSB low at x = 32.3).
     - serious
     - k = SAR code + 1 before the clamp to 2..62. test_out carries the raw decisions, whose
       ideal is floor(x - 1/2).
     - sar bench, inputs at n + 0.3 and n + 0.7 at every corner. Controller test cases
       vin_zero (SAR code 31, k = 32, levels 30 and 34) and sar_codes. The model check of
       x - k over a sine record waits for the model.
   * - R2
     - At +1.2 V the clamped window put u at 1.0, F rounded to 2048 and dout wrapped to 0.
       At -1.2 V, F could reach -1 and read 32767.
     - serious
     - F saturates to 0..2047 and Dout to 0..32767. The accurate range is +-1.18 V.
     - Controller test case over_range at +-1.19, +-1.2, +-1.25 and +-1.3 V (monotonic
       codes, the top rail, no wrap). The case expects exactly 0 at -1.2 V and reads 1, a
       listed miss. Model runs and a transistor conversion at +1.19 V are pending.
   * - R3
     - valid pulsed only when dout changed, so a steady input looked like a stalled channel.
     - moderate
     - valid pulses at the end of every conversion.
     - Controller test cases steady_valid (one valid every 98 cycles over four conversions)
       and reset_release (first valid at the end of the first whole conversion after a
       release in mid-cycle).
   * - R4
     - A 0.49 Hz tone cannot be coherent in 4096 conversions. A rectangular window reads
       11.8 dB and a Hann window 42.9 dB on an ideal 15-bit quantiser.
     - serious
     - 7-term Blackman-Harris window, tone as +-7 bins, bins 0 to 7 left out as DC.
     - The FFT and its tests come with the model and are pending.
   * - R5
     - With the comparator's 8 mV sigma limit (24 mV at 3 sigma), rounding and input motion
       take the input to 0.82 of the half-width and a one-LSB SAR error takes x1 to 0.60 V.
     - moderate
     - OTA1 is sized for +-0.6 V differential output.
     - ota1 bench prints gain_swing_db, the gain at +-0.6 V, at every corner. The model sine
       with the offset forced to +-24 mV is pending.
   * - R6
     - 4 CPU minutes a conversion left room for about 600 steps a cycle beyond a 100 ns step.
     - moderate
     - Every conversion bench prints its timepoints and CPU seconds, and the convert bench is
       split by input when a conversion runs far over.
     - convert, edge and sar benches print timepoints and cpu_s. The first conversions ran far
       over the budget, see the failure notes.
   * - O1
     - OTA1's offset is integrated in every fine cycle. The summing nodes sit at vcm + Vos in
       phi2 and the top plates at vcm in phi1, so Cdac times Vos is integrated 90 times, an
       error equal to Vos (5 mV is 68 LSB), which matched benches cannot see.
     - serious
     - An offset-storage capacitor (4.1 pF) in series with each OTA1 input, charged during
       auto-zero in cycle 0 and held through cycle 97.
     - The row dc_code_error_mismatch of the project's configuration, one DC conversion on
       transistors under two fixed-seed mismatch samples, held to the 32 LSB limit. The row
       autozero_residual holds the ota1 bench's summing-node residual after auto-zero to one
       15-bit LSB (73 uV) under ten fixed-seed mismatch samples at tt, with the storage
       capacitors started 5 mV off their zeroed charge, so a broken auto-zero fails it in a
       short bench.
