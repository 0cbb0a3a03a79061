"""Input-referred noise per conversion"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from phadc import decode, loop, spice_run

PERIOD = 10e-6
CONVERSION = loop.DECISIONS * PERIOD
LOW_HZ = 0.1
HIGH_HZ = 1e6
POINTS_PER_DECADE = 20
INPUTS = (0.65, 0.9, 1.15)
SHOWN_DEVICES = 6


class NoiseError(Exception):
    pass


def weight_squared(frequency, conversion=CONVERSION):
    """|W(f)|^2 of the ramp w(t) = (2/Tc)(1 - t/Tc) on 0 < t < Tc, with W(0) = 1."""
    x = 2.0 * math.pi * np.asarray(frequency, dtype=float) * conversion
    small = x < 1e-3
    safe = np.where(small, 1.0, x)
    real = 4.0 * np.sin(safe / 2.0) ** 2 / safe ** 2
    imaginary = 2.0 * (np.sin(safe) - safe) / safe ** 2
    exact = real ** 2 + imaginary ** 2
    series = 1.0 - x ** 2 / 18.0
    return np.where(small, series, exact)


def weighted_rms(frequency, density, conversion=CONVERSION):
    """RMS of the weighted mean for a one-sided amplitude density in V/sqrt(Hz).

    The density is taken as a power law between its points, and the integral runs over
    the points' span on a grid fine enough to follow the ripple of |W|^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("a spectrum needs matching frequency and density columns of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the spectrum holds a value that is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise NoiseError("the density must be positive")

    # Grid of log steps, joined by linear steps of a fiftieth of the ripple period
    decades = math.log10(frequency[-1] / frequency[0])
    logarithmic = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]),
                              int(200 * decades) + 2)
    linear = np.arange(frequency[0], frequency[-1], 1.0 / (50.0 * conversion))
    grid = np.unique(np.concatenate([logarithmic, linear, frequency]))

    power = np.exp(np.interp(np.log(grid), np.log(frequency), 2.0 * np.log(density)))
    integrand = power * weight_squared(grid, conversion)
    variance = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid)))
    return math.sqrt(variance)


def duty(v_in, v_ref=decode.V_REF):
    """Mean decision of the loop at an input."""
    return (v_in / v_ref - decode.FIXED) / decode.STEERED


def combine(spectrum_0, spectrum_1, share):
    """Input-referred density with the steered cells at their mean duty."""
    if not 0.0 <= share <= 1.0:
        raise NoiseError(f"the duty {share:g} is outside 0 to 1")
    frequency_0, density_0 = spectrum_0
    frequency_1, density_1 = spectrum_1
    if len(frequency_0) != len(frequency_1) or not np.allclose(frequency_0, frequency_1, rtol=1e-9):
        raise NoiseError("the two decision states were analysed at different frequencies")
    power = (1.0 - share) * np.asarray(density_0) ** 2 + share * np.asarray(density_1) ** 2
    return np.asarray(frequency_0), np.sqrt(power)


def charge_referred(frequency, output, transfer, fit_points=5):
    """Input-referred density of the integrator's output noise, referred through an ideal
    integrator with the converter's low-frequency transconductance.

    The code weights the charge integrated on C1, so the converter's own roll-off above its
    loop bandwidth must not divide the integrator's output noise there. The transfer must
    fall as 1/f over the lowest fit_points points, where the integrator is ideal.
    """
    frequency = np.asarray(frequency, dtype=float)
    output = np.asarray(output, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    if not (frequency.shape == output.shape == transfer.shape) or len(frequency) <= fit_points:
        raise NoiseError(f"charge referral needs matching columns of more than {fit_points} points")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(transfer))):
        raise NoiseError("the output noise or the transfer holds a value that is not a number")
    if np.any(frequency <= 0) or np.any(transfer <= 0) or np.any(output < 0):
        raise NoiseError("the frequencies and the transfer must be positive")

    # Check the integrator's slope where the fit is taken
    low = slice(0, fit_points)
    slope = np.polyfit(np.log(frequency[low]), np.log(transfer[low]), 1)[0]
    if abs(slope + 1.0) > 0.05:
        raise NoiseError(f"the transfer falls as f^{slope:.3f} at the lowest frequencies, not as 1/f")
    level = float(np.exp(np.mean(np.log(transfer[low] * frequency[low]))))
    return output * frequency / level


def read_spectrum(path, column="inoise_spectrum"):
    """Frequency and one density column of a wrdata file written with wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise NoiseError(f"{path}: no data")
    names = lines[0]
    if names[0] != "frequency" or column not in names:
        raise NoiseError(f"{path}: no frequency and {column} columns")
    index = names.index(column)
    frequency, density = [], []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise NoiseError(f"{path}:{number}: {len(words)} values where {len(names)} are named")
        try:
            frequency.append(float(words[0]))
            density.append(float(words[index]))
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: not a number") from error
    frequency, density = np.array(frequency), np.array(density)
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{path}: a value is not a number")
    return frequency, density


def referred_spectrum(path):
    """Frequency and charge-referred input density of one noise table."""
    frequency, input_density = read_spectrum(path)
    _, output = read_spectrum(path, "onoise_spectrum")
    return frequency, charge_referred(frequency, output, output / input_density)


def worst(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise NoiseError("no figures to choose from")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def label(v_in):
    return f"{v_in:g}".replace(".", "p")


def deck(bench, body):
    """Noise circuit at gain code 0 and offset code 0, with control lines."""
    return f"""noise of the converters, DACs and first integrator
{bench.includes()}
* Supply and bias, with a stand-in for the second integrator's bias load
vdd vdd 0 {{vdd}}
xbias vdd 0 ib_sig ib_ref ib_int1 ib_int2 ib_vcm bias
xload_int2 ib_int2 ib_int2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Electrode and bench reference, noiseless because the specification excludes them
* The noise input is a series source at the OTA's own input, so that the input-referred
* density is not raised by the electrode's own 0.8 kHz pole.
vel electrode 0 dc 0.9
rel electrode electrode_node 10meg noisy=0
cel electrode_node 0 20p
vprobe vin electrode_node dc 0 ac 1
vref_source ref_source 0 dc 1.2
rref_source ref_source vref 100 noisy=0

* Trim pins and decoder at codes 0
{spice_run.trim_decoder(0, 0)}
* Converters at gain code 0
{spice_run.front_end()}
* DAC and offset DAC at code 0, with meters on the converter copies
vmeter_sig sig_out dac_sig dc 0
vmeter_ref ref_out dac_iref dc 0
xdac vdd 0 dac_iref sum dump dac_sig d d_b rst rst_b iunit dac
{spice_run.offset_dac()}
vd d_level 0 dc 0
vd_b d_b_level 0 dc {{vdd}}
vlogic_low logic_low 0 dc 0
vlogic_high logic_high 0 dc {{vdd}}
rd d_level d 1k noisy=0
rd_b d_b_level d_b 1k noisy=0
rrst logic_low rst 1k noisy=0
rrst_b logic_high rst_b 1k noisy=0

* First integrator with its C1, and the vcm block
* The inductor closes the integrator's loop at DC only, so that it has an operating point.
* Its reactance is 6e14 ohm at 0.1 Hz, so it is open at every analysed frequency.
xintegrator1 vdd 0 ib_int1 vcm sum x1 rst rst_b integrator1
lhold sum x1 1e15
xvcm vdd 0 ib_vcm vcm dump vcm

* Every noise analysis solves its own operating point, and direct Newton iteration does not
* converge through the converters' pass stacks: go straight to gmin stepping, and cap each step at
* 15 iterations (itl2), which saves two fifths of the iterations. Keep each analysis's operating
* point as a plot of its own (keepopinfo), for the checks. KLU stays off, since it breaks .noise.
.options noopiter itl2=15 keepopinfo

.control
set wr_singlescale
set wr_vecnames
{body}

* Report the run's iterations and time
rusage time totiter equations
.endc
.end
"""


def case_lines(bench, cases, plot, summary=False):
    """Control lines for (name, input, decision) cases, spectra into name.txt."""
    lines = []
    for name, v_in, decision in cases:
        plot += 1
        lines += [
            f"* {name}",
            f"alter vel dc = {v_in:.6g}",
            f"alter vd dc = {decision * bench.vdd:g}",
            f"alter vd_b dc = {(1 - decision) * bench.vdd:g}",
            # The output is x1 against vcm, which is what the second integrator sees
            f"noise v(x1, vcm) vprobe dec {POINTS_PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g}" + (" 1" if summary else ""),
            # The analysis keeps its own operating point as the plot made just before its two noise
            # plots (keepopinfo), so it is solved once. The plot's name is echoed, to be checked.
            "setplot previous",
            "setplot previous",
            f"echo operating_plot {name} $curplot",
            f"echo operating {name} $&i(vmeter_sig) $&i(vmeter_ref) $&v(sum) $&v(vcm) $&v(vin)",
            f"setplot noise{2 * plot - 1}",
            f"wrdata {name}.txt {'all' if summary else 'inoise_spectrum onoise_spectrum'}",
        ]
    return "\n".join(lines)


def check_operating_plots(log, cases):
    """Each case's operating values were read from an operating point plot of ngspice's."""
    plots = {}
    for number, line in enumerate(log.splitlines(), start=1):
        words = line.split()
        if words[:1] != ["operating_plot"]:
            continue
        if len(words) != 3:
            raise NoiseError(f"line {number} is garbled: {line.strip()!r}")
        plots[words[1]] = words[2]
    for name, _, _ in cases:
        plot = plots.get(name)
        if plot is None or not re.fullmatch(r"op\d+", plot):
            raise NoiseError(f"{name}: the operating values were read from plot {plot}, "
                             "not from the analysis's operating point")


def check_operating(rows, cases):
    """The converters carry their currents and the integrator holds sum at vcm."""
    for name, v_in, _ in cases:
        if name not in rows or len(rows[name]) != 5:
            raise NoiseError(f"no operating point for {name}")
        signal, reference, sum_v, vcm_v, vin_v = rows[name]
        print(f"noise: {name} signal copy {signal * 1e6:.4f} uA, reference copy {reference * 1e6:.4f} uA, "
              f"sum {1e3 * (sum_v - vcm_v):+.3f} mV from vcm", flush=True)
        if abs(vin_v - v_in) > 1e-3:
            raise NoiseError(f"{name}: the OTA input sits at {vin_v:.4f} V")
        if not 0.7 < reference / 2e-6 < 1.3:
            raise NoiseError(f"{name}: the reference copy carries {reference * 1e6:.3f} uA")
        if not 0.7 < signal / (v_in / 600e3) < 1.3:
            raise NoiseError(f"{name}: the signal copy carries {signal * 1e6:.3f} uA")
        if abs(sum_v - vcm_v) > 0.05:
            raise NoiseError(f"{name}: the first integrator holds sum {sum_v - vcm_v:+.3f} V from vcm")


def device_label(name):
    """Instance path of a noise vector, without the kit's inner model names."""
    parts = name.split(".")[1:]
    return ".".join(part for part in parts if part not in ("m", "x0") and not part.startswith("msky130"))


def resistor_share(shares):
    """Weighted rms of every poly resistor body and head together."""
    return math.sqrt(sum(rms ** 2 for device, rms in shares if device.endswith((".rbody", ".rhead"))))


def device_shares(path_0, path_1, share):
    """Weighted rms of each device at the mean duty, largest first, and the total with each
    device's two states averaged in amplitude, which holds for flicker noise that the
    decisions switch far faster than it moves."""
    columns = {}
    for state, path in ((0, path_0), (1, path_1)):
        try:
            with open(path) as handle:
                names = handle.readline().split()
            table = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise NoiseError(f"{path}: {error}") from error
        if table.shape[1] != len(names) or not np.all(np.isfinite(table)):
            raise NoiseError(f"{path}: garbled table")
        columns[state] = dict(zip(names, table.T))
    frequency = columns[0]["frequency"]
    output = columns[0]["onoise_spectrum"]
    gain = output / charge_referred(frequency, output, output / columns[0]["inoise_spectrum"])
    # A device's total is the column whose name heads its sources' columns
    heads = set()
    for other in columns[0]:
        for match in re.finditer(r"[._]", other):
            heads.add(other[:match.start()])
    devices = [name for name in columns[0]
               if name.startswith("onoise") and name != "onoise_spectrum" and name in heads]
    shares = {}
    coherent = np.zeros_like(frequency)
    for name in devices:
        if name not in columns[1]:
            raise NoiseError(f"{name} is missing from {path_1}")
        power = ((1.0 - share) * columns[0][name] ** 2 + share * columns[1][name] ** 2) / gain ** 2
        density = np.sqrt(np.maximum(power, 1e-40))
        shares[device_label(name)] = weighted_rms(frequency, density)
        coherent += ((1.0 - share) * columns[0][name] + share * columns[1][name]) ** 2 / gain ** 2
    if not devices:
        raise NoiseError(f"{path_0}: no device columns")
    return sorted(shares.items(), key=lambda item: -item[1]), weighted_rms(frequency, np.sqrt(coherent))


def main():
    # ngspice has no periodic noise analysis and its devices are silent in a transient, so
    # the figure is an estimate from .noise, weighted by the decimator's ramp.
    try:
        bench = spice_run.Bench()
        print("noise: estimate from .noise, the integrator's output noise referred to the input through "
              "an ideal integrator and weighted by the decimator's "
              f"ramp over {loop.DECISIONS} periods", flush=True)

        # Analyse both decision states at each input
        cases = [(f"noise_{label(v_in)}_d{decision}", v_in, decision)
                 for v_in in INPUTS for decision in (0, 1)]
        log = spice_run.run(bench.folder, "noise", deck(bench, case_lines(bench, cases, 0)))
        check_operating_plots(log, cases)
        check_operating(spice_run.echoed(log, "operating"), cases)

        # Weight each input's spectrum with the steered cells at their mean duty
        figures = {}
        for v_in in INPUTS:
            share = duty(v_in)
            spectra = [referred_spectrum(bench.folder / f"noise_{label(v_in)}_d{decision}.txt")
                       for decision in (0, 1)]
            states = [weighted_rms(*spectrum) * 1e6 for spectrum in spectra]
            total = weighted_rms(*combine(spectra[0], spectra[1], share)) * 1e6
            print(f"noise: {v_in:g} V, d held at 0 {states[0]:.2f} uV, at 1 {states[1]:.2f} uV, "
                  f"duty {share:.3f}", flush=True)
            figures[f"input_{label(v_in)}_uv"] = total
        name, value = worst(figures)
        for key, figure in figures.items():
            print(f"{key} = {figure:.4g}")
        print(f"input_uv = {value:.4g}")

        # Rank the devices at the worst input
        v_in = INPUTS[list(figures).index(name)]
        cases = [(f"devices_{label(v_in)}_d{decision}", v_in, decision) for decision in (0, 1)]
        log = spice_run.run(bench.folder, "noise_devices",
                            deck(bench, case_lines(bench, cases, 0, summary=True)))
        check_operating_plots(log, cases)
        check_operating(spice_run.echoed(log, "operating"), cases)
        tables = [bench.folder / f"{case[0]}.txt" for case in cases]
        shares, coherent = device_shares(*tables, duty(v_in))

        # Remove the per-device tables, some 25 MB each, once they are read
        for table in tables:
            table.unlink()
        for device, rms in shares[:SHOWN_DEVICES]:
            print(f"noise: at {v_in:g} V, {rms * 1e6:.2f} uV from {device}", flush=True)
        print(f"noise: at {v_in:g} V, {coherent * 1e6:.2f} uV with each device's two states averaged "
              "in amplitude rather than in power", flush=True)

        # Fail if the poly resistors are silent, as one of the kit's resistor models is
        resistors = resistor_share(shares)
        print(f"noise: at {v_in:g} V, {resistors * 1e6:.2f} uV from all poly resistors", flush=True)
        if resistors <= 0:
            raise NoiseError("the poly resistors make no noise in .noise")
    except (NoiseError, spice_run.SpiceError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
