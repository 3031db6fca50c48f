Design failures
===============

Each entry is a failure met while the converter was brought up, with its cause and its fix.
Figures name the bench and corner that showed them. Runs made while a block was designed,
in scratch decks outside the project, say so.

Controller and co-simulation
----------------------------

Output bits 31 and up of the controller were wrong under d_cosim
   ngspice's Verilator shim sets and tests port bits with ``1 << i`` on a 32-bit int, so
   bits 31 to 34 of the 35-bit output vector came out wrong (valid copied sar). The build
   compiles a copy of the shim with 64-bit shifts in ``build/cosim/shim``.

Fine bits captured from the next decision
   The controller first took each fine decision at the rising edge that ends its cycle, about
   20 ns before the comparator fires again. In a transistor conversion at typical (edge bench,
   scratch copy in test mode) two fine bits were taken wrong (D 41 counts low, 22 LSB), each at an edge where ngspice reported
   ``XSPICE time is behind vtime``: the digital model had run past a time step that the
   analog solver then rejected. The controller now takes fine decisions on the falling edge,
   half a cycle clear of any change of the comparator, and SAR decisions stay on the rising
   edge for the same reason. The edge bench at typical then read 1 LSB from ideal.

Controller test at exactly -1.2 V
   The over_range case expects 0 at exactly -1.2 V and reads 1. The ideal loop lands x2 on
   exactly zero there, the decision rule takes zero as a 1, D is 177 and F rounds up to 1.
   Raising D0 by half a count would fix the case but shift every code by 0.27 LSB. The case
   stays in as a listed miss.

   A fourth attempt took no decision in the first fine cycle, where x2 has just been reset,
   and fed back a fixed level there instead (the DAC level and the second integrator's
   feedback both from a fixed decision, counted by the controller). The ideal loop of
   tools/loop_constants.py gave the same count at every input on a 1e-4 grid over -1 to +1,
   whether the first decision was free, forced to +1 or forced to -1, so D0 (175.8313) and
   Dspan (3743.3369) did not move. At u = -1 the loop still lands x2 on exactly zero, in the
   third cycle when the first decision is +1 and in the second when it is -1. On the model
   with the controller (scratch copies of both), a forced +1 left the bench's one failed
   check and moved no code on a sweep of 52,003 inputs over +-1.3 V. A forced -1 read 0 at
   -1.2 V and cleared the bench, but only because the model's residue at the tie, about
   1e-13 V, changed sign: a comparator offset of +1 nV or -1 nV set the code to 1 or 0 in
   every variant. The attempt therefore moves the tie rather than removing it, and it would
   add a controller output into the core, because the drivers take the DAC level and the
   second integrator's feedback straight from the comparator latch. It was not taken. The
   comparator still decides on the reset state in the first fine cycle, so the latchn
   precharge device keeps its wider drawing (see the comparator's first entry below).

Comparator
----------

First fine decision left undecided
   Integrator 2 leaves reset at exactly zero, and with no noise in a transient the
   symmetric StrongARM hung at 0.81 V on both latch nodes through phi1 and fell either way at
   precharge, after the controller had taken the bit. The DAC then used the other level,
   and the convert bench at typical missed by up to 81 LSB. The latchn precharge device is now
   drawn at 0.5 um against 0.42 um, which resolves a zero input to dec = 1 within 1 us at
   every corner for 0.2 mV of systematic offset.

Offset inflated by the tail kick
   A fast tail kicked the inputs by 0.22 V at each strobe, and the mismatch of the mux
   switches turned the kick into offset, with the two input paths disagreeing by up to
   21 mV (comparator bench, typical, mismatch samples, while designing). The tail is now weak (l = 8 um) and the mux uses low-threshold switches.

Offset sigma of 5.9 and 8.5 mV at slow_cold
   Standard mux switches were nearly off at 0.9 V on the slow corner (comparator bench,
   slow_cold, while designing). Low-threshold switches bring it to 2.5 mV (10 samples).

dec glitched
   Both latch outputs dip together before the latch regenerates, and the dip set a NAND SR
   latch. Low-threshold inverters, which switch only below about 0.5 V, now feed a NOR SR
   latch, and the comparator bench fails a run in which dec glitches.

Sub-millivolt decisions in the offset bench
   At the default reltol one sample read -4 mV where the offset was +7.8 mV (comparator
   bench, typical, while designing). The comparator
   bench runs at reltol = 1e-5.

SR latch flipped across a clock edge
   The leg_before_phase2 row failed at every corner in the CI run of commit 1723597: in
   eight of its nine conversions a leg moved 39.0 us after phase 2 began, 0.1 to 9.1 ns after
   the rising clock edge of fine cycle 45 or 86, while phase 2 was still high. The
   comparator's SR latch had changed state there, with both set inputs low and the strobe
   low, about 30 ns before the next decision, which the convert bench at tt on the
   schematic DAC had shown first. The same two cycles flipped in every input at every
   corner, so the solver's steps at those edges, not the circuit's state, set them. A
   rerun of one conversion with signoff's start-up file showed the latch going over in the
   first 0.5 ns step after a 248 ns step that ended on the clock edge's breakpoint.
   Scratch reruns of the tt and fast_hot conversions of the third input tried 2 fF on decb,
   25 fF on dec, 20 fF on both, 10 to 20 fF on decb with and without 25 fF on dec, the
   latch's devices at four times their width, a 1 us maximum step, Gear integration, and a
   latch in the switch drivers, transparent while ph1 is high, between dec and the legs.
   Every one of them except 20 fF on both left a flip at cycle 45 at tt, some of them after
   phase 2 had ended, and 20 fF on both, clean at tt, still flipped at cycle 86 at fast_hot.
   With the drivers' latch, dec, the latch and the legs all went over in the same 1.1 ns
   step, so no latch of the circuit could hold a decision there. In every run the early
   change was the one that the comparator would have made about 30 ns later, never the
   other. Without KLU the tt run up to cycle 46 was clean, at 42 % more CPU time. A
   breakpoint source in the converter fixture, whose edge falls where the clock crosses the
   bridges' threshold, gives the solver a timepoint on the controller's clock event. With it
   the whole tt, slow_cold and fast_hot reruns had no early change, their least leg times
   before phase 2 were 30.8, 42.7 and 24.6 ns, their codes stayed within 1 LSB of the
   ideal, and the fast_hot rerun took 316 CPU seconds against 341 without the source. The
   source loads nothing of the circuit.
   The capacitors and the drivers' latch were taken out again.

Bias
----

Bias current 36 % high at fast_hot
   Temperature and the low-resistance corner both raise a beta multiplier's current
   (startup bench, fast_hot, while designing). A
   narrow M1 against a wide M2 adds a threshold step to the resistor voltage that is flat
   in temperature, which brings fast_hot to +18 %.

Start-up left the core near zero for 150 us
   A diode-chain start-up injected into ngate while the cascodes were still off (startup
   bench, while designing). A
   sense-and-pull-down start-up replaced it, and settling now takes under 2 us.

Integrators
-----------

Long narrow devices failed the model check at the slow corner
   A w = 0.42 um, l = 20 um cascode bias device gave a negative Pclm at ss (ota1 bench,
   slow_cold, while designing). It is now two
   devices of l = 15 um (nfet) or l = 10 um (pfet) in series.

Mirror ratios off by 25 %
   Mirrors of unequal width missed their ratio in weak inversion, and the OTA1 tail ran at
   1.8 uA instead of 1.2 uA (scratch transient at typical). Every mirror is now built from one unit device and m.

OTA2 dead at its operating point
   Its folding nodes were named fp and fn, the names of the decision ports, so the ports
   shorted them to the switch drivers. The nodes were renamed.

Output common mode railed in AC benches
   A switched-capacitor CMFB has no DC path, so the operating point put the x1 common mode
   260 mV high (ota1 bench, typical, while designing). The benches set the CMFB control node with a source that acts at the
   operating point only, and 1 Gohm resistors give the open loop its DC path (1 Tohm was as
   weak as the junction gmin and moved the swing point to 1.6 V).

Auto-zero noise
   With 1.24 pF of offset storage the noise frozen at the end of auto-zero was 103 uV rms
   (.noise in a scratch deck at typical).
   The storage capacitors are now 4.1 pF a side, which gives 79 uV rms.

CMFB settling after power-up
   From a leakage-defined start the CMFB loops need about 8 cycles to settle, and an
   auto-zero during that time stored 0.6 mV (scratch transient at typical). The benches hold reset for twelve cycles after
   power-up, and the port table of the README asks the host for the same.

Chopper
-------

Output chopper sized for its resistance
   The output chopper was first sized for about 1.5 kohm, on the view that its resistance
   charges the 6.5 pF on x1. OTA1's output is a current source, so the switch resistance
   forms a pole only with the few tens of fF at the OTA's own outputs, above 500 MHz, and it
   is the switches' capacitance that slows the loop. At 5/10 um (about 1.4 kohm) the loop's
   time constant grew by 1.0 % (ota1 bench, tt, while designing). The switches are now
   low-threshold devices of 1/0.15 um (nfet) and 2/0.35 um (pfet). They add 0.2 % (unity
   gain 125.8 to 125.3 kHz at tt) and stay under 9 kohm at mid-rail at slow_cold.

Chopper state change inside integrator 2's sampling kick
   The chopper changes state 10 to 19 ns after x opens (the least of each corner is 10.59 ns
   at fast_hot, 11.17 ns at tt and 18.50 ns at slow_cold in the CI run of commit 372dd13), where
   integrator 2's sampling switches kick x1 and the summing nodes by about 60 mV for about
   100 ns. In a scratch transient of the ota1 bench at tt the change moved Cint1's charge by
   about 0.13 fC (15 uV on x1), with the same sign in either direction, against 0.14 uV for
   a change 3 us later. Through the decimator this is an offset of a few uV, at most about
   0.07 LSB. The latch that is transparent in phase 1 is kept, because it keeps the chopper
   out of the race with the end of phase 2. A change later in phase 1 would need a delayed
   enable and is not built.

Chopper latch jumped between two timepoints
   In the CI run of commit cd311b7 the chopper drive (ch) showed seven short full-swing
   pulses in 14 conversions, 3 to 15 ns long and each at a rising clock edge: one in the
   fine pass of the first convert input at tt (cycle 60, where chop stays +), and six while
   reset was held (the first clock edge of the four slow_cold runs and two edges of one
   fast_hot run). A second clean-clone CI run of the next commit repeated all seven. The
   fine-pass case, rerun from its deck with more nodes saved and with signoff's start-up
   file beside it (without that file the pulse did not appear, as with the mismatch draws
   below), showed the latch node rising from 0 to 1.44 V between two timepoints 0.88 ns
   apart, with its input low and ph1 and ph1b still, and falling back once phase 1 made the
   latch transparent. No path in the circuit can do that, and a scratch deck of the phase
   generator, drivers and core at a 0.2 ns maximum step kept the latch node within 60 mV of
   its rail at every corner in both states. The solver had jumped the bistable latch within
   one long step, as it did the decision latch at reltol = 3e-3 below. The latch's internal
   nodes had no wire estimate and held only their devices' capacitance. With 2 fF of wire
   estimate on each of them, the reruns of the tt and fast_hot conversions showed no pulse
   and the same codes, and the slow_cold one kept only the pulse at the first clock edge
   after power-up, while reset is held. The pulses came with x open and moved no code.

Plain auto-zero residual above 73 uV at slow_cold
   Under the ten fixed-seed mismatch samples at slow_cold (ota1 bench at slow_cold with ten
   samples, while designing), one sample reads 86.8 uV of plain (unchopped) residual with
   the chopper in place, and 74.2 uV on commit 6304b61, before the chopper (other draws,
   because devices were added). The
   autozero_residual row is judged at tt, where the worst sample reads 4.7 uV. The chopped
   residual of the same sample is 0.35 uV, and in the unchopped mode the residual is a
   static offset of about 1.2 LSB.

A model test leaned on the frozen error
   The model's seed test checks that another seed moves the noisy codes, and the frozen
   auto-zero error was what moved them. Once the model applied the chop sign, the frozen
   error cancelled and both seeds gave the same codes. The test now raises the OTA noise
   from 100 uV to 1 mV, so that the sampled noise moves the codes.

Phase generator
---------------

Non-overlap gap too short at the fast corner
   A hand estimate of the first delay stage, long-channel inverters into 50 fF, gave under
   1 ns at ff and 100 C, so it was never simulated. The gap now comes from a 110 kohm poly
   resistor into a 0.2 pF MIM capacitor in each delay stage, 18 to 20 ns between the phases
   in a scratch transient of the phase generator and drivers at typical.

Supply current
--------------

Logic leakage at fast_hot
   The convert bench read 10.48 uA at fast_hot against 5.89 uA at typical. A scratch copy of
   the edge deck on commit f1245d4, cut to 46 cycles with a 0 V ammeter in each block's
   supply, split the current as below. The fine pass is averaged over cycles 24 to 39, and
   the static part is the mean of two windows with the clock held low and high.

   ============  ===========  ===========  ================
   block         tt (uA)      fast_hot     fast_hot static
   ============  ===========  ===========  ================
   bias          0.750        0.886        0.886
   integrator1   3.466        4.120        4.120
   integrator2   1.616        1.920        1.920
   comparator    0.002        0.045        0.042
   drivers       0.023        2.294        2.281
   phases        0.038        1.266        1.205
   sum           5.895        10.532       10.453
   ============  ===========  ===========  ================

   The drivers and the phase generator drew 3.5 uA at fast_hot with the clock stopped. A
   standard pfet at l = 0.15 with its gate at vdd leaks 56 nA at ff and 100 C, against
   0.24 nA at typical, so every gate leaked through its off pfet. The logic pfets of both
   blocks are now high-threshold devices of the same size, which leak 0.17 nA there. The
   scratch deck then read 7.04 uA at fast_hot (drivers 0.022 uA, phases 0.046 uA), and the
   non-overlap gaps moved by 2.4 ns at most, to 12.4 ns at fast_hot. The rest of the rise
   over typical is the bias current, 18 % up at fast_hot, and the OTAs that scale with it.
   The DAC switches leak into vrefp and vrefn, not vdd. The slower pfets moved the second
   convert input at tt from 16666 to 16669 against an ideal 16667, in runs of one mode with
   and without the change, and left the edge code at 20746 at every corner. In the sign-off
   run the convert bench read 7.04 uA at fast_hot.

Supply current of 8.0 uA under mismatch
   The two mismatch samples of the sign-off run drew 8.00 and 8.02 uA against 5.87 uA
   matched. A scratch copy of the first sample's deck with an ammeter in each block, run
   with signoff's .spiceinit on commit f1245d4, put the excess in the bias cell and the
   OTAs: ib1 was 0.70 uA and ib2 0.65 uA against 0.50 uA, the bias cell drew 0.93 uA, OTA1
   4.96 uA and OTA2 2.12 uA, 8.07 uA in all. The logic, the comparator and the DAC drew what
   they draw matched. The ten mismatch samples of the ota1 bench spread ib from 0.47 to
   0.70 uA, so this draw lies at the top of that spread. It is not wasted current, and it
   stays far inside the 25 uA limit, but the bias cell's spread under mismatch (about 18 %
   sigma) is the largest term in the supply current's spread.

Simulation time
---------------

A transistor conversion took several times its CPU budget
   The plan allowed 4 CPU minutes a conversion. The first edge conversion took 1,007 s on a
   loaded machine and 910 s on a lightly loaded one, with 46,000 to 49,000 timepoints, about
   19 ms each. Most timepoints fall in the first 100 ns after each clock edge, where the
   digital gates, the comparator and the switched capacitors move in turn. In scratch runs
   of the first 16 cycles at typical, a looser truncation tolerance (trtol = 30) and a higher
   iteration limit changed nothing, and KLU saved 6 %. A maximum step of 10 us between edges, in place of 1 us, and single-device
   reference switches with a leaner decision mux (44 MOSFETs fewer) did not bring it near
   the budget: the convert bench at typical took 1,007 to 1,062 CPU seconds a conversion,
   with 47,000 to 48,500 timepoints, on a machine running eight simulations. The convert
   bench therefore runs its three inputs as three ngspice processes at once, and the
   whole-converter mismatch row runs two samples, not more.

CI over its 30-minute aim
   The first CI run on a clean clone took 38 min 41 s on 8 cores and 295 CPU minutes. It
   makes fourteen transistor conversions at 23 to 28 CPU minutes each under full load: the
   convert bench at all three corners (its model-agreement row holds at every corner), the
   edge bench at three corners and two mismatch samples. A later run with four more
   conversions sharing the machine timed out the typical conversions at 45 minutes, and a
   baseline run of commit f1245d4 here, with two other jobs of simulations beside it, lost
   every conversion to the same time-out. The conversion's cost per timepoint is the lever,
   because the DC and edge rows need the conversions, and the time-outs now come from a
   measured run. In the sign-off run behind the README's figures, with nothing else on the
   machine, the narzoom configuration took 42 minutes on 8 cores. The edge conversions took
   30.3 minutes of wall time, the convert bench 29.4, the mismatch samples 26.3 and the sar
   bench 12.2, and each bench's time-out is now half again its figure (46, 45, 40 and 19
   minutes). The CI run of commit 60af9f2 on a clean clone then took 37 min 19 s in all, its
   conversion benches 22.4 to 28.3 minutes of wall time. With the model's sine bench (18 runs
   of about 2.5 minutes each, block simulations included), the model's block simulations in
   the convert bench, the controller's benches, the flow (7.7 minutes on 2 cores) and two
   more planted faults (8.3 minutes for all three), the CI run of commit 73d1e51 took
   50 min 36 s, with the narzoom configuration's rows at 39 minutes. There the flow bench
   took 7.7 minutes against the 8-minute time-out set from its 5.1 minutes alone, so its
   time-out is now 12 minutes.

reltol = 3e-3 flipped the decision latch
   reltol = 3e-3 halved the timepoints (25,387 for the edge conversion, 371 s), but in one
   3 ns step across the precharge the SR latch of the comparator jumped to the other state
   with both of its set inputs low, so the DAC used a decision that the controller had not
   taken, and one conversion missed by 126 LSB. At the default reltol of 1e-3 the same
   cycles hold their decision, so whole-converter runs stay at the default.

Solver levers on the extracted DAC
   On commit f1245d4, with the DAC extracted, a conversion at the default options took 48,700
   to 53,300 timepoints (edge bench 51,740 at tt). Scratch runs of the edge deck at tt and
   fast_hot, 30 cycles long (12 of reset and 18 of the conversion), located the time. About
   85 % of the 150 to 166 accepted timepoints of a half cycle fall in the 100 ns after the
   clock edge, where clk, ph1e, ph1, the strobe and ph2 switch within 40 ns, and 27 % of all
   timepoints are rejected by the truncation test, never by the iteration limit. ngspice
   tightens trtol from 7 to 1 for the XSPICE bridges and d_cosim. The bridges' own
   breakpoints cause 191 of 5,665 timepoints. Each lever was tried alone against the default
   run of the same batch, on the held charge of the SAR steps (one LSB is 73 uV), the end
   values of x1 and x2 and the decisions.

   ======================  ==================  ================  =====================================
   lever                   timepoints tt / fh  CPU tt / fh       effect, verdict
   ======================  ==================  ================  =====================================
   default                 12,277 / 12,668     460 / 449 s       reference
   klu                     12,354 / 12,605     369 / 318 s       7 uV on the held charge, same
                                                                 decisions; kept
   reltol = 2e-3           8,030 / 7,741       304 / 332 s       up to 28 uV, same decisions in the
                                                                 matched runs; rejected, see below
   bypass = 1              11,851 / not run    446 s / not run   8 uV alone; with klu, x1 moved up
                                                                 to 318 uV in the fine pass; rejected
   vntol = 1e-5            not run / 12,569    not run / 471 s   no gain; rejected
   chgtol = 1e-13          6,489 / 6,633       265 / 282 s       45 uV, a SAR decision flipped at
                                                                 fast_hot; rejected
   vntol and chgtol        6,554 / 6,630       281 / 333 s       up to 52 uV, fine decisions
                                                                 differ; rejected
   xtrtol = 7              3,879 / 4,042       157 / 156 s       sample 1.9 mV off (26 LSB), SAR
                                                                 flip; rejected
   xtrtol = 2              not run / 7,684     not run / 355 s   SAR flip; rejected
   itl4 = 25               12,277 / not run    463 s / not run   identical run, no effect
   bridge edges 10 ns      not run / 12,810    not run / 580 s   no gain; rejected
   ======================  ==================  ================  =====================================

   KLU with reltol = 2e-3 kept every matched code of the edge and convert benches within one
   LSB in whole conversions (31,800 to 34,400 timepoints), but a 30-cycle scratch run of the
   second mismatch sample put x1 231 mV away from the default run and changed the fine
   decisions, where KLU alone held them. The whole conversion of that sample read 11693,
   135 LSB from its ideal code of 11828, while every run of it at the default reltol landed
   within 1 LSB. On the final circuit, the two mismatch samples ran with and without KLU in
   one batch and gave the same codes (11826 and 11829) and the same supply current to
   0.1 nA, with 1,091 and 1,142 CPU seconds against 1,214 and 1,278. The three convert
   inputs at tt without KLU read 4764, 16669 and 29183, as the sign-off run with KLU did.
   KLU is kept, in the conversion decks only. It saves a tenth to a fifth of the CPU at the
   same timepoints, so the aim of half the cost is not met. Nearly all the time now goes on
   the 100 ns after each clock edge, and device loading is 78 % of it.

Cost of the chopper
   The chopper adds 16 MOSFETs to the first integrator and 12 to the drivers. A 30-cycle
   scratch run of the edge deck at tt (12 cycles of reset and 18 of the conversion, the
   first 10 fine cycles among them) took 12,554 timepoints and 81.5 CPU seconds on commit
   6304b61 and 13,015 timepoints and 91.0 CPU seconds with the chopper, the two run side by
   side with the convert bench at tt: 3.7 % more timepoints and 12 % more CPU time. An
   earlier run of the same scratch deck on 6304b61, beside other simulations, took the same
   12,554 timepoints and 121.2 CPU seconds, so the load on the machine moves the CPU time
   far more than the chopper does. The convert bench at tt (signoff sim on the working tree
   of commit cd311b7) then took 58,306 to 59,227 timepoints and 412 to 435 CPU seconds a
   conversion, with two scratch runs beside it. In the CI run of commit cd311b7 a whole conversion took 56,581 to 62,792 timepoints
   and 377 to 463 CPU seconds (fourteen conversions, every corner), against 48,700 to
   53,300 timepoints for a conversion on the extracted DAC on commit f1245d4, before the
   chopper. The whole
   conversion therefore grew more than the 30-cycle scratch run shows, which holds only the
   first 10 fine cycles and five changes of state of the 45.
   Two levers were named for the whole run, a shorter reset before each conversion (the
   conversion benches hold it for twelve cycles while the CMFB loops settle) and lighter
   block simulations in the sine bench. Neither was tried in this change, because each must
   show every code and figure unchanged at every corner before it is kept.

CI time with the chopper
   .ci/run now prints the wall time and the CPU time of the whole run, its children
   included. The clean-clone run of commit cd311b7 took 21 min 32 s of wall time and
   133 min 25 s of CPU time on 8 cores, its tests, both configurations and the five planted
   faults included. Its conversion benches took 7.8 (edge), 7.8 (convert), 6.6 (mismatch)
   and 4.0 (sar) minutes of wall time, about a third of the 30.3, 29.4, 26.3 and 12.2 minutes
   of the sign-off run behind the earlier time-outs, and another machine of the same kind
   took 59 min 14 s for the CI run of commit 6304b61. Time-outs taken from the fast run
   would fail every conversion on a slow machine, so each conversion bench's time-out stays
   half again its wall time in the slowest whole sign-off run on record: edge 46, convert 45,
   mismatch 40 and sar 19 minutes. With the chopper's 12 % a conversion on that machine would
   use about three quarters of its time-out, not two thirds. On a machine with two cores the same CPU time needs
   about 67 minutes at this machine's speed and about 185 at the slow machine's, which is
   over CI's 120 minutes, so the cost per conversion still matters. The clean-clone run of
   commit 372dd13, with the chopper latch's wire estimates, took 19 min 4 s of wall time and
   115 min 34 s of CPU time, its conversion benches 6.0 to 6.6 minutes each.

Cost of element shuffling
   Shuffling adds four legs a side to the DAC (32 MOSFETs), four driver groups (72 MOSFETs)
   and eight bridges, and the redrawn array's shields and guard lines raise the extracted
   DAC's capacitors from 614 to 992. The same 30-cycle scratch run of the edge deck at tt,
   run side by side on commit 06a0272 and on the shuffled circuit of commit 34525fe, took
   13,109 and 13,368 timepoints and 65.0 and 81.1 CPU seconds of transient analysis: 2.0 %
   more timepoints and 25 % more CPU time. With the chopper's 12 % before it, the two
   additions cost about 40 % a conversion, twice the fifth that the plan expected. The
   upper elements' vectors switch on the falling edge, where only a few gates moved before,
   and every timepoint now loads 104 more devices.

CI time with element shuffling
   The clean-clone CI run of commit 6fa011c took 27 min 39 s of wall time and 138 min 41 s
   of CPU time on 8 cores, against 19 min 4 s and 115 min 34 s for commit 372dd13, and a
   whole conversion took 56,071 to 64,966 timepoints and 411 to 471 CPU seconds, against
   56,581 to 62,792 and 377 to 463. The conversion benches took 6.9 to 8.4 (edge), 7.2 to
   7.9 (convert), 7.4 to 7.5 (mismatch) and 3.2 to 4.0 (sar) minutes of wall time. CI stays
   under the hour, so the levers of the cost note were not tried. The time-outs stay half
   again the slowest whole sign-off run on record (edge 46, convert 45, mismatch 40 and sar
   19 minutes), which was made on a machine about three times slower before the chopper.
   With the chopper's 12 % and the shuffling's 25 % from the scratch runs, an edge
   conversion on that machine would take about 42 of its 46 minutes, so a run there could
   time out. The first CI run of this change, on commit 1723597, took 30 min 5 s and
   158 min 31 s with the leg row failing.

Cost of the drawn comparator
   The extracted comparator holds 39 MOSFETs (the input pair as four fingers and six
   dummies) and 105 extracted capacitors in place of the schematic's 31 devices. The same
   30-cycle scratch run of the edge deck at tt, run side by side on commit 0ddced3 and on
   the drawn cell of commit 9f7a2f4 with the comparator's layout key, took 13,702 and 13,881
   timepoints and 85.6 and 83.2 CPU seconds of transient analysis: 1.3 % more timepoints and
   no CPU time beyond the spread between two runs. The comparator then joined the
   whole-converter benches extracted.

CI time with the drawn comparator
   The whole sign-off run of commit 27fd899, the first with the comparator extracted in the
   converter, took 28 min 0 s, and its conversion benches took at most 8.0 (edge), 8.7
   (convert), 8.1 (mismatch) and 3.7 (sar) minutes of wall time at their slowest corner.
   The time-outs are now half again those figures: edge 13, convert 14, mismatch 13 and sar
   6 minutes, in place of the 46, 45, 40 and 19 minutes taken from a machine about three
   times slower before the chopper. The clean-clone CI run of commit c544353 then took
   30 min 38 s of wall time and 150 min 45 s of CPU time, and its conversion benches 7.4 to
   9.4, 7.6 to 8.7, 7.9 and 3.5 to 3.9 minutes, so the slowest used 72 % of its time-out. A whole conversion took
   55,312 to 65,344 timepoints and 436 to 561 CPU seconds of transient analysis. A machine
   as slow as the earlier one would now time out in every conversion bench.

Time-outs taken from the fastest run
   The clean-clone CI run of commit 4071236 on another machine of this kind ended in
   SIGNOFF FAIL after 61 min 12 s of wall time and 201 min 18 s of CPU time. No conversion
   bench gave a value: the edge bench had not finished after 13 minutes at any corner, the
   convert bench after 14, the mismatch samples after 13 and the sar bench after 6. The same
   commit had passed on the machine that set those time-outs, where the conversions took
   7.4 to 9.4 minutes. The time-outs had been taken from the fastest whole run on record,
   so any machine more than half again slower failed every conversion row. A time-out only
   guards against a hung simulation, so each conversion bench's time-out is again half
   again its wall time in the slowest whole sign-off run on record: edge 46, convert 45,
   mismatch 40 and sar 19 minutes. In the same run the planted fault on integrator 2's
   feedback capacitors took most of the faults stage's 1574 s, because it reran the sndr
   row's fifteen sine runs one after another. It now reruns the sndr_forced_offset row,
   one sine run at each of the three corners, which the same slip fails (66.02 dB against
   72 at tt, sine bench on a patched copy of commit 4071236 at tt).

Bench decks run outside signoff drew other mismatch
   Conversion decks copied out of signoff's run folders and run with plain ngspice, for a
   baseline and for the KLU check, read the first sample's supply current as 6.50 uA where
   signoff's own run of the same deck read 8.00 uA. signoff starts ngspice with its own
   .spiceinit (ngbehavior=hsa among others), and without it the kit's mismatch parameters
   draw other values from the same seed. The matched runs agree in both modes. Every
   mismatch comparison above was made between runs of one mode, and a copy that must match
   signoff needs its .spiceinit beside the deck.

Drawn DAC
---------

Bottom-plate tabs too close in a shared channel
   The first layout put the met3 tabs of the two unit columns beside a channel at the same
   height, and DRC found 18 m3.2 errors in KLayout and 144 met3.2 errors in Magic. The two
   columns now drop to their tracks 1 um above and below the unit centre.

Unequal top-plate coupling between groups
   In the first extraction each unit's top plate coupled 4.81 to 5.15 fF to bottom-plate
   wiring, depending on its group, because the met4 straps stopped at the first array row
   and the top-plate bus ran beside the last one. The straps now cross both dummy rows and
   the bus lies above the dummy ring, which brings the spread to 5.09 to 5.16 fF.

Outermost track under the shield
   The array redrawn for element shuffling runs its tracks in met1 under a vss met3 shield
   in each channel. Its first extraction (signoff extract, summed per net, while designing)
   still gave the outermost track of every channel
   about 0.02 fF more coupling to the top plate than the others, because the straps' fringe
   reaches it through the gap beside the plates. The extra unit, a single unit on the last
   track of its channel, read 0.019 fF a unit above groups 0 and 1. A vss guard line now
   runs on each side of the tracks, and every net then couples 5.0788 fF a unit to its top
   plate (the dac bench's extracted netlists at every corner in the CI run of commit 6fa011c).

Units beside the dummy columns
   Without a strap over the dummy columns (signoff extract, while designing), each unit in
   column 0 or 7 coupled 0.023 fF less
   to its top plate than the others, because it missed the fringe from a neighbour's strap.
   Element u4, with four such units, read 0.012 fF a unit below the binary groups. Each
   dummy column now carries a 1 um strap whose inner edge lies where a full strap's would.
   A full 4 um strap evened the units as well but added 125 fF from each top plate to vss,
   where the narrow one adds 62 fF.

Level bench read up to 27,000 LSB
   Two of the dac bench's level lines began with a voltage in their first time slot, so
   their piecewise-linear sources were not increasing in time. Each line now starts at time
   zero.

Level bench at the default reltol
   At reltol = 1e-3 the levels moved by several LSB (14.8 LSB at tt). The dac bench runs at
   reltol = 1e-5, and 1e-6 gave the same levels within 0.1 LSB.

Top plates not back at vcm between levels
   With 0.8 us and then 10 us of sampling the top plates were 0.1 to 0.4 mV off vcm at
   release, which gave 7.5 LSB at slow_cold. The minimum-size vcm switch has a time constant
   of about 0.2 us at tt and 2 us at slow_cold. The bench now samples for 30 us, less than
   the converter's 39 us half period, and 20 us against 10 us at tt agreed within 0.03 LSB.

Comparator latch halfway after the operating point
   In the dac bench the comparator's output latch sat between its states after the
   operating point and drew 18 uA. The bench strobes the comparator once in its first slot,
   which only settles.

Drawn comparator
----------------

Decision 1.8 times slower when drawn
   The extracted cell decides a 1 mV overdrive in 37.8 ns at tt and 46.3 ns at slow_cold,
   against 20.9 and 25.0 ns for the schematic (comparator bench without mismatch, signoff
   sim on commit c544353). With every extracted capacitor taken out of a scratch copy of the
   netlist, run at tt while the cell was drawn, the delay was 22.8 ns,
   and the wiring of latchp and latchn (9.7 fF each, much of it over the n-well of the
   pfets) accounts for about 9 ns of the rest and drainp and drainn (6.9 fF each) for about
   4 ns. A 1.2 um track pitch and a shield between the latch tracks, each tried in the same
   way at tt, left the delay at about 38 ns, so both were taken out again. Inverters beside the centre line would shorten
   the latch tracks, but they were not tried, because the inverters and the SR latch are
   kept at one end, away from the input pair. The decision still
   lands far inside half a strobe period, and the whole converter's timing rows hold on the
   drawn cell.

Drawn integrators
-----------------

Chopper changed inside the kick at the start of phase 1
   The first run of the chopper_step row on the drawn first integrator read -164 uV at
   fast_hot against 21.97, and the schematic read -197 uV there, so the drawing was not the
   cause. The start of phase 1 kicks the OTA's outputs by about 80 mV, and x1 and the
   summing nodes follow it for a few hundred nanoseconds. The chopper latch opened with
   phase 1, so the chopper changed state while current still flowed through the input
   chopper into the storage capacitors, and the charge in transit was left on the wrong
   side. The step had the same sign in both directions, so the + - - + sequence did not
   cancel it (about 0.9 LSB of F a conversion at fast_hot). On copies of the ota1 deck of
   commit 5ad3579 at fast_hot a change 8 ns before phase 1 read 0.9 uV, and 20, 50, 100, 200 and 500 ns into
   phase 1 read 62, 45, 19, 3.2 and 0.01 uV. The extracted cell settles more slowly at
   slow_cold, where 1, 2 and 4 us read 89, 9.7 and 0.04 uV. The drivers now open the
   chopper latch several microseconds into phase 1 through a slow enable, the ota1 bench
   changes the chopper 2.5 us into phase 1, and the chop_after_phase2 row holds the drivers
   to at least 2.6 us after x opens. The row then read -0.11, 3.19 and -0.17 uV extracted at
   tt, slow_cold and fast_hot, and the schematic 0.002, 0.57 and 0.0001 uV (``signoff run
   signoff/narzoom_integrator1.toml --only spec`` and ``signoff sim signoff/narzoom.toml
   ota1 --samples 0`` on commit b92f964).

Slow enable shorter in the converter than alone
   The first slow enable, four long pfets into five MIM units, rose 2.9 us after phase 1 in
   a standalone transient with the fast_hot models, but the convert bench at fast_hot read
   only 1.66 us from x opening to the chopper's change, against the 2.6 us that the row
   asks. The cause in the converter was not found. Eight pfets in series read 6.3 us alone
   and 4.08 us in the convert bench at fast_hot, with every code within 1 LSB of the ideal
   (working tree of commit 792b071, both integrators extracted).

Slow enable drew 0.6 uA
   The first slow enable read its ramp with a minimum inverter, which conducted through
   the microseconds of the ramp and drew 0.64 uA at ff, 1.9 V and 100 C in a standalone
   transient. An inverter of l = 4 devices in its place brought it to 50 nA.

Magic's DRC crashed on the first integrator
   Magic's full DRC segfaulted in about a third of runs on the first drawing of the first integrator
   (10 of 30 runs of the script that signoff writes). In drcTile the list of wide met3
   rectangles that the met3.3d rule fills is cleared only once a pass, and the capm.11 check
   (met3 to MIM spacing) later reads its rectangles from that stale list whenever it is not
   empty, with a count from its own list. Each capacitor column's bottom plates were one
   met3 strip along the whole column, which split the MIM plane into up to 20 tiles beside
   one edge, so the check read past the list's 8 entries into the heap. Each unit now has
   its own bottom plate, joined to the next by a 6 um met3 neck under the top-plate strap,
   and 100 runs in a row finished with no crash and no read past the list. The DAC and the
   second integrator still make reads inside the list's 8 entries, as they always have,
   and never crashed in 20 runs each. Those reads can make capm.11 look at the wrong area,
   so the capm.11 result on a MIM array rests on KLayout's DRC as much as on Magic's.

Step read at the default tolerance
   At the default reltol the chopper step read 26.8 uV on the schematic at tt, at 1e-4
   9.3 uV, at 1e-5 6.4 uV and at 1e-6 6.2 uV. The ota1 bench reads the step in a second
   transient at reltol = 1e-6 after every other figure, which keeps the default tolerance.

Extracted chopper step off by a variable name
   ngspice read ``$cycle-0.02`` as a variable named ``cycle-0.02``, so every step
   measurement failed in the first run. The bench writes ``$cycle - 0.02``.

Layout rules met on the way
   The tap strips' contacts sat off the 5 nm grid (licon.2, licon.3, ct.1, mcon.2), a riser
   ended at its last via3's centre (m4.3_a), the wide cascodes of the first integrator's OTA
   lay more than 15 um from a tap (LU.2, LU.3), a 0.3 um met2 join between a via2 and a
   via1 made a notch (m2.2), the via stacks' met3 pads were under the minimum area (m3.6),
   and met3 hops between the first integrator's capacitor columns came too close to the MIM
   plates (capm.2b_a, capm.11). Each was found by the configurations' DRC while the blocks
   were drawn and mended in the scripts: the contacts and parts snapped, the riser
   extended 0.2 um past its via, tap strips between the mirror rows and the cascodes, 0.4
   um joins, 0.42 x 0.6 um met3 pads, and the risers passing the higher buses in met1.

Summing-node ports moved to the DAC's top edge
   With sp and sn run from the x switches to the middle of the DAC's top edge, the first
   route 2 um above the top bus raised the sp to tp coupling from 0.33 to 1.81 fF. A gap of
   4 um, an earlier jog away from tp's riser and the tp spine narrowed to 0.6 um where it
   crosses the run brought it to 1.05 fF (``signoff extract signoff/narzoom_dac.toml dac``).
   tp's spine still crosses the sp run once, because tp wraps the array's left side and top
   and meets the switch strip beside the x switch. Each summing node now carries about
   28.6 fF, most of it 26 fF of met3 to the substrate, against 2.3 fF before. The
   dac_level_error row read 1.259, 0.406 and 1.793 LSB before and after.

Stale fault patches
   The DAC's wrong-track patch still pointed at line 311 of the script when its target had
   moved to line 168, and it applied only at an offset. The output-chopper fault on the
   first integrator no longer applied once the schematic's wire estimates were gone. Both
   make the same change as before with their line numbers and context refreshed.

Cost of the drawn integrators
   The 30-cycle scratch run of the edge deck at tt, run side by side on commit b92f964 with
   and without the layout keys of both integrators, took 15,294 and 15,485 timepoints and
   156.3 and 200.9 CPU seconds of transient analysis: 1.2 % more timepoints and 28 % more
   CPU time. The extracted cores bring 2,066 wiring capacitors and 238 dummy MIM units
   shorted to vss into the converter's netlist. Without the keys the same scratch run had
   already grown from the 13,881 timepoints of the drawn comparator's price to 15,294 with
   the slow chopper enable and the DAC's new summing-node route, which were not priced apart.

CI time with the drawn integrators
   The clean-clone CI run of commit 71f5919, the first with both integrators extracted in
   the converter, took 74 min 54 s of wall time and 425 min 18 s of CPU time, and ended
   SIGNOFF FAIL on two planted faults (next note). The narzoom configuration's rows took 3037 s. A whole
   conversion took 62,513 to 72,357 timepoints and 1,287 to 1,785 CPU seconds of transient
   analysis with the rest of CI beside it, and the conversion benches took 21.6 to 29.8
   (edge), 23.4 to 27.8 (convert), 24.5 (mismatch) and 10.7 to 12.3 (sar) minutes of wall
   time, so the slowest, the edge conversion at slow_cold, used 65 % of its 46-minute
   time-out. That is just under the 30.3 minutes of the slowest run on record, so the
   time-outs stay. A machine twice as slow would now miss them, and the ota1 bench's second
   transient for the chopper step, which every run of that bench makes (ten mismatch
   samples and the two planted faults on it included), adds about a minute and a half to
   each. Moving the step into a deck of its own that only the first integrator's row runs
   is the first lever, and it was not tried in this change.

Planted faults that no longer reached the drawn first integrator
   In the same run the faults ota1_cascode_on_wrong_bias and ota1_output_chopper_uncrossed
   were not caught, because each patched only cells/integrator1.spice, and with the layout
   key every bench simulates the cell extracted from the drawing. The output-chopper slip
   now crosses the same pair in the drawing's switch table too, so LVS still matches and
   the extracted cell carries it: the ota1 bench at tt then read a mean residual of the two
   chopper states of 0.14 V against 7.3 uV (working tree after commit 71f5919, outside CI).
   The cascode slip needs the OTA drawing's cascode gate net as an argument, because one
   function draws both integrators' OTAs, so it stands on the pending list.

Model
-----

First sine record read 34 dB
   The model holds x1 and x2 to the swing that the ota benches measure. The first swing
   figure drove the open copy 25 mV either way, but that copy closes on itself through
   1 Gohm at DC, so its output followed the drive and read 50 mV. Held there, x1 lost the
   loop and the sine bench read 34.1 dB (``signoff sim`` of the sine bench at tt on the
   working tree before commit 73d1e51, as are the other figures of this note and the next). The benches now ask the open copy for 1.6 V
   of differential output either way and read where it stops (1.59 V for OTA1 at tt), and
   the sine read 69.0 dB.

Frozen auto-zero noise read 208 uV
   The first noise deck integrated v(gp,gn) and v(sp,sn) apart, each from 0.03 Hz, which
   gave 153 and 141 uV and a frozen error of 208 uV (sine bench, tt, 69.0 dB). The storage
   capacitors hold v(sp) - v(gp), whose two terms are strongly correlated, and the OTA's
   noise below the conversion rate, mostly flicker, is the same at auto-zero and through the
   conversion that follows, so auto-zero removes it. The deck now reads the noise of
   v(sp) - v(gp) on both sides through unit-gain sources, from the conversion rate
   (130.6 Hz) upwards. It gives 74.9 uV at tt, near the plan's 79 uV, and the sine bench at
   tt then read 77.1 dB without mismatch and 75.1 to 76.6 dB over five mismatch samples.

Model DC runs took each input one conversion late
   The model's testbench moved to the next DC input when it saw valid at a rising edge,
   which comes after the DAC has sampled cycle 0, so the SAR pass converted the previous
   input and the fine pass the new one, and five of six codes were wrong (a scratch run of
   six DC inputs with ideal parameters, before commit 73d1e51). The testbench now
   records the result and moves to the next input at the falling edge of cycle 0, where
   valid and dout are already up, ahead of the sampling edge.

Logic fault not credited against the controller bench
   The planted window-clamp fault raised the controller bench's failed checks from 1 to 8 (a
   scratch ``signoff run --only faults`` before commit 73d1e51), but signoff credits a fault
   only against a row that passes without it, and the
   logic_bench row carries the over_range miss at exactly -1.2 V. The bench now prints the
   failed checks of each case as well, and the project's row logic_window holds the
   sar_codes case, which checks the SAR code and the window levels at 128 inputs, to zero.
   The fault is caught there, with 3 failed checks in the CI run of commit 73d1e51.

Parameter script found no second integrator
   The parameter script first looked for integrator 2's summing nodes inside its core, but
   the wrapper joins the core's gp and gn itself, so they carry the wrapper's names, and the
   first sine run stopped with "cint2_p is 0". The script now names them at the wrapper.

Reset test miscounted valid pulses
   The reset testbench sampled valid at the rising edge, where it races the controller's own
   update, and counted pulses that were not there. It counts valid at the falling edge.

FFT known answers move with the sine's phase
   The quantiser's own noise inside a spur's window-wide group moves the quantised -90 dBc
   spur case between 89.28 and 90.56 dB over 60 sine phases, and 8 of them fall outside
   90 +- 0.5 dB. The 144 uV noise case reads 71.58 to 72.24 dB over 50 noise seeds, 5 of them
   outside 71.9 +- 0.3 dB (scratch scans outside the project). Both tests fix the phase at
   1 rad and the seed at 1, and an unquantised spur reads 90.000 dB at, a quarter and half a
   bin off a bin centre, so the method itself is held to 0.01 dB.

Controller flow
---------------

chop_en left out of the flow's input budget
   The flow's constraints listed the inputs by name (rst_n, test_mode and dec), so the new
   input chop_en got no input delay and no driving cell and was not timed as an input. The
   list was found short by reading the constraints when chop_en was added, before any flow
   run. It now names chop_en, and the flow bench times it like the other inputs.

Hold missed on the reset after the clock tree
   In the first flow run (scratch, before commit 73d1e51), two endpoints missed hold right
   after the tree, the worst by 0.456 ns on the reset pin of the release synchroniser, because rst_n has a minimum input delay of zero from the mean
   clock arrival. The flow skips its own repair after the tree, as the sign-off notes advise,
   and flow/post_cts.tcl reads the SDC again and repairs timing, which added one hold buffer.

Empty antenna report read as clean
   The detailed router's antenna log is empty when there is no violation, so a missing count
   would read as zero. The flow bench runs check_antennas on the routed design itself and
   fails unless its log gives exactly one net count and one pin count.

No typical power from the flow
   With CORNERS = slow fast the flow's power report covers those two corners only. The flow
   bench reads the routed design and its parasitics in its own one-corner session with the
   typical Liberty and reports the power there.

Benches
-------

OTA benches wired to the binary DAC
   The ota1 and ota2 benches place the DAC with its port list, and the first convert run on
   the shuffled circuit (tt, schematic DAC, while designing) lost its model figures, because
   the model's block simulation of the ota1 bench still wired seven binary groups and
   ngspice failed on it. Both benches now set the same levels on the new legs, level 33
   (group 0 and u0 to u3) in the running copy and level 32 (u0 to u3) in the open-loop copy.

The dac bench's post script could not read the corner's models
   The first segment printout simulated the MIM values with an op through the header that
   signoff names to a post script, and the file was gone by the time the post script ran.
   The deck now writes the value of one unit at the corner, and the post script reads it
   beside the extracted wiring.

Auto-zero residual blind to a broken auto-zero
   The ota1 bench took its operating point with the auto-zero switches closed, and even with
   them tied open the off-state leakage let the operating point zero the storage capacitors.
   The residual then failed only one sample of ten with a broken auto-zero (ota1 bench, tt,
   10 samples, scratch copy with the switches tied open). The bench now starts each storage
   node 5 mV off, so the auto-zero phase itself must remove it. The same scratch copy then
   failed six samples of ten, up to 431 uV, and the nominal run read -120 uV, against 6.3 uV
   at most with the auto-zero working (ota1 bench, tt, 10 samples).

Bias check read a vector that was gone
   The first bias-fed ota1 bench checked its bias current after an op, which switches
   ngspice's current plot, so every corner failed with "vector ibavg is not available". The
   transient figures are now checked before the op.

A planted fault crashed the bench
   Moving OTA1's nfet output cascode gates to vbn made the ota1 bench exit with an error at
   every corner, and a crash is no catch. The planted fault moves the pfet cascode gates to
   ib instead, which lowers the gain to 62 dB at every corner.
