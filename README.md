# narzoom

narzoom is a 15-bit zoom incremental ADC macro in SKY130 for the on-die telemetry of a server processor. It digitises a differential input of up to ±1.2 V from 1.7 to 1.9 V and 0 to 100 C, 130 conversions a second from a 12.8 kHz clock. A 6-bit SAR pass on a shared MIM capacitor DAC finds the coarse code k, then a second-order CIFB incremental pass of 90 cycles resolves 11 bits across a window of four coarse LSBs around it, so Dout = (k − 2)·512 + F. The first integrator is auto-zeroed at the start of each conversion and chopped in the sequence + − − + through the fine pass, so the error that auto-zero leaves behind cancels in F. The chopper is on while the input chop_en is high, which is normal operation. Each side of the DAC holds seven equal upper elements of 8 units beside binary groups of 1, 2 and 4 units, and while the input dem_en is high the fine pass takes the elements of each level in turn from a pointer (data-weighted averaging), so their mismatch is shaped out of the code. The analog core is hand-written SPICE on the kit's devices, and the controller is synthesisable SystemVerilog that runs in ngspice through d_cosim with Verilator.

```
 vinp,vinn ──► DAC (2 x 64 MIM units, switches) ──┬──► integrator 1 (OTA1) ──► integrator 2 (OTA2) ──┐
                      ▲ levels, element vectors   └──► comparator mux ◄────────────────────────────┘
                      │                                      │
 clk ──► phase generator ──► switch drivers ◄── decision latch ◄┘
                                  ▲                    │
 bias (constant-gm) ──► OTAs      └── controller (SystemVerilog) ──► dout, valid, test_out
```

## Quick start

Build everything, then convert an input on the real-number model with ideal parameters, which prints the code beside the ideal one in well under a second:

    make
    make convert VIN=0.25

`make convert VIN="0.25 -0.8" PARAMS=file` converts several inputs, with a parameter file that a sine or convert bench wrote from its block simulations. One conversion on transistors, with the drawn DAC, comparator and integrators extracted, prints `code_1` beside `ideal_1`. The edge bench took 21.6 to 29.8 minutes of wall time at each corner in the CI run of commit 71f5919, with the rest of CI running beside it:

    signoff sim signoff/narzoom.toml edge --corner tt

## Results

These figures come from the CI run of commit 71f5919 on a clean clone, on 2026-12-22. It passed its tests (210 passed, 2 listed misses), and every row of narzoom was met but the open one on the pending list, in 74 min 54 s of wall time and 425 min 18 s of CPU time. It ended SIGNOFF FAIL, because two planted faults patched only the first integrator's schematic, which the converter no longer simulates, and the configurations after narzoom did not run. The failure notes give the mending. The rows of the four drawn blocks' own configurations come from `signoff run` of each on a clean clone of commit a7d7df7, outside CI, where all four ended SIGNOFF PASS. Every row ran with chop_en and dem_en high, except the ones that name either of them low. Rows marked transistors ran with the drawn DAC, comparator and both integrators extracted and the bias, the phase generator and the switch drivers as their schematics. Rows marked model ran on parameters from block simulations at the same corner, with the DAC's and both integrators' capacitances, both OTAs' gains and swings, and the comparator's offsets and input capacitance from their extracted netlists. Rows marked extracted OTAs ran the ota1 and ota2 benches on the extracted integrators, fed by the bias schematic. Drawn DAC, drawn comparator, drawn integrator 1 and drawn integrator 2 mark a block's own configuration, where that block alone is extracted. doc/datasheet.rst has every corner, the noise estimates and the plots.

| row | limit | worst | where | from |
|---|---|---|---|---|
| SNDR, 1.62 Vpp 0.49 Hz sine, five mismatch samples a corner | at least 72 dB | 85.12 dB | fast_hot | model |
| the same with chop_en low | at least 72 dB | 75.59 dB | fast_hot | model |
| the same with dem_en low | at least 72 dB | 84.04 dB | fast_hot | model |
| the same with the kit's older MIM mismatch model added, stretch | at least 72 dB | 75.10 dB | fast_hot | model |
| SNDR with the comparator offset forced to ±24 mV | at least 72 dB | 85.64 dB | fast_hot | model |
| SNDR stretch, without mismatch | at least 78 dB | 86.05 dB | fast_hot | model |
| SFDR stretch, without mismatch | at least 86 dB | 102.6 dB | fast_hot | model |
| model against transistors, three DC inputs, noise off | at most 8 LSB | 1 LSB | slow_cold | model, transistors |
| DC code error, three inputs inside ±1.1 V | at most 32 LSB | 1 LSB | tt | transistors |
| code error beside a coarse transition | at most 64 LSB | 0 | every corner | transistors |
| SAR code error in test mode | at most 1 coarse LSB | 0 | every corner | transistors |
| DC code error under mismatch, two samples | at most 32 LSB | 2 LSB | tt | transistors |
| supply current | at most 25 uA | 5.94 uA | tt | transistors |
| time from x opening at the end of phase 2 to a change of the chopper | at least 2600 ns | 4080 ns | fast_hot | transistors |
| time from the last move of a leg's selected bit to the start of phase 2 | at least 0 ns | 24.89 ns | fast_hot | transistors |
| DAC level error, 65 levels | at most 8 LSB | 1.79 LSB | fast_hot | drawn DAC |
| OTA1 and OTA2 DC gain | at least 72 dB | 85.7 and 84.6 dB | slow_cold | extracted OTAs |
| CMFB phase margins | at least 50 deg | 87.3 deg | fast_hot | extracted OTAs |
| integrator loop phase margins, chopper switches in the loop | at least 60 deg | 87.4 deg | fast_hot | extracted OTAs |
| the second integrator's loop margin in its own configuration | at least 60 deg | 87.4 deg | fast_hot | drawn integrator 2 |
| step of x1 across a change of the chopper, mean of both directions | at most 21.97 uV | 3.13 uV | slow_cold | drawn integrator 1 |
| bias start-up | at most 100 us | 1.74 us | slow_cold | schematic |
| comparator offset sigma, 30 samples | at most 8 mV | 2.45 mV | tt | drawn comparator |
| the same in the drawn comparator's own configuration | at most 8 mV | 2.45 mV | tt | drawn comparator |
| auto-zero residual, chopper in its + state, ten samples | at most 73 uV | 7.96 uV | tt | extracted OTAs |
| mean auto-zero residual of the two chopper states, ten samples | at most 7.3 uV | 0.52 uV | tt | extracted OTAs |
| controller bench around the model, failed checks | 0 | 1 of 291,079, not met | | RTL |
| upper element vectors in the same bench, failed checks | 0 | 0 of 71,223 | | RTL |
| reset test, unknown outputs | 0 | 0 | | RTL |
| routed controller, violations | 0 | 0 | | layout |
| routed controller, hold slack at the slow and fast corners | at least 0 | 0.276 and 0.097 ns | | layout |

The one open row is the controller bench's check at exactly −1.2 V, where it expects code 0 and reads 1 with the model's ideal parameters. The pending list gives its attempts. Noise figures and every SNDR are estimates from .noise and kT/C, because ngspice has no periodic noise analysis. The controller's own current, 0.82 uA from the routed flow's power at 12.8 kHz, is not in the transistor figure. Crossings of the supply, temperature and passive ranges are in doc/crossings.rst.

## Use

The project needs `signoff`, the sign-off command installed on this machine, and the tools that it drives (ngspice with XSPICE, Verilator, Icarus Verilog, the stock OpenROAD flow under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`). Only a run whose last line reads `SIGNOFF PASS` is signed off. Items not met yet are listed in `signoff/pending`, which every run prints.

`make` builds the gm/ID tables, the controller for d_cosim, the model with the controller under Verilator, and the GDS of the four drawn blocks (build/gds/dac.gds, comparator.gds, integrator1.gds and integrator2.gds, drawn with gdstk, which `requirements.txt` pins). Each signs off alone with DRC, LVS, extraction and its own bench: `signoff run signoff/narzoom_dac.toml`, `narzoom_comparator.toml`, `narzoom_integrator1.toml` and `narzoom_integrator2.toml`.

To run the tests, the sign-off of every configuration in `signoff/` and print the open items:

    make check

`.ci/run` installs what the checks use and then runs `make check`.

Other targets:

| target | what it does |
|---|---|
| `make records` | the long model records (a ramp for DNL and INL, a long sine, the older capacitor mismatch model) and two transistor conversions outside CI, one at +1.19 V and the edge bench's input with chop_en low |
| `make plots PLOT_RUN=folder PLOT_LABEL=name` | redraws the datasheet's plots from a sign-off run's output folder |
| `make flow` and `make controller-picture` | the controller through the stock OpenROAD flow, and its layout picture |
| `make picture` | redraws the layout pictures of the four drawn blocks in doc/ from the GDS with KLayout's Python module |
| `make crossings` | the block benches at the crossings of the specification's ranges |

## Layout of the repository

| folder | contents |
|---|---|
| cells | one analog block a file: dac, drivers, phases, integrator1, integrator2, comparator, bias, and the top narzoom |
| rtl | the controller, its d_cosim wrapper and the loop constants |
| model | the real-number model of the analog core and the testbench that runs it with the controller |
| flow | the script, configuration and constraints of the controller's OpenROAD flow |
| benches | ngspice benches under the names that the limits use, the Python benches and the scripts that read the decks' outputs |
| analysis | the measurement library that the benches, the tests and the plots share: code readout, the FFT, runs of the model, the model's parameters from block simulations and the parser of the controller bench's log |
| layout | the gdstk scripts that draw the DAC, the comparator and both integrators, the folded-cascode OTA that both integrator scripts place, their shared drawing helpers, and the scripts that render the drawn blocks' and the controller's pictures |
| signoff | the five configurations (the whole converter, and the drawn DAC, comparator, first integrator and second integrator alone), their locked limits, the locked corners of the blocks still to be drawn, and the pending list |
| crossings | the configuration that runs the block benches at the crossings of the specification's ranges |
| records | the configuration of the long records outside CI |
| tests | pytest tests of the measurement code, the model and the controller, the controller's testbenches, test cases and planted faults |
| tools | the gm/ID table generator and the loop-constant generator |
| doc | the datasheet with its plots and their generator, the design review, the design failures and the crossing results |
