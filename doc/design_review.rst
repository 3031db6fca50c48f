Design review
=============

The plan was reviewed before design work by working concrete cases through it: headroom,
range, stability and start-up at the worst corner, the controller's sequences and the CPU time
of the longest run. Each finding below was shown by a failing case, and the plan was fixed
before the circuits were drawn up. The table keeps the case, its severity, the fix and what
covers it now. Where a part is not built yet, its case stands on the pending list that CI
prints. The figures in the failing cases are the review's own calculations on the plan,
not runs of this project. R7 to R9 and the claim at the end come from a second review, of
the first transistor-level converter and of the plan's model and noise budget, and R7's
figures are from that converter's first CI run. R10 to R13 come from a third review, which read the plans for
the chopped first integrator and the later additions against the circuit, controller and
model as built. R14, R15, R17, R18 and R20 come from a review of a CI run on another machine
and of the plan for the drawn integrators. The table keeps the cases of the parts built so
far.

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
       vin_zero (SAR code 31, k = 32, levels 30 and 34) and sar_codes. The row
       window_position holds x - k over the model's sine record, noise off, to half a coarse
       LSB plus the comparator's SAR offset and the DAC level row's 0.016 coarse LSB.
   * - R2
     - At +1.2 V the clamped window put u at 1.0, F rounded to 2048 and dout wrapped to 0.
       At -1.2 V, F could reach -1 and read 32767.
     - serious
     - F saturates to 0..2047 and Dout to 0..32767. The accurate range is +-1.18 V.
     - Controller test case over_range at +-1.19, +-1.2, +-1.25 and +-1.3 V (monotonic
       codes, the top rail, no wrap). The case expects exactly 0 at -1.2 V and reads 1, a
       listed miss. The row over_range_model runs the same eight inputs on the model with
       each corner's parameters. One transistor conversion at +1.19 V, outside CI
       (make records, on the working tree just before commit 73d1e51), read 32632 against an
       ideal 32631.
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
     - The FFT's own tests in tests/test_spectrum.py, whose printed figures are: the ideal
       quantiser reads 88.86 dB, 144 uV rms of added noise 72.02 dB and a rectangular window
       19.84 dB. In a scratch scan over 60 sine phases, outside the project, this FFT read
       16.2 to 23.1 dB with a rectangular window and 62.0 to 62.2 dB with a Hann window, not
       the review's 11.8 and 42.9 dB, which still leaves both below the row.
   * - R5
     - With the comparator's 8 mV sigma limit (24 mV at 3 sigma), rounding and input motion
       take the input to 0.82 of the half-width and a one-LSB SAR error takes x1 to 0.60 V.
     - moderate
     - OTA1 is sized for +-0.6 V differential output.
     - ota1 bench prints gain_swing_db, the gain at +-0.6 V, at every corner. The row
       sndr_forced_offset holds the model's sine with the comparator offset forced to +24 mV
       and to -24 mV to the 72 dB limit at every corner.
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
   * - R7
     - The first CI run made 14 transistor conversions in 295 CPU minutes on 8 cores, so each
       ran about 37 minutes of wall time against a 45-minute time-out. The extracted DAC, the
       sine bench, the DAC configuration and the flow add to that, and a time-out fails the
       row. A planted circuit fault judged on a conversion row reruns it at every corner.
     - serious
     - Each conversion bench's time-out comes from its wall time in a full CI run, with half
       again as margin. Every planted circuit fault is aimed at a block bench or the model.
       The cost per conversion is cut by solver levers, each kept only where every code
       holds within one LSB.
     - The timepoints and CPU seconds that every conversion bench prints, the planted fault
       on ota1_gain, and the levers, wall times and CI time recorded in the failure notes.
   * - R8
     - The offset-storage capacitors hold 79 uV rms of noise at the end of auto-zero (88 uV
       at fast_hot), redrawn every conversion and reaching the code one to one. Alone it
       limits SNDR to 77.2 dB at typical, and with it the worst DAC mismatch draw gives
       73.8 dB, not 76.4 dB. A model that draws this noise differs from the noiseless
       transistor runs by about 1.1 LSB rms.
     - moderate
     - The noise budget carries the term. The model runs the agreement inputs with its noise
       off and prints the noisy figure beside them.
     - The model's parameter file holds the frozen error from .noise at each corner and
       sample, and the convert bench prints model_delta_lsb with the noise
       off and model_delta_noisy_lsb beside it (74.9 uV, 3 and 3 LSB at tt in the CI run of
       commit 73d1e51).
   * - R9
     - The summing node holds Cint1 and its parasitic through phi1 and the DAC joins it in
       phi2, so charge balance gives a leak of Cdac/(A1 Cint1) = 1.5/A1, not the gain
       error's (Cdac + Cint1 + Cpar)/(A1 Cint1) of about 2.55/A1. A model with the larger
       term reads 1.7 times too much leak.
     - moderate
     - The leak terms are Cdac/(A1 Cint1) and (C2s + Cfb)/(A2 Cint2), because Cfb shares the
       top plate of C2s and joins the second summing node with it. The gain errors keep
       their form.
     - The model's own test of a finite-gain integrator against its closed form at gains
       of 100 and 1000, and the model_agreement row.
   * - R10
     - Both segments of a thermometer DAC (15 legs a side) and the choppers would grow the
       core from 504 to about 730 MOSFETs. With device loading at 78 % of a conversion's CPU
       time, a conversion under load would take 31 to 38 CPU minutes, and 14 of them 430 to
       530, against the 360 that 45 minutes of 8 cores hold.
     - serious
     - The lower bits stay binary. The plan carries a cost section, every change is priced
       in a 30-cycle scratch conversion before it lands, and the time-outs come from a
       measured sign-off run.
     - The timepoints and CPU seconds that every conversion bench prints, the scratch
       conversions before and after the chopper (3.7 % more timepoints, 12 % more CPU time)
       and before and after element shuffling (2.0 % more timepoints, 25 % more CPU time),
       and the CPU time that .ci/run prints (138 min 41 s in the CI run of commit 6fa011c),
       all in the failure notes.
   * - R11
     - x opens seven gate stages after clk rises. An output registered on the rising edge
       that moves the chopper or the DAC's elements races the end of phase 2, so charge
       stays in Cint1. A chopper state change caught in that race shifts the + - - +
       sequence by a cycle and leaves 2.2 % of the frozen error in place of 0.02 %.
     - serious
     - chop reaches the chopper through a latch in the switch drivers that is transparent
       only while phase 1 is high, so the chopper changes state at the start of phase 1.
       The controller registers the element vectors up_lo and up_hi on the falling edge,
       and the decision selects between them in the drivers.
     - The row chop_after_phase2 on the convert bench at every corner, the least time from
       x opening to a change of the chopper: 10.79, 14.44 and 10.96 ns at tt, slow_cold and
       fast_hot, and the row leg_before_phase2, the least time from the last move of a
       leg's selected bit to the start of phase 2: 30.75, 42.58 and 24.45 ns, both in the
       CI run of commit 6fa011c.
   * - R12
     - If lo and hi became element vectors, Dout, formed from lo[5:0] as k - 2, would be off
       by thousands of LSB (k = 30 with the pointer at 3 puts elements 3 to 5 in lo), the
       model testbench, the controller bench and the logic_window row would read vectors as
       levels, and the planted layout fault, which moved a unit between groups 5 and 4,
       would not apply to the new array.
     - moderate
     - lo and hi stay level codes. The element vectors up_lo and up_hi are separate outputs
       to the switch drivers and the model. The layout fault moves a unit of an upper
       element onto another element's track.
     - The controller bench's vector checks in every fine cycle (the logic_elements row,
       0 of 71,223 failed in the CI run of commit 6fa011c), its planted fault that advances
       the pointer by m + 1, and the layout fault, caught by LVS in the DAC configuration.
   * - R13
     - With mean unit errors a and b for the upper elements and the binary groups, level
       8m + n is off by (a - b) times a sawtooth of +-3.5 units, which shuffling cannot
       remove. A systematic 0.34 fF a unit of top-plate coupling, the spread between groups
       in the first extraction of the binary DAC, is 0.17 % and 74 uV, which with the
       other 32 uV would take the SNDR below the 78 dB stretch while dac_level_error still
       passed it at +-3 LSB.
     - moderate
     - Every unit is wired to its track in the same way, and the dac bench prints the mean
       unit capacitance of each upper element and binary group from the extracted netlist
       and their largest relative difference.
     - dac.segment_gain_error_pct, 0.000 % at every corner in the CI run of commit 6fa011c,
       where the extracted wiring adds 5.08 fF a unit to every element and group alike, and
       the model's sine rows, which take every element's capacitance from the extracted DAC.
   * - R14
     - The conversion benches' time-outs were half again their wall times in a whole
       sign-off run on a fast machine (edge 13, convert 14, mismatch 13 and sar 6 minutes
       against 7.4 to 9.4 measured). A clean-clone CI run of the same commit on another
       machine of this kind gave no value for any conversion row and ended in SIGNOFF FAIL
       after 61 minutes, although nothing in the design had changed.
     - high
     - Each conversion bench's time-out is half again its wall time in the slowest whole
       sign-off run on record (edge 46, convert 45, mismatch 40 and sar 19 minutes). A
       time-out guards against a hung simulation and is not a speed row.
     - The clean-clone CI run of every landing and the closing note's slowest conversion
       against its time-out, recorded in the failure notes.
   * - R15
     - A planted fault reruns its row at every corner and sample, one run after another.
       The integrator 2 feedback fault reran the sndr row's fifteen sine runs with their
       block simulations, and in the run of R14 the faults stage took 1574 s, a quarter of
       the whole run.
     - moderate
     - The fault is aimed at sndr_forced_offset, one sine run at each corner, which the slip
       still fails (66.02 dB against 72 at tt). It stays a circuit fault that moves a
       figure of the model, drawn in the schematic and the layout alike so that it reaches
       the extracted cell.
     - The faults stage's time in the CI log.
   * - R17
     - The integrators were to be drawn as their cores, with the OTA inputs and the CMFB
       control apart from the nets that drive them, but the configurations, the top cell
       and the ota benches used wrappers that joined them. A layout key on a wrapper fails
       LVS on three split nets, and a key on a core goes unused under a listed wrapper, so
       every conversion would still have run the schematic cores.
     - high
     - The wrappers are gone. cells/narzoom.spice, the ota benches and the model's
       capacitor deck instantiate integrator1_core and integrator2_core and join gp to ap,
       gn to an and cmo to cmi on their own nets, and every configuration lists the cores as
       leaf cells. The ota1, ota2 and sine benches gave the same figures and model
       parameters at tt before and after.
     - The integrators' LVS in their own configurations, and the conversion benches' netlists,
       which hold the extracted cores.
   * - R18
     - The drawn DAC labelled sp and sn at its bottom corners, about 151 um either side of
       the centre, so integrator 1 above it would need about 300 um of summing-node wire a
       side across the row that the driver strip abuts.
     - moderate
     - sp and sn run from the x switches outside the tp and tn spines and along the top to
       met3 ports 2 um either side of the middle of the top edge. tp's spine crosses each
       run once, at 0.6 um, which adds 1.05 fF between sp and tp.
     - The DAC configuration with its dac_level_error row (1.259, 0.406 and 1.793 LSB,
       unchanged), and the assembled core's LVS once it is built.
   * - R20
     - The chopped residual is read late in phase 2 as a settled virtual ground, which
       extracted capacitance cannot move, and integrator 2's loop margin of 89 degrees
       against 60 would need about 1 pF more on its internal nodes to fail.
     - moderate
     - Integrator 1's row is the mean step of x1 across a change of the chopper in both
       directions, at a tenth of an LSB of F (21.97 uV at x1). Integrator 2's row stays its
       loop margin, as a check that the extracted cell works. The new row found a step of
       -197 uV at fast_hot on the schematic, from a chopper that changed inside the kick at
       the start of phase 1, and the drivers now change it several microseconds later.
     - The chopper_step row in the first integrator's configuration and the
       integrator2_phase_margin row in the second's, on the extracted cells.

One claim was not accepted. It put the DAC unit mismatch at 0.28 %, six times the plan's
figure, from the kit's older per-device capacitor model (2.8 % over the square root of the
area in um2). The combined models that signoff loads give 0.47 % over the same root
(sw_mm_cmim, from the kit's charge-based measurements), which is 0.047 % for the 10 x 10 um
unit, and the specification asks for the mismatch of the kit's models. The datasheet names
the model that the mismatch comes from. Under the older model the SNDR row would fail, and
element shuffling in the coarse DAC would be the answer. The model's records outside CI
confirm it: five draws of the older model's unit mismatch gave 65.7 to 76.2 dB at tt
(make records on commit 73d1e51). With element shuffling built, the sine bench's stretch
row on the older model reads 74.76 to 85.03 dB over five samples at each of the three
corners (CI run of commit 6fa011c).

The review also found one point sound without a failing case. Seven met2 tracks a channel
suffice, because no channel borders more than five groups, and the drawn DAC gives every
channel a slot for each of its seven groups. By the review's estimate, 8 LSB of level error
needs about 3 fF of extra coupling on one group, several times what a channel's met2 under
met4 can add. The dac bench read at most 2.5 LSB on that extracted DAC, so the planted
layout fault was one that LVS catches, a unit of the 32-unit group wired to the 16-unit
group's track. The array redrawn for element shuffling runs a track for each of its eleven
elements and groups in met1 under a vss shield, and its layout fault wires a unit of u6 to
u5's track.
