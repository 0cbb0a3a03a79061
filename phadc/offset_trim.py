"""Two-point offset and gain trim"""

import math
import sys

from phadc import decode, spice_run

NERNST_V_PER_K = 0.19842e-3
KELVIN_25C = 298.15
MIDDLE = 0.9
PH_4 = MIDDLE + 3 * NERNST_V_PER_K * KELVIN_25C
PH_10 = MIDDLE - 3 * NERNST_V_PER_K * KELVIN_25C
PROBE = 32
CODES = range(-64, 64)
HOLD_LIMIT = 0.05


class TrimError(Exception):
    pass


def estimate(net_0, net_1, v_ref=decode.V_REF):
    """Input estimate from the net currents into sum with d at 0 and at 1.

    The loop balances sum at the duty u = net_0 / (net_0 - net_1), and the decode reads
    the input as v_ref (0.30 + 0.95 u).
    """
    for value in (net_0, net_1):
        if not math.isfinite(value):
            raise TrimError("a current is not a number")
    steered = net_0 - net_1
    if steered <= 0:
        raise TrimError(f"the steered current is {steered:.4g} A, so the loop cannot balance")
    share = net_0 / steered
    if not 0.0 < share < 1.0:
        raise TrimError(f"the balance duty {share:.4f} is outside 0 to 1")
    return v_ref * (decode.FIXED + decode.STEERED * share)


def line(high, low, v_high=PH_4, v_low=PH_10):
    """Slope and intercept of the estimate through its values at two inputs."""
    slope = (high - low) / (v_high - v_low)
    return slope, low - slope * v_low


def gain_error_pct(estimates):
    """Signed gain error in percent, from the estimates at the pH 4 and pH 10 inputs."""
    try:
        high, low = estimates[PH_4], estimates[PH_10]
    except KeyError as error:
        raise TrimError(f"no estimate at {error.args[0]:.5f} V for the gain error") from error
    if not (math.isfinite(high) and math.isfinite(low)):
        raise TrimError("an estimate for the gain error is not a number")
    slope, _ = line(high, low)
    return (slope - 1.0) * 100


def quadratic(points):
    """Value at any code of the parabola through three (code, value) points."""
    if len(points) != 3 or len({code for code, _ in points}) != 3:
        raise TrimError("a parabola needs three distinct codes")
    (x0, y0), (x1, y1), (x2, y2) = points

    def value(x):
        return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))
    return value


def choose_gain(slopes):
    """Gain code whose slope is nearest 1, from slopes at three codes."""
    slope = quadratic(sorted(slopes.items()))
    return min(CODES, key=lambda code: (abs(slope(code) - 1.0), abs(code)))


def choose_offset(error, step):
    """Offset code that cancels an error at 0.9 V, for a step in volts a code."""
    if not math.isfinite(error) or not math.isfinite(step) or step <= 0:
        raise TrimError(f"the offset step is {step:.4g} V, so the offset cannot be trimmed")
    code = round(-error / step)
    return max(CODES[0], min(CODES[-1], code))


def plan(estimates):
    """Gain and offset codes, and the predicted error at 0.9 V, from the characterization.

    estimates maps (gain code, offset code, input) to the estimate: at the pH 4 and pH 10
    inputs for gain codes -PROBE, 0 and +PROBE at offset 0, and at the pH 10 input for
    offset codes -PROBE and +PROBE at gain 0.
    """
    try:
        lines = {gain: line(estimates[gain, 0, PH_4], estimates[gain, 0, PH_10])
                 for gain in (-PROBE, 0, PROBE)}
        step = (estimates[0, PROBE, PH_10] - estimates[0, -PROBE, PH_10]) / (2 * PROBE)
    except KeyError as error:
        raise TrimError(f"no estimate at gain code, offset code and input {error.args[0]}") from error
    gain = choose_gain({code: slope for code, (slope, _) in lines.items()})
    slope = quadratic([(code, lines[code][0]) for code in sorted(lines)])(gain)
    intercept = quadratic([(code, lines[code][1]) for code in sorted(lines)])(gain)
    error = slope * MIDDLE + intercept - MIDDLE
    return gain, choose_offset(error, step), error, step


def deck(bench, body):
    """Converters, DAC and offset DAC summing into the first integrator, held in a DC loop."""
    return f"""offset trim at DC
{bench.includes()}
* The steps sought are some 1e-4 of the currents, far below the default tolerance.
.options klu reltol=1e-6 abstol=1e-15

* Supply and bias
vdd vdd 0 {{vdd}}
xbias vdd 0 ib_sig ib_ref ib_int1 ib_int2 ib_vcm bias

* Electrode and bench reference
vel electrode 0 dc {MIDDLE}
rel electrode vin 10meg
vref_source ref_source 0 dc 1.2
rref_source ref_source vref 100

* Converters
{spice_run.front_end(0)}
* DAC and offset DAC, with a meter on every current into sum
vmeter_sig sig_out dac_sig dc 0
vmeter_ref ref_out dac_iref dc 0
xdac vdd 0 dac_iref dac_sum dump dac_sig d d_b rst rst_b iunit dac
vmeter_dac dac_sum sum dc 0
{spice_run.offset_dac(0, "offset_sum")}
vmeter_offset offset_sum sum dc 0
vd d 0 dc 0
bd_b d_b 0 v = {{vdd}} - v(d)
vrst rst 0 dc 0
vrst_b rst_b 0 dc {{vdd}}

* First integrator, its loop closed by an inductor that is a short at DC
* The meter in series carries the net current into sum, which C1 would integrate.
xintegrator1 vdd 0 ib_int1 vcm sum x1 rst rst_b integrator1
vmeter_sum sum hold dc 0
lhold hold x1 1

* Second integrator as the load of x1, held in reset so that it has an operating point
xintegrator2 vdd 0 ib_int2 vcm x1 x2 vdd 0 integrator2

* Common mode and dump node
xvcm vdd 0 ib_vcm vcm dump vcm

.control
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def setting_lines(bench, name, gain, offset, inputs):
    """Control lines for one trim setting, both decision states at equally spaced inputs."""
    if len(inputs) == 1:
        sweep = f"alter vel dc = {inputs[0]:.9g}\ndc vd 0 {bench.vdd:g} {bench.vdd:g}"
    else:
        step = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
        sweep = (f"dc vd 0 {bench.vdd:g} {bench.vdd:g} vel {inputs[0]:.9g} {inputs[-1] + 1e-3 * step:.9g} "
                 f"{step:.9g}")
    return "\n".join([
        f"* {name}",
        spice_run.alter_sources("gain", spice_run.tap_select_names(), spice_run.tap_levels(gain), bench.vdd),
        spice_run.alter_sources("offset", spice_run.trim_names(), spice_run.trim_levels(offset), bench.vdd),
        sweep,
        "let net = i(vmeter_sum)",
        "let input = v(vin)",
        "let signal = i(vmeter_sig)",
        "let reference = i(vmeter_ref)",
        "let offset = i(vmeter_offset)",
        "let hold = v(sum) - v(vcm)",
        f"wrdata {name}.txt net input signal reference offset hold",
        "destroy all",
    ])


def read_setting(path, vdd, inputs):
    """Estimates at each input, and the currents at the first, from one setting's table."""
    columns = spice_run.read_columns(path)
    for name in ("net", "input", "signal", "reference", "offset", "hold"):
        if name not in columns:
            raise TrimError(f"{path}: no {name} column")
    worst_hold = max(abs(value) for value in columns["hold"])
    if worst_hold > HOLD_LIMIT:
        raise TrimError(f"{path}: the first integrator holds sum {worst_hold * 1e3:.1f} mV from vcm")
    decision = columns[next(iter(columns))]
    if len(decision) != 2 * len(inputs):
        raise TrimError(f"{path}: {len(decision)} rows where {2 * len(inputs)} were swept")
    estimates = {}
    for index, v_in in enumerate(inputs):
        low, high = 2 * index, 2 * index + 1
        if abs(decision[low]) > 1e-9 or abs(decision[high] - vdd) > 1e-6:
            raise TrimError(f"{path}: the decision was not swept from 0 to vdd")
        if abs(columns["input"][low] - v_in) > 1e-6 or abs(columns["input"][high] - v_in) > 1e-6:
            raise TrimError(f"{path}: the input sits at {columns['input'][low]:.6f} V, not {v_in:.6f} V")
        signal, reference = columns["signal"][low], columns["reference"][low]
        if not 0.7 < reference / 2e-6 < 1.3:
            raise TrimError(f"{path}: the reference copy carries {reference * 1e6:.3f} uA")
        if not 0.7 < signal / (v_in / 600e3) < 1.3:
            raise TrimError(f"{path}: the signal copy carries {signal * 1e6:.3f} uA")
        estimates[v_in] = estimate(columns["net"][low], columns["net"][high])
    return estimates, columns["signal"][0], columns["reference"][0], columns["offset"][0]


def measure(bench, settings, run_name):
    """Estimates of each (name, gain code, offset code, inputs) setting, by name and input."""
    body = "\n".join(setting_lines(bench, *setting) for setting in settings)
    spice_run.run(bench.folder, run_name, deck(bench, body))
    results = {}
    for name, gain, offset, inputs in settings:
        estimates, signal, reference, current = read_setting(bench.folder / f"{name}.txt", bench.vdd, inputs)
        results[name] = estimates
        print(f"offset_trim: {name}, gain code {gain}, offset code {offset}: at {inputs[0]:.5f} V signal "
              f"{signal * 1e6:.5f} uA, reference {reference * 1e6:.5f} uA, offset DAC {current * 1e9:+.3f} nA, "
              "estimates " + ", ".join(f"{value:.6f}" for value in estimates.values()) + " V", flush=True)
    return results


def main():
    try:
        bench = spice_run.Bench()
        print(f"offset_trim: corner {bench.corner}, seed {bench.seed or 'none'}", flush=True)

        # Measure at the buffer inputs with trims at zero and at other codes, as a tester does
        both = (PH_10, PH_4)
        settings = [("untrimmed", 0, 0, (PH_10, MIDDLE, PH_4)),
                    (f"gain{-PROBE:+d}", -PROBE, 0, both), (f"gain{PROBE:+d}", PROBE, 0, both),
                    (f"offset{-PROBE:+d}", 0, -PROBE, (PH_10,)), (f"offset{PROBE:+d}", 0, PROBE, (PH_10,))]
        found = measure(bench, settings, "characterize")
        estimates = {(gain, offset, v_in): found[name][v_in]
                     for name, gain, offset, inputs in settings for v_in in inputs}
        gain, offset, predicted, step = plan(estimates)
        untrimmed = found["untrimmed"]
        gain_error = gain_error_pct(untrimmed)
        print(f"offset_trim: gain code {gain}, offset code {offset}, step {step * 1e3:.4f} mV, "
              f"predicted error before the offset trim {predicted * 1e3:+.4f} mV", flush=True)

        # Check the chosen codes, and that the second run drew the same mismatch
        final = measure(bench, [("trimmed", gain, offset, (MIDDLE,)), ("repeat", 0, 0, (MIDDLE,))], "trimmed")
        drift = abs(final["repeat"][MIDDLE] - untrimmed[MIDDLE])
        if drift > 1e-6:
            raise TrimError(f"the second run differs from the first by {drift * 1e3:.4f} mV at equal codes")
        print(f"gain_code = {gain}")
        print(f"offset_code = {offset}")
        print(f"offset_step_mv = {step * 1e3:.5g}")
        print(f"untrimmed_offset_mv = {(untrimmed[MIDDLE] - MIDDLE) * 1e3:.5g}")
        print(f"untrimmed_gain_error_pct = {gain_error:.5g}")
        print(f"gain_error_pct = {abs(gain_error):.5g}")
        print(f"residual_mv = {abs(final['trimmed'][MIDDLE] - MIDDLE) * 1e3:.5g}")
    except (TrimError, spice_run.SpiceError) as error:
        print(f"offset_trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
