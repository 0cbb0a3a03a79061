# Strings metal at DC (written by `make strings-metal`)

The strings leaf is extracted with wire resistance, from the drawn layout, and its resistor network is solved alone at DC in ngspice at tt, 27 C. The resistor bodies are the kit's res_high_po models, with the multiplexer left out since it carries no current. Each converter is taken to hold its sense point at its input, the signal converter's at the multiplexer's side of tap t[index] at 1.15 V and the reference converter's at ref_sense at 1.2 V, with vss_foot at 0 V, and the string currents that do so are found from two current excitations. The ratio error is the change that the metal makes in the ratio of the two string currents, against the same network with every wire shorted.

| Gain code | Tap index | Metal ratio error (%) | Limit 0.01% |
|---|---|---|---|
| -64 | 0 | +0.00034 | met |
| 0 | 64 | -0.00040 | met |
| +63 | 127 | -0.00159 | met |

The string foot, at the terminals of the two bottom base units, rises by at most 0.80 uV above the vss_foot pin at 1.15 V.

Magic puts the resistance of each resistor head's contacts and metal1 into the wires, while the kit's model already holds the heads, so a series resistance of minus one head is placed at each resistor terminal. The head is Magic's count for one device of the model landed alone as the strings land it (`scripts/strings_heads.tcl`). Where the strings join two heads on the same side, Magic can count less than two such heads, because it places a lower head's terminal at the head's outer edge, where the strap leaves. Half of the least such joint then caps the head, so that no joint is left with negative metal and the metal is counted high rather than low.

| Model | Head | Alone (ohm) | Cap from the joints (ohm, joints) | Taken out (ohm) |
|---|---|---|---|---|
| res_high_po_1p41 | left | 12.551 | 12.329 (16) | 12.329 |
| res_high_po_1p41 | right | 12.505 | 10.890 (15) | 10.890 |
| res_high_po_5p73 | upper | 2.692 | 2.771 (96) | 2.692 |
| res_high_po_5p73 | lower | 2.703 | 1.556 (95) | 1.556 |

Made on commit 3cd6304, 2026-12-22, with `make strings-metal`.
