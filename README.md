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

These figures come from the sign-off run that `.ci/run` made on a clean clone of commit 8c96c0b on 2026-12-20 (`signoff run signoff/narzoom.toml`, verdict SIGNOFF OPEN). Every figure comes from the schematic with estimated wire loads, on transistors with the controller in d_cosim where the whole converter runs. No block is drawn yet, and no figure comes from the model, which is not built yet.

| row | limit | worst | where |
|---|---|---|---|
| DC code error, three inputs inside ±1.1 V | at most 32 LSB | 1 LSB | tt |
| code error beside a coarse transition | at most 64 LSB | 1 LSB | tt, slow_cold, fast_hot |
| SAR code error in test mode | at most 1 coarse LSB | 0 | tt, slow_cold, fast_hot |
| supply current | at most 25 uA | 5.89 uA | tt |
| OTA1 DC gain | at least 72 dB | 86.05 dB | fast_hot |
| OTA2 DC gain | at least 72 dB | 84.90 dB | slow_cold |
| CMFB 1 phase margin | at least 50 deg | 90.4 deg | fast_hot |
| CMFB 2 phase margin | at least 50 deg | 87.8 deg | fast_hot |
| integrator 1 loop phase margin | at least 60 deg | 91.1 deg | fast_hot |
| integrator 2 loop phase margin | at least 60 deg | 88.9 deg | fast_hot |
| bias start-up | at most 100 us | 1.74 us | slow_cold |
| comparator offset sigma, 30 samples | at most 8 mV | 2.48 mV | tt |
| DC code error under mismatch, two samples | at most 32 LSB | 2 LSB | tt |
| model SNDR, model agreement, controller bench, reset test, flow | | not measured | pending |

The convert bench also ran its three inputs at slow_cold and fast_hot in the same run, where no row judges them yet: every code landed within 1 LSB of ideal. The reference current was 0.065 uA from each reference at typical. The run took 38 min 41 s on 8 cores, over the 30-minute aim, because a transistor conversion takes 23 to 28 CPU minutes on a fully loaded machine and the run makes fourteen of them.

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

To build the controller and run one conversion at the typical corner, which prints the code (`code_1`) beside the ideal one:

    make && signoff sim signoff/narzoom.toml edge --corner tt

To run the tests, the sign-off of every configuration in `signoff/` and print the open items:

    make check

`.ci/run` installs what the checks use and then runs `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one analog block a file: dac, drivers, phases, integrator1, integrator2, comparator, bias, and the top narzoom |
| rtl | the controller, its d_cosim wrapper and the loop constants |
| benches | ngspice benches under the names that the limits use, and their measurement scripts |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests of the measurement code and the controller |
| tools | the gm/ID table generator and the loop-constant generator |
| doc | the design review and the design failures |
