# ph_adc

ph_adc is a trimmed, low-noise pH electrode digitizer for SKY130, built as a hard macro. It converts an electrode voltage between 0.65 V and 1.15 V, referred to a reference electrode held at 0.9 V, into a code every 128 periods of a 100 kHz clock. The core is a second-order continuous-time incremental delta-sigma modulator. A linear voltage-to-current converter turns the electrode voltage into a current, an identical converter turns the 1.2 V bench reference into a reference current, and a unit-cell current DAC scaled from that reference balances the two in the first integrator. The code is therefore a ratio of currents set by matched resistors.

![Block diagram](doc/block_diagram.png)

The diagram is drawn by `scripts/plot_block_diagram.py`.

## Results

Every figure below comes from the schematic (no layout is drawn yet), at the worst of the corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 70 C, low). They are the figures of `signoff run signoff/ph_adc.toml`, run by `.ci/run` on a clean clone of commit 341a8a9, which ended SIGNOFF OPEN. The residual offset is the worst of the 40 mismatch samples at tt. The limits are the specification's.

| Row | Limit | Worst figure | At |
|---|---|---|---|
| Conversion error, trims at zero (conversion_tt) | 2 mV at tt | 0.19 mV | tt |
| Conversion error, trims at zero (conversion) | 5 mV | 0.26 mV | ss_cold |
| Supply current (supply_current) | 50 uA at tt | 23.1 uA | tt |
| Nonlinearity of the signal converter (linearity) | 0.5 mV | 0.035 mV | ff_hot |
| Input-referred noise per conversion, estimate from .noise (noise) | 60 uV | 38.1 uV | ss_cold |
| Gain change from 0 C to 70 C (gain_drift) | 0.2% | 0.028% | ff_hot |
| Offset trim range, down and up | 16 mV | 22.0 mV, 22.2 mV | ss_cold, ff_hot |
| Offset trim step | 0.5 mV | 0.350 mV | ff_hot |
| Gain trim range, down and up | 3% | 3.63%, 3.98% | ff_hot |
| Gain trim step | 0.1% | 0.063% | ss_cold |
| Phase margin, converter loop | 55 deg | 63.4 deg | ss_cold |
| Phase margin, integrator 1 | 55 deg | 105.8 deg | ff_hot |
| Phase margin, integrator 2 | 55 deg | 74.0 deg | ff_hot |
| Phase margin, dump buffer (a row of the project's own) | 55 deg | 81.8 deg | ss_cold |
| Bias settling after a supply ramp (startup) | 100 us | 7.5 us | ss_cold |
| Residual offset after trim (offset_after_trim) | 0.6 mV | 0.235 mV | tt, 40 samples |
| Stretch: noise | 30 uV | 38.1 uV, not met | ss_cold |
| Stretch: nonlinearity | 0.25 mV | 0.035 mV | ff_hot |

The model, its agreement with the transistors, the decimator, the logic testbench and the logic's flow rows are not built yet, and stand on the open list in `signoff/pending` with every other open item.

## Using the project

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem, Yosys with `read_slang`, Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. signoff's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the open list in `signoff/pending`.

Build the netlists and the logic, then sign off:

    make
    signoff run signoff/ph_adc.toml

Run the project's own tests:

    make test

While you work on one bench, run it at one corner:

    signoff sim signoff/ph_adc.toml conversion --corner tt

Runs too long for CI are make targets, and their records are kept in `runs/` with the command that made them. `make two-conversions` runs two consecutive whole-circuit conversions, and `make plots` redraws the committed figures.

`bash .ci/run` installs what it needs, builds from source, runs the tests and signs off every configuration in `signoff/`, as CI does.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V |
| vin | analog input | Electrode voltage, 0.65 V to 1.15 V, gate load only |
| vref | analog input | 1.2 V bench reference |
| clk | input | 100 kHz |
| reset | input | Active high, released on a rising clock edge inside the macro |
| gain_trim_0 to gain_trim_6 | input | Static, two's complement, 0.06% a step |
| offset_trim_0 to offset_trim_6 | input | Static, two's complement, 0.35 mV a step |
| bitstream | output | Modulator decision, registered on the falling clock edge |

The decimator with its `code` and `valid` outputs is not built yet and is on the open list.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf cells as xschem schematics |
| spice | Front end, modulator and top level as SPICE subcircuits |
| rtl | Sequencer and trim decoder in SystemVerilog, with the Yosys script |
| benches | ngspice testbenches of the specification's rows |
| phadc | Python measurements, the code decode and the ideal loop |
| scripts | Netlist converter and plot scripts |
| signoff | Sign-off configuration, locked limits and the open list |
| tests | Tests of the Python code, with their inputs in tests/cases |
| runs | Records of runs too long for CI, each with the command that made it |
| doc | Design review, design notes and figures |
