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
# Largest change of the steered current between the ends of the span, as a share of it: at
# 1e-5 the estimate moves by under 6 uV, against a trim step of 0.35 mV
STEER_MOVE = 1e-5
# Devices whose threshold shifts identify a run's mismatch draw: the first integrator's input pair
# and its mirror's diode, and the diode of the bias block's core, all instances of their schematics
FINGERPRINT = ("xintegrator1.xm3.msky130_fd_pr__nfet_01v8_lvt",
               "xintegrator1.xm4.msky130_fd_pr__nfet_01v8_lvt",
               "xbias.xmn1.msky130_fd_pr__nfet_01v8",
               "xintegrator1.xm5.msky130_fd_pr__pfet_01v8")


class TrimError(Exception):
    pass


def estimate(net_0, steered, v_ref=decode.V_REF):
    """Input estimate from the net current into sum with d at 0, and the steered current.

    The steered current is the net current with d at 0 less that with d at 1. The loop
    balances sum at the duty u = net_0 / steered, and the decode reads the input as
    v_ref (0.30 + 0.95 u).
    """
    for value in (net_0, steered):
        if not math.isfinite(value):
            raise TrimError("a current is not a number")
    if steered <= 0:
        raise TrimError(f"the steered current is {steered:.4g} A, so the loop cannot balance")
    share = net_0 / steered
    if not 0.0 < share < 1.0:
        raise TrimError(f"the balance duty {share:.4f} is outside 0 to 1")
    return v_ref * (decode.FIXED + decode.STEERED * share)


def steered_current(nets):
    """Steered current from the net currents at both decisions, at two or more inputs.

    The DAC steers the same units whatever the input or the trim, so the steered current is
    measured at the ends of the span only and used for every setting. It must agree there to
    STEER_MOVE of itself, or the estimates would not hold.
    """
    values = []
    for v_in, pair in nets.items():
        if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
            raise TrimError(f"no net currents at both decisions at {v_in:.5f} V")
        values.append(pair[0] - pair[1])
    if len(values) < 2:
        raise TrimError("the steered current needs two inputs")
    mean = sum(values) / len(values)
    if not mean > 0:
        raise TrimError(f"the steered current is {mean:.4g} A, so the loop cannot balance")
    move = (max(values) - min(values)) / mean
    if move > STEER_MOVE:
        raise TrimError(f"the steered current moves by {move:.3g} of itself between inputs")
    return mean, move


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
* Every point takes a new operating point by gmin stepping, since direct Newton iteration and the
* sweep's own continuation do not converge on this circuit. Skip the direct try, and keep the steps
* short (itl2), which saves a quarter of the iterations at tt, the only corner of this bench.
.options klu reltol=1e-6 abstol=1e-15 noopiter itl2=15

* Supply and bias
vdd vdd 0 {{vdd}}
xbias vdd 0 ib_sig ib_ref ib_int1 ib_int2 ib_vcm bias

* Electrode and bench reference
vel electrode 0 dc {MIDDLE}
rel electrode vin 10meg
vref_source ref_source 0 dc 1.2
rref_source ref_source vref 100

* Trim pins and decoder
{spice_run.trim_decoder(0, 0)}
* Converters
{spice_run.front_end()}
* DAC and offset DAC, with a meter on every current into sum
vmeter_sig sig_out dac_sig dc 0
vmeter_ref ref_out dac_iref dc 0
xdac vdd 0 dac_iref dac_sum dump dac_sig d d_b rst rst_b iunit dac
vmeter_dac dac_sum sum dc 0
{spice_run.offset_dac("offset_sum")}
vmeter_offset offset_sum sum dc 0

* Decision and reset through 1 kohm, reset low
vd d_level 0 dc 0
rd d_level d 1k
bd_b d_b_level 0 v = {{vdd}} - v(d_level)
rd_b d_b_level d_b 1k
vrst rst_level 0 dc 0
rrst rst_level rst 1k
vrst_b rst_b_level 0 dc {{vdd}}
rrst_b rst_b_level rst_b 1k

* First integrator, its loop closed by an inductor that is a short at DC
* The meter in series carries the net current into sum, which C1 would integrate.
xintegrator1 vdd 0 ib_int1 vcm sum x1 rst rst_b integrator1
vmeter_sum sum hold dc 0
lhold hold x1 1

* Second integrator as the load of x1, held in reset through 1 kohm so that it has an operating point
rrst_int2 rst_b_level rst_int2 1k
rrst_b_int2 rst_level rst_b_int2 1k
xintegrator2 vdd 0 ib_int2 vcm x1 x2 rst_int2 rst_b_int2 integrator2

* Common mode and dump node
xvcm vdd 0 ib_vcm vcm dump vcm

.control
set wr_singlescale
set wr_vecnames
{fingerprint_lines()}
{body}
.endc
.end
"""


def fingerprint_lines():
    """Control lines that echo the threshold shift of each FINGERPRINT device, which needs no analysis."""
    lines = []
    for index, device in enumerate(FINGERPRINT):
        lines += [f"let draw_{index} = @m.{device}[delvto]", f"echo mismatch device_{index} $&draw_{index}"]
    return "\n".join(lines)


def fingerprint(log):
    """Threshold shifts of the FINGERPRINT devices that a run's log echoes, in order."""
    try:
        rows = spice_run.echoed(log, "mismatch")
    except spice_run.SpiceError as error:
        raise TrimError(f"the mismatch draw: {error}") from error
    draws = []
    for index in range(len(FINGERPRINT)):
        values = rows.get(f"device_{index}")
        if values is None or len(values) != 1:
            raise TrimError(f"the run echoes no single threshold shift for {FINGERPRINT[index]}")
        draws.append(values[0])
    return tuple(draws)


def setting_lines(bench, name, gain, offset, inputs, both):
    """Control lines for one trim setting at equally spaced inputs, with d at 0 or at both levels."""
    decisions = f" vd 0 {bench.vdd:g} {bench.vdd:g}" if both else ""
    sweep = [] if both else ["alter vd dc = 0"]
    if len(inputs) == 1:
        sweep += [f"alter vel dc = {inputs[0]:.9g}", f"dc{decisions}" if both else "op"]
    else:
        step = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
        sweep += [f"dc{decisions} vel {inputs[0]:.9g} {inputs[-1] + 1e-3 * step:.9g} {step:.9g}"]
    return "\n".join([
        f"* {name}",
        spice_run.alter_trim(gain, offset, bench.vdd),
        *sweep,
        "let net = i(vmeter_sum)",
        "let input = v(vin)",
        "let signal = i(vmeter_sig)",
        "let reference = i(vmeter_ref)",
        "let offset = i(vmeter_offset)",
        "let hold = v(sum) - v(vcm)",
        "let decision = v(d)",
        f"wrdata {name}.txt net input signal reference offset hold decision",
        "destroy all",
    ])


def read_setting(path, vdd, inputs, both):
    """Net currents at each input (d at 0, then at 1 if both), and the other currents at the first."""
    columns = spice_run.read_columns(path)
    for name in ("net", "input", "signal", "reference", "offset", "hold", "decision"):
        if name not in columns:
            raise TrimError(f"{path}: no {name} column")
    worst_hold = max(abs(value) for value in columns["hold"])
    if worst_hold > HOLD_LIMIT:
        raise TrimError(f"{path}: the first integrator holds sum {worst_hold * 1e3:.1f} mV from vcm")
    levels = (0.0, vdd) if both else (0.0,)
    if len(columns["net"]) != len(levels) * len(inputs):
        raise TrimError(f"{path}: {len(columns['net'])} rows where {len(levels) * len(inputs)} were run")
    nets = {}
    for index, v_in in enumerate(inputs):
        rows = range(len(levels) * index, len(levels) * (index + 1))
        for row, level in zip(rows, levels):
            if abs(columns["decision"][row] - level) > 1e-6:
                raise TrimError(f"{path}: d sits at {columns['decision'][row]:.4g} V, not {level:g} V")
            if abs(columns["input"][row] - v_in) > 1e-6:
                raise TrimError(f"{path}: the input sits at {columns['input'][row]:.6f} V, not {v_in:.6f} V")
        first = rows[0]
        signal, reference = columns["signal"][first], columns["reference"][first]
        if not 0.7 < reference / 2e-6 < 1.3:
            raise TrimError(f"{path}: the reference copy carries {reference * 1e6:.3f} uA")
        if not 0.7 < signal / (v_in / 600e3) < 1.3:
            raise TrimError(f"{path}: the signal copy carries {signal * 1e6:.3f} uA")
        nets[v_in] = tuple(columns["net"][row] for row in rows)
    return nets, columns["signal"][0], columns["reference"][0], columns["offset"][0]


def measure(bench, settings, run_name):
    """Net currents of each (name, gain code, offset code, inputs, both decisions) setting, and the
    run's mismatch draw."""
    body = "\n".join(setting_lines(bench, *setting) for setting in settings)
    draw = fingerprint(spice_run.run(bench.folder, run_name, deck(bench, body)))
    results = {}
    for name, gain, offset, inputs, both in settings:
        nets, signal, reference, current = read_setting(bench.folder / f"{name}.txt", bench.vdd, inputs, both)
        results[name] = nets
        print(f"offset_trim: {name}, gain code {gain}, offset code {offset}: at {inputs[0]:.5f} V signal "
              f"{signal * 1e6:.5f} uA, reference {reference * 1e6:.5f} uA, offset DAC {current * 1e9:+.3f} nA, "
              "net into sum " + ", ".join(" and ".join(f"{value * 1e6:.6f}" for value in pair)
                                          for pair in nets.values()) + " uA", flush=True)
    return results, draw


def estimates_of(found, steered):
    """Estimate at every setting and input, from its net current with d at 0."""
    return {name: {v_in: estimate(pair[0], steered) for v_in, pair in nets.items()}
            for name, nets in found.items()}


def main():
    try:
        bench = spice_run.Bench()
        print(f"offset_trim: corner {bench.corner}, seed {bench.seed or 'none'}", flush=True)

        # Measure at the buffer inputs with trims at zero and at other codes, as a tester does.
        # The steered current is taken at both ends of the span, and every other point is read
        # with d at 0 only.
        both = (PH_10, PH_4)
        settings = [("steering", 0, 0, both, True), ("untrimmed", 0, 0, (MIDDLE,), False),
                    (f"gain{-PROBE:+d}", -PROBE, 0, both, False), (f"gain{PROBE:+d}", PROBE, 0, both, False),
                    (f"offset{-PROBE:+d}", 0, -PROBE, (PH_10,), False),
                    (f"offset{PROBE:+d}", 0, PROBE, (PH_10,), False)]
        found, draw = measure(bench, settings, "characterize")
        steered, move = steered_current(found["steering"])
        print(f"offset_trim: steered current {steered * 1e6:.6f} uA, moving by {move:.2g} of itself "
              "between the ends of the span", flush=True)
        read = estimates_of(found, steered)
        estimates = {(gain, offset, v_in): read[name][v_in]
                     for name, gain, offset, inputs, _ in settings for v_in in inputs}
        gain, offset, predicted, step = plan(estimates)
        untrimmed = {**read["steering"], **read["untrimmed"]}
        gain_error = gain_error_pct(untrimmed)
        print(f"offset_trim: gain code {gain}, offset code {offset}, step {step * 1e3:.4f} mV, "
              f"predicted error before the offset trim {predicted * 1e3:+.4f} mV", flush=True)

        # Check the chosen codes, and that the second run drew the same mismatch
        trimmed, second_draw = measure(bench, [("trimmed", gain, offset, (MIDDLE,), False)], "trimmed")
        if second_draw != draw:
            raise TrimError(f"the second run drew threshold shifts {second_draw}, the first {draw}")
        final = estimates_of(trimmed, steered)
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
