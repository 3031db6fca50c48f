* narzoom converter fixture
.include $ROOT/cells/narzoom.spice

.param period={1/12.8e3}
.param start={14.5*period}

* supply through the package, with board decoupling
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Cboard vdd 0 100n

* references and common mode from the board, each through its trace and a decoupler
Vrefp_src vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Crefp vrefp 0 10n
Vrefn_src vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10
Crefn vrefn 0 10n
Vvcm_src vcm_src 0 {vcm}
Rvcm vcm_src vcm 10
Cvcm vcm 0 10n

* input front end, 1 kohm a side
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* clock, reset, test mode, chop and shuffling enables from the host through 100 ohm, the clock with 5 ns edges
Vclock clk_src 0 pulse(0 {vdd} {period/2} 5n 5n {period/2 - 5n} {period})
Rclock clk_src clk 100
Rreset rst_src rst_n 100
Rmode test_mode_src test_mode 100
Rchop chop_en_src chop_en 100
Rdem dem_en_src dem_en 100

* breakpoint where the clock crosses the bridge threshold
* Without it the comparator's SR latch took the cycle's coming decision in the first step
* after a few rising clock edges (fine cycles 45 and 86 in every conversion), about 30 ns
* before the comparator fired and while phase 2 was still high. With a timepoint on the
* crossing it changes only when the comparator fires.
Vedge edge 0 pulse(0 1 {period/2 + 2.5n} 1n 1n {period/2} {period})
Redge edge 0 1k

* controller in d_cosim, bridged both ways
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model controller d_cosim(simulation="$ROOT/build/cosim/narzoom_cosim.so")
Alogic [clk rst_n test_mode dec chop_en dem_en] [clk_d rst_d mode_d dec_d chop_en_d dem_en_d] to_logic
Actrl [dem_en_d chop_en_d dec_d mode_d rst_d clk_d] [uh6_d uh5_d uh4_d uh3_d uh2_d uh1_d uh0_d
+ ul6_d ul5_d ul4_d ul3_d ul2_d ul1_d ul0_d chop_d test_out_d valid_d d14_d d13_d d12_d d11_d
+ d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d hi6_d hi5_d hi4_d hi3_d hi2_d hi1_d
+ hi0_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d az_d fine_d sar_d samp_d] controller

* Only the lines that the core reads are bridged back to volts, and the result bits for the
* readout. lo and hi bits 3 to 5 stay digital, because the upper elements take their place.
Avolts [uh6_d uh5_d uh4_d uh3_d uh2_d uh1_d uh0_d ul6_d ul5_d ul4_d ul3_d ul2_d ul1_d ul0_d
+ chop_d test_out_d valid_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d
+ d3_d d2_d d1_d d0_d hi6_d hi2_d hi1_d hi0_d lo6_d lo2_d lo1_d lo0_d az_d fine_d sar_d samp_d]
+ [uh6 uh5 uh4 uh3 uh2 uh1 uh0 ul6 ul5 ul4 ul3 ul2 ul1 ul0 chop test_out valid d14 d13 d12 d11 d10 d9 d8 d7 d6
+ d5 d4 d3 d2 d1 d0 hi6 hi2 hi1 hi0 lo6 lo2 lo1 lo0 az fine sar samp]
+ to_volts

* host loads on the outputs
Cvalid valid 0 50f
Ctest test_out 0 50f

* converter core
Xcore vdd 0 vinp vinn vrefp vrefn vcm clk samp sar fine az
+ lo0 lo1 lo2 lo6 hi0 hi1 hi2 hi6 ul0 ul1 ul2 ul3 ul4 ul5 ul6 uh0 uh1 uh2 uh3 uh4 uh5 uh6 dec chop
+ narzoom
