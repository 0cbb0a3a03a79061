# Two consecutive conversions

## On the drawn core

Made with `make two-conversions` (`signoff sim signoff/ph_adc.toml two_conversions --corner tt --out build/two_conv`) on the working tree that followed commit 916697c, with the whole-circuit settings of benches/whole_circuit.inc as committed after it (KLU, reltol 1e-4, trtol 50, a PWL clock with 0.5 ns edges and every corner written out). v2i, strings and dac are simulated from their extraction, and the other blocks from the schematic.

The electrode sits at pH 5 (1.0191 V at 27 C), where the ideal loop's state at the end of a conversion would make the comparator decide 1 on the edge that starts the next period 0. Any steered DAC current left on the summing node during that reset would change the second conversion's starting state and code.

| Conversion | Code | Error (mV) | x1 - vcm when reset falls (mV) | Peak x1 (V) | Peak x2 (V) |
|---|---|---|---|---|---|
| First | 4699 | 0.025 | 0.768 | 0.251 | 0.229 |
| Second | 4699 | 0.025 | 0.776 | 0.251 | 0.229 |

Both conversions give the same code, and their starting states differ by 8 uV, so no steered current reaches integrator 1 in period 0.

An earlier run of the same command, with the clock as a pulse source and the same tolerances, gave 4699 and 4703. The pulse source had dropped the corner at the end of some clock edges, where the conversion runs of runs/cpu_time.md showed the comparator deciding against its input. That run is superseded by the one above.

## On the schematic, before the converter change of the first landing

Made with `make two-conversions` (`signoff sim signoff/ph_adc.toml two_conversions --corner tt --out build/two_conv`) on the working tree that followed commit d59460f, with the v2i before its mirror degeneration. Figures are from the schematic.

The electrode sits at pH 5 (1.0191 V at 27 C), where the ideal loop's state at the end of a conversion would make the comparator decide 1 on the edge that starts the next period 0. Any steered DAC current left on the summing node during that reset would change the second conversion's starting state and code.

| Conversion | Code | Error (mV) | x1 - vcm when reset falls (mV) | Peak x1 (V) | Peak x2 (V) |
|---|---|---|---|---|---|
| First | 4700 | 0.116 | 2.807 | 0.252 | 0.241 |
| Second | 4700 | 0.116 | 2.807 | 0.252 | 0.241 |

Both conversions give the same code and start from the same integrator state, so no steered current reaches integrator 1 in period 0. The 2.8 mV starting offset is integrator 1's own input offset, held by its reset switch.
