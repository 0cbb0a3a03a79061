# Run records

Each file here records one run that is too long for CI, or a timing that the design review asked for. A record names the command that made it, the commit it ran on, the corner, and whether its figures come from the model, the schematic or an extracted layout. Failed runs are kept too.

| Record | What it holds |
|---|---|
| cpu_time.md | CPU time of every bench a corner, of the whole-circuit conversion runs and of CI |
| two_conversions.md | Two consecutive conversions on the transistors, for the period-0 steering of the DAC |
| noise_attempts.md | The recorded attempts at the noise stretch row, with their sizes and figures |
| crossings.md | The whole-circuit conversion and each block's shortest benches at the crossings of the specification's ranges (`make crossings`) |
| startup_outputs.md | Both converters' output currents after the start-up bench's supply ramps, to 0.1% (`make startup-outputs`) |
| strings_metal.md | The strings' metal at DC from a resistance extraction (`make strings-metal`) |
| trim_range_points.md | The trim figures from operating points against those of the earlier transient staircase |
