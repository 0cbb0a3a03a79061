# Two consecutive conversions

Made with `make two-conversions` (`signoff sim signoff/ph_adc.toml two_conversions --corner tt --out build/two_conv`) on the working tree that followed commit d59460f, with the v2i before its mirror degeneration. Figures are from the schematic.

The electrode sits at pH 5 (1.0191 V at 27 C), where the ideal loop's state at the end of a conversion would make the comparator decide 1 on the edge that starts the next period 0. Any steered DAC current left on the summing node during that reset would change the second conversion's starting state and code.

| Conversion | Code | Error (mV) | x1 - vcm when reset falls (mV) | Peak x1 (V) | Peak x2 (V) |
|---|---|---|---|---|---|
| First | 4700 | 0.116 | 2.807 | 0.252 | 0.241 |
| Second | 4700 | 0.116 | 2.807 | 0.252 | 0.241 |

Both conversions give the same code and start from the same integrator state, so no steered current reaches integrator 1 in period 0. The 2.8 mV starting offset is integrator 1's own input offset, held by its reset switch.
