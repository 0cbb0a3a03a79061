# ph_adc

ph_adc is a trimmed, low-noise pH electrode digitizer for SKY130, built as a hard macro. It converts an electrode voltage between 0.65 V and 1.15 V, referred to a reference electrode held at 0.9 V, into a code every 128 periods of a 100 kHz clock. The core is a second-order continuous-time incremental delta-sigma modulator. A linear voltage-to-current converter turns the electrode voltage into a current, an identical converter turns the 1.2 V bench reference into a reference current, and a unit-cell current DAC scaled from that reference balances the two in the first integrator. The code is therefore a ratio of currents set by matched resistors.

![Block diagram](doc/block_diagram.png)

The diagram is drawn by `scripts/plot_block_diagram.py`.

## Results

RESULTS_TABLE

## Using the project

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem, Yosys with `read_slang`, Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. signoff's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the open list in `signoff/pending`.

Build the netlists and the logic, then sign off:

    make
    signoff run signoff/ph_adc.toml

Run the project's own tests:

    make test

While you work on one bench, run it at one corner:

    signoff sim signoff/ph_adc.toml conversion --corner tt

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
