# ph_adc

ph_adc is a trimmed, low-noise pH electrode digitizer for SKY130, built as a hard macro. It converts an electrode voltage between 0.65 V and 1.15 V, referred to a reference electrode held at 0.9 V, into a code every 128 periods of a 100 kHz clock. The core is a second-order continuous-time incremental delta-sigma modulator. A linear voltage-to-current converter turns the electrode voltage into a current, an identical converter turns the 1.2 V bench reference into a reference current, and a unit-cell current DAC scaled from that reference balances the two in the first integrator. The code is therefore a ratio of currents set by matched resistors.

![Block diagram](doc/block_diagram.png)

The diagram is drawn by `scripts/plot_block_diagram.py`.

## Results

Every figure below is the worst of the corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 70 C, low), from `signoff run signoff/ph_adc.toml` in `bash .ci/run` on a clean clone of commit fe21a58 with an empty HOME, which ended SIGNOFF OPEN. Both converters with their strings and tap multiplexer, and the reference DAC, are simulated from their extracted layout; the offset DAC, the integrators, the comparator, the bias and vcm blocks and the logic are simulated from the schematic. The conversion bench converts at 0.65 V and 1.15 V. The two mismatch rows are the worst of 40 samples at tt. The limits are the specification's.

| Row | Limit | Worst figure | At |
|---|---|---|---|
| Conversion error, trims at zero, at 0.65 V and 1.15 V (conversion_tt) | at most 2 mV | 0.176 mV | tt |
| Conversion error, trims at zero, at 0.65 V and 1.15 V (conversion) | at most 5 mV | 0.176 mV | tt |
| Supply current (supply_current) | at most 50 uA | 23.3 uA | tt |
| Nonlinearity of the signal converter, worst of gain codes -64, 0, +63 (linearity) | at most 0.5 mV | 0.0539 mV | ss_cold |
| Input-referred noise per conversion, estimate from .noise (noise) | at most 60 uV | 26.9 uV | ss_cold |
| Gain change from 0 C to 70 C (gain_drift) | at most 0.2% | 0.0292% | ss_cold |
| Offset trim range down (offset_trim_down) | at least 16 mV | 22.3 mV | ss_cold |
| Offset trim range up (offset_trim_up) | at least 16 mV | 22.0 mV | ss_cold |
| Offset trim step (offset_trim_step) | at most 0.5 mV | 0.350 mV | ff_hot |
| Gain trim range down (gain_trim_down) | at least 3% | 3.62% | ff_hot |
| Gain trim range up (gain_trim_up) | at least 3% | 3.97% | ff_hot |
| Gain trim step (gain_trim_step) | at most 0.1% | 0.0627% | ss_cold |
| Phase margin, converter loop (stability_v2i) | at least 55 deg | 69.3 deg | tt |
| Phase margin, integrator 1 (stability_integrator1) | at least 55 deg | 109 deg | ss_cold |
| Phase margin, integrator 2 (stability_integrator2) | at least 55 deg | 73.5 deg | ff_hot |
| Bias current settling after a supply ramp (startup) | at most 100 us | 11.5 us | ss_cold |
| Residual offset after trim, 40 samples at tt (offset_after_trim) | at most 0.6 mV | 0.262 mV | tt sample 35 |
| Phase margin, dump buffer (stability_dump, a row of the project's own) | at least 55 deg | 102 deg | ff_hot |
| Offset DAC zero movement over supply and temperature (offset_zero_drift, a row of the project's own) | at most 0.333 steps | 0.0918 steps | ss_cold |
| Gain error before trim, 40 samples at tt (gain_error_before_trim, a row of the project's own) | at most 2.25% | 0.373% | tt sample 28 |
| Stretch: noise (noise_stretch) | at most 30 uV | 26.9 uV | ss_cold |
| Stretch: nonlinearity (linearity_stretch) | at most 0.25 mV | 0.0539 mV | ss_cold |

The startup row times the bias current alone. Both converters' output currents settle much later: they stay within 0.1% of their final values from 1.46 ms after the supply reaches its final value, worst at ss_cold (reference converter, 10 us ramp), with v2i, strings and dac extracted and the rest as schematics, from `make startup-outputs` on commit 0fd91b1 (runs/startup_outputs.md). No limit of the specification applies to this time.

Every binding row and both stretch rows also hold at the five crossings of the specification's ranges on the drawn core, where the whole-circuit conversion converts both ends of the span and every block bench was rerun (runs/crossings.md). The offset trim over mismatch samples and the leaves' own benches were not run at the crossings. The model, its agreement with the transistors, the decimator, the logic testbench and the logic's flow rows are not built yet, and stand on the open list in `signoff/pending` with every other open item.

The trim decoder is a synthesized netlist of its own, which the whole circuit and every block bench instantiate with each trim pin driven through 1 kohm, and every job of the sign-off runs one ngspice at a time, so `signoff run -j N` is the machine's load. On that clean clone `bash .ci/run` passed in 866 s and 5,901 CPU seconds on 8 cores, within the 20 minutes and 7,000 CPU seconds budgeted, after the block benches capped each gmin step at 15 iterations and the loops bench let gmin fall faster (runs/cpu_time.md). One whole-circuit run at ss_cold takes about 258 s of analysis at 0.65 V with other jobs on the machine, within the plan's 300 s but over its 200 s aim; the loops bench took 114 to 145 CPU seconds a corner in this and three later CI runs against the 120 planned, and an offset trim sample 30 to 56 s against 20; all three stand on the open list. CI on commits 15c30ac and b5c2e6d, whose benches solve the same netlists, gave every row figure equal but took 1,387 s and 9,440 CPU seconds, and 1,092 s and 7,294 CPU seconds, over the CPU budget both times: their benches took up to 2.0 and 1.7 times their CPU time of the fe21a58 run, for the same Newton iterations where compared (runs/cpu_time.md). CI's CPU time stands on the open list.

## The drawn core

Both converters with their strings and tap multiplexer, and the reference DAC, are drawn in Magic, each leaf by one short Tcl script under `layout/` that places the kit's device generators and draws every wire itself. `make` builds them into `build/layout/`. Every bench of `signoff/ph_adc.toml` simulates their extraction (capacitance only). Each leaf is also signed off on its own in a configuration of kind analog, with zero DRC errors in the KLayout deck and in Magic's full rules, an LVS match, and one row on the leaf alone.

| Leaf | Size (um) | Area (um2) | Matching | Row of its own, worst of three corners, extracted |
|---|---|---|---|---|
| v2i, placed twice | 487.6 x 140.1 | 68,295 | Pass and copy stacks interdigitated with each device's two fingers in mirror positions about the stack's centre, so that every level is common-centroid, with dummies; the OTA pair and mirror A B B A with dummies; the degeneration resistors RMA and RMB as two snakes each, placed A B B A | Copy ratio error 0.0055% (limit 0.2%) |
| strings | 1378.1 x 64.2 | 88,445 | Signal and reference base units interleaved with dummies, the reference segments interleaved with the signal segments, equal strap metal in both strings (signal on metal2, reference on metal3), the multiplexer as a regular array beside the taps; the string feet on a vss_foot pin, the bodies and dummies on vss_body, and the reference converter sensing at a ref_sense pin at the head of its string | Tap ratio error 0.023% (limit 0.05%) |
| dac | 503.8 x 539.7 | 271,899 | Diode, fixed and steered units with their resistors in a common-centroid array inside a ring of dummy units, the complement and bias units outside it | Unit ratio error 0.0013% (limit 0.5%) |

The row figures come from `signoff run signoff/v2i.toml`, `signoff/strings.toml` and `signoff/dac.toml` in the CI run named above, and the areas from `make plots`, which draws these pictures with `scripts/plot_layout.py`. `make strings-metal` extracts the strings with wire resistance, takes out the resistor heads that Magic counts twice and solves the strings at DC: the metal moves the tap ratio by +0.0003%, -0.0004% and -0.0016% at gain codes -64, 0 and +63, and the strings' foot rises 0.8 uV at 1.15 V (runs/strings_metal.md, extracted layout).

![v2i](doc/layout_v2i.png)

![strings](doc/layout_strings.png)

![dac](doc/layout_dac.png)

The offset DAC, both integrators, the comparator, the bias block and the vcm block stay schematics, with estimated wire loads on the nets between leaves.

## Using the project

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem, Magic, Yosys with `read_slang`, Icarus Verilog, Python 3 with NumPy, pytest and the klayout module, and `signoff`, the project's sign-off tool. signoff's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the open list in `signoff/pending`.

Build the netlists, the logic and the layouts, then sign off the macro and each drawn leaf:

    make
    signoff run signoff/ph_adc.toml
    signoff run signoff/v2i.toml
    signoff run signoff/strings.toml
    signoff run signoff/dac.toml

Run the project's own tests:

    make test

While you work on one bench, run it at one corner:

    signoff sim signoff/ph_adc.toml conversion --corner tt

Runs too long for CI are make targets, and their records are kept in `runs/` with the command that made them. `make crossings` runs the whole-circuit conversion and each block's shortest benches at the crossings of the specification's ranges (slow and cold with low passives, fast and hot at low supply, fast and hot with high passives, and the skewed corners fs and sf at 1.7 V and 0 C) from `crossings/ph_adc_crossings.toml`. `make two-conversions` runs two consecutive whole-circuit conversions, `make startup-outputs` times both converters' output currents after the start-up bench's supply ramps, `make strings-metal` checks the strings' metal at DC from a resistance extraction, and `make plots` redraws the committed figures.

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

After power-up, wait 1.5 ms from the moment the supply reaches its final value before the first conversion is valid, because the converter outputs settle slowly; the time comes from the `make startup-outputs` run given under Results.

The decimator with its `code` and `valid` outputs is not built yet and is on the open list.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf cells as xschem schematics |
| layout | Magic Tcl scripts of the drawn leaves |
| spice | Front end, modulator and top level as SPICE subcircuits |
| rtl | Sequencer and trim decoder in SystemVerilog, with the Yosys script |
| benches | ngspice testbenches of the specification's rows |
| phadc | Python measurements, the code decode and the ideal loop |
| scripts | Netlist converter, bench clock generator and plot scripts |
| signoff | Sign-off configurations of the macro and of each drawn leaf, the locked limits and the open list |
| crossings | Configuration of the crossing corners, run by `make crossings` |
| tests | Tests of the Python code, with their inputs in tests/cases |
| runs | Records of runs too long for CI, each with the command that made it |
| doc | Design review, design notes and figures |
