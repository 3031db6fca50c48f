# narzoom

narzoom is a 15-bit zoom incremental ADC macro in SKY130 for the on-die telemetry of a server processor. It digitises a differential input of up to ±1.2 V from 1.7 to 1.9 V and 0 to 100 C, 130 conversions a second from a 12.8 kHz clock. A 6-bit SAR pass on a shared MIM capacitor DAC finds the coarse code k, then a second-order CIFB incremental pass of 90 cycles resolves 11 bits across a window of four coarse LSBs around it, so Dout = (k − 2)·512 + F. The analog core is hand-written SPICE on the kit's devices, and the controller is synthesisable SystemVerilog that runs in ngspice through d_cosim with Verilator.

```
 vinp,vinn ──► DAC (2 x 64 MIM units, switches) ──┬──► integrator 1 (OTA1) ──► integrator 2 (OTA2) ──┐
                      ▲ level select              └──► comparator mux ◄────────────────────────────┘
                      │                                      │
 clk ──► phase generator ──► switch drivers ◄── decision latch ◄┘
                                  ▲                    │
 bias (constant-gm) ──► OTAs      └── controller (SystemVerilog) ──► dout, valid, test_out
```

## Results

These figures come from `signoff run signoff/narzoom.toml` and `signoff run signoff/narzoom_dac.toml` on 2026-12-21, run on a clone of commit f1245d4 with this commit's circuit and bench changes applied (high-threshold logic pfets in the drivers and the phase generator, KLU in the conversion decks). The verdicts were SIGNOFF OPEN for narzoom, whose open items are all on the pending list, and SIGNOFF PASS for narzoom_dac. The rows marked "extracted" in the DAC column ran on the drawn and extracted DAC, and these include every whole-converter row. The other blocks are schematics without wire loads, and no figure comes from the model, which is not built yet.

| row | limit | worst | where | DAC |
|---|---|---|---|---|
| DC code error, three inputs inside ±1.1 V | at most 32 LSB | 2 LSB | tt | extracted |
| code error beside a coarse transition | at most 64 LSB | 0 | tt, slow_cold, fast_hot | extracted |
| SAR code error in test mode | at most 1 coarse LSB | 0 | tt, slow_cold, fast_hot | extracted |
| supply current | at most 25 uA | 5.87 uA | tt | extracted |
| DC code error under mismatch, two samples | at most 32 LSB | 1 LSB | tt | extracted |
| DAC level error, 65 levels | at most 8 LSB | 2.50 LSB | fast_hot | extracted |
| OTA1 DC gain | at least 72 dB | 86.00 dB | slow_cold | |
| OTA2 DC gain | at least 72 dB | 84.74 dB | slow_cold | |
| CMFB 1 phase margin | at least 50 deg | 90.6 deg | fast_hot | |
| CMFB 2 phase margin | at least 50 deg | 87.9 deg | fast_hot | |
| integrator 1 loop phase margin | at least 60 deg | 91.4 deg | fast_hot | |
| integrator 2 loop phase margin | at least 60 deg | 89.0 deg | fast_hot | |
| bias start-up | at most 100 us | 1.74 us | slow_cold | |
| comparator offset sigma, 30 samples | at most 8 mV | 2.48 mV | tt | |
| auto-zero residual, ten samples | at most 73 uV | 6.31 uV | tt | |
| model SNDR, model agreement, controller bench, reset test, flow | | not measured | pending | |

The convert bench also ran its three inputs at slow_cold and fast_hot, where no row judges them: the codes were 4764, 16666 and 29183 at slow_cold and 4764, 16665 and 29182 at fast_hot, against ideal codes of 4764, 16667 and 29183. The supply current was 5.64 uA at slow_cold and 7.04 uA at fast_hot, and each reference delivered 0.061 to 0.077 uA. The drawn DAC measures 296.6 x 163.0 um (48,340 um2), and extraction adds 2,637 fF of wiring capacitance. Its level error was 1.86 LSB at tt and 0.93 LSB at slow_cold, and the worst level was always the top one. A transistor conversion took 51,800 to 58,700 timepoints and 25 to 30 CPU minutes under the run's full load. The narzoom run took 42 minutes on 8 cores, and each conversion ran 25 to 30 minutes of wall time.

Crossings of the supply, temperature and passive ranges outside the sign-off corners are in doc/crossings.rst.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, shared by the analog core and the controller |
| vinp, vinn | analog in | differential input, 0.3 to 1.5 V each, common mode 0.9 V, accurate within ±1.18 V |
| vrefp, vrefn, vcm | analog in | 1.5 V, 0.3 V and 0.9 V from the board |
| clk | in | 12.8 kHz, 50 % duty |
| rst_n | in | asynchronous reset, active low; hold it for at least twelve cycles after power-up while the CMFB loops settle |
| test_mode | in | selects the test output |
| dout[14:0] | out | last result, held for a whole conversion |
| valid | out | high for one cycle at the end of every conversion |
| test_out | out | in test mode, the six SAR decisions MSB first in the second half of cycles 1 to 6, then the 90-bit bitstream in cycles 8 to 97; low otherwise |

A conversion takes 98 cycles: the sample and auto-zero in cycle 0, the SAR search in cycles 1 to 6, the window set-up in cycle 7 and the fine pass in cycles 8 to 97. The next conversion starts at once. The first starts at the third rising edge of clk after rst_n is released.

## Use

The project needs `signoff`, the sign-off command installed on this machine, and the tools that it drives (ngspice with XSPICE, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`). Only a run whose last line reads `SIGNOFF PASS` is signed off. Items not met yet are listed in `signoff/pending`, which every run prints.

To build the controller and the DAC layout and run one conversion at the typical corner, which prints the code (`code_1`) beside the ideal one:

    make && signoff sim signoff/narzoom.toml edge --corner tt

`make` writes the DAC's GDS to build/gds/dac.gds with gdstk, which `requirements.txt` pins. The DAC alone, with DRC, LVS, extraction and its level bench, signs off with `signoff run signoff/narzoom_dac.toml`. `make picture` redraws doc/dac_layout.png from the GDS with KLayout's Python module, and `make crossings` runs the block benches at the crossings.

To run the tests, the sign-off of every configuration in `signoff/` and print the open items:

    make check

`.ci/run` installs what the checks use and then runs `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one analog block a file: dac, drivers, phases, integrator1, integrator2, comparator, bias, and the top narzoom |
| rtl | the controller, its d_cosim wrapper and the loop constants |
| benches | ngspice benches under the names that the limits use, and their measurement scripts |
| layout | the gdstk script that draws the DAC, and the script that renders its picture |
| signoff | the two configurations (the whole converter, and the drawn DAC alone), their locked limits and the pending list |
| crossings | the configuration that runs the block benches at the crossings of the specification's ranges |
| tests | pytest tests of the measurement code and the controller, test cases and planted faults |
| tools | the gm/ID table generator and the loop-constant generator |
| doc | the design review, the design failures, the crossing results and the DAC layout picture |
