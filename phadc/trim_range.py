"""Trim range and largest step"""

import math
import re
import resource
import sys

from phadc import spice_run

TAPS = 128
MIDDLE_TAP = 64
CODES = range(-64, 64)
REFERENCE_V = 1.2
TAP_NODE = "xmodulator.xfront_end.xstrings.t[{index}]"
# Print results to a file of their own, because ngspice interleaves its notes with printed lines in the log
RESULTS = "trim_points.txt"

# Codes converted directly at the top of the span: zero, one code a bit for the weights, then the
# top end and both sides of the carries into bits 5 and 6. Zero and both ends are also converted at
# the bottom, for the gain over the span.
HIGH_V = 1.15
LOW_V = 0.65
WEIGHT_CODES = (1, 2, 4, 8, 16, 32, -64)
CHECKED_CODES = (63, 31, -1, -32, -33)
END_CODES = (0, -64, 63)
POINT_COLUMNS = ("offset", "reference", "signal", "hold", "input")

# Largest disagreement allowed between a converted code and the sum of its bit weights (mV, a
# thirty-fifth of a step), and between a converted gain code and its tap ratio (%). The gain bound
# is a third of a step, so that a wrong tap fails, while the converted ends sit up to 0.0045% from
# their tap ratios at the corners.
CARRY_LIMIT_MV = 0.01
GAIN_LIMIT_PCT = 0.02
HOLD_LIMIT_V = 0.05


class TrimRangeError(Exception):
    pass


def vector_prefix(code, input_name="high"):
    """Vector name of a code at one input, since a sign cannot stand in one."""
    return f"{input_name}_{'m' if code < 0 else 'p'}{abs(code)}"


def point_lines(code, input_name="high"):
    """Let and print the currents into sum, the hold error and the input after an op."""
    prefix = vector_prefix(code, input_name)
    return [
        f"let {prefix}_offset = i(vmeter_offset)",
        f"let {prefix}_reference = i(vmeter_ref)",
        f"let {prefix}_signal = i(vmeter_sig)",
        f"let {prefix}_hold = v(sum) - v(xmodulator.vcm)",
        f"let {prefix}_input = v(vin)",
    ] + [f"print {prefix}_{column} >> {RESULTS}" for column in POINT_COLUMNS]


def steering_lines(level):
    return [
        f"let steering_{level}_sum = i(vmeter_dac_sum)",
        f"let steering_{level}_dump = i(vmeter_dac_dump)",
        f"print steering_{level}_sum >> {RESULTS}",
        f"print steering_{level}_dump >> {RESULTS}",
    ]


def control(vdd):
    """Control lines: code 0 with every tap, each converted code, the ends at the low input, the decision raised."""
    lines = ["* Code 0, with every tap of the signal string", "op"] + point_lines(0) + steering_lines("low")
    for index in range(TAPS):
        lines += [f'let tap_{index} = "{TAP_NODE.format(index=index)}"', f"print tap_{index} >> {RESULTS}"]
    lines.append("destroy all")
    for code in WEIGHT_CODES + CHECKED_CODES:
        lines += ["", f"* Code {code:+d}", spice_run.alter_trim(code, code, vdd), "op"]
        lines += point_lines(code) + ["destroy all"]
    lines += ["", f"* Input at {LOW_V} V", f"alter vinput dc = {LOW_V}"]
    for code in END_CODES:
        lines += ["", f"* Code {code:+d} at {LOW_V} V", spice_run.alter_trim(code, code, vdd), "op"]
        lines += point_lines(code, "low") + ["destroy all"]
    lines += ["", f"* Decision raised at code 0 and {HIGH_V} V", f"alter vinput dc = {HIGH_V}",
              spice_run.alter_trim(0, 0, vdd),
              f"alter vdecision_level dc = {vdd:g}", "alter vdecision_b_level dc = 0", "op"]
    lines += steering_lines("high") + ["", "inventory", "rusage all"]
    return "\n".join(lines)


def deck(bench):
    benches = spice_run.ROOT / "benches"
    return f"""ph_adc trim range at operating points
.include {bench.header}
.include {bench.netlist}
.include {spice_run.TRIM_DECODER}
.include {benches / "held_modulator.inc"}
.include {benches / "trim_range" / "converter.inc"}

* Trim pins through 1 kohm, and the decoder
{spice_run.trim_decoder(0, 0)}
.control
* A gain step is 0.06% and an offset step 0.58 nA, so the tolerances sit far below the default.
* Go straight to gmin stepping, because every op ends up there, even next to a solved point,
* and cap each gmin step at 15 iterations, which saves a quarter of the iterations (itl2).
option klu reltol=1e-6 abstol=1e-15 noopiter itl2=15

{control(bench.vdd)}
.endc
.end
"""


PRINTED = re.compile(r"^(tap_\d+|(?:high|low)_[mp]\d+_[a-z]+|steering_[a-z]+_[a-z]+) = (\S+)\s*$")


def printed(text):
    """Vectors printed as 'name = value' by the run, by name."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = PRINTED.match(line.strip())
        if not match:
            continue
        key, word = match.groups()
        try:
            value = float(word)
        except ValueError as error:
            raise TrimRangeError(f"line {number} is garbled: {line.strip()!r}") from error
        if not math.isfinite(value):
            raise TrimRangeError(f"{key} is not a number on line {number}")
        if key in values:
            raise TrimRangeError(f"{key} is printed twice")
        values[key] = value
    return values


def read_results(text):
    """Tap voltages, the points at each converted code, and the steering pair, from the printed results."""
    values = printed(text)

    def take(key):
        if key not in values:
            raise TrimRangeError(f"the run printed no {key}")
        return values[key]

    taps = [take(f"tap_{index}") for index in range(TAPS)]
    points = {code: {column: take(f"{vector_prefix(code)}_{column}") for column in POINT_COLUMNS}
              for code in (0,) + WEIGHT_CODES + CHECKED_CODES}
    low_points = {code: {column: take(f"{vector_prefix(code, 'low')}_{column}") for column in POINT_COLUMNS}
                  for code in END_CODES}
    pairs = {level: (take(f"steering_{level}_sum"), take(f"steering_{level}_dump")) for level in ("low", "high")}
    return taps, points, low_points, pairs


INVENTORY = re.compile(r"^[A-Za-z][\w ]*: (\d+)$")
RUSAGE = {"Total analysis time (seconds)": "seconds", "Total iterations": "iterations"}


def usage(text):
    """Analysis time, Newton iterations and device count, from inventory and rusage in the log."""
    found, inventory = {}, False
    for line in (line.strip() for line in text.splitlines()):
        if line == "Circuit Inventory":
            inventory = True
            found["devices"] = 0
        elif inventory and INVENTORY.match(line):
            found["devices"] += int(INVENTORY.match(line).group(1))
        elif "=" in line:
            inventory = False
            label, _, value = line.partition("=")
            if label.strip() in RUSAGE:
                found[RUSAGE[label.strip()]] = float(value)
    return found


def offset_mv(point):
    """Offset DAC current referred to the input, its share of the reference current times 1.2 V."""
    return 1000 * REFERENCE_V * point["offset"] / point["reference"]


def checked_points(points, input_v):
    """The points, each checked for its input, positive currents and a summing node held at vcm."""
    for code, point in points.items():
        if abs(point["input"] - input_v) > 1e-3:
            raise TrimRangeError(f"the input sits at {point['input']:.4f} V at code {code}, not {input_v} V")
        if not point["reference"] > 0:
            raise TrimRangeError(f"the reference current is {point['reference']:.4g} A at code {code}")
        if not point["signal"] > 0:
            raise TrimRangeError(f"the signal current is {point['signal']:.4g} A at code {code}")
        if abs(point["hold"]) > HOLD_LIMIT_V:
            raise TrimRangeError(f"sum sits {point['hold'] * 1e3:.1f} mV from vcm at code {code}")
    return points


def ranges(first, last):
    """Down and up range from the levels at both ends against code 0, whichever way the codes run."""
    if last > first:
        return -first, last
    return -last, first


def largest(steps):
    """Largest step and the code that it steps into, from steps keyed by that code."""
    if not steps:
        raise TrimRangeError("no steps")
    code = max(steps, key=lambda key: (steps[key], -key))
    return steps[code], code


def gain_levels(taps):
    """Gain at each code against code 0, in percent.

    The sensed tap carries no current, so the converter's current at code k is the input over the
    resistance below tap k + 64, and that resistance follows the tap's voltage in one solution.
    """
    if len(taps) != TAPS:
        raise TrimRangeError(f"{len(taps)} tap voltages where {TAPS} were expected")
    for index, value in enumerate(taps):
        if not (math.isfinite(value) and value > 0):
            raise TrimRangeError(f"tap {index} sits at {value:.4g} V")
    for index in range(1, TAPS):
        if not taps[index] > taps[index - 1]:
            raise TrimRangeError(f"tap {index} sits no higher than tap {index - 1}")
    middle = taps[MIDDLE_TAP]
    return {code: 100 * (middle / taps[code + MIDDLE_TAP] - 1) for code in CODES}


def gain_steps(taps):
    """Largest gain step in percent and the code that it steps into, from the tap voltages."""
    gain_levels(taps)
    steps = {code: 100 * abs(taps[code + MIDDLE_TAP - 1] / taps[code + MIDDLE_TAP] - 1) for code in CODES[1:]}
    return largest(steps)


def span_gain(high, low):
    """Converter gain, the signal slope over the span times the reference over its converter's current."""
    return REFERENCE_V * (high["signal"] / high["reference"] - low["signal"] / low["reference"]) / (HIGH_V - LOW_V)


def gain_ranges(points, low_points):
    """Down and up gain range in percent, from the ends converted at both inputs against code 0."""
    missing = [code for code in END_CODES if code not in points or code not in low_points]
    if missing:
        raise TrimRangeError(f"code {missing[0]} was not converted at both inputs")
    gains = {code: span_gain(points[code], low_points[code]) for code in END_CODES}
    if not gains[0] > 0:
        raise TrimRangeError(f"the gain at code 0 is {gains[0]:.4g}")
    levels = {code: 100 * (gain / gains[0] - 1) for code, gain in gains.items()}
    return ranges(levels[CODES[0]], levels[CODES[-1]])


def check_gain(points, levels):
    """Each converted code's current ratio against its tap ratio, worst disagreement in percent."""
    zero = points[0]["signal"] / points[0]["reference"]
    worst = 0.0
    for code, point in sorted(points.items()):
        converted = 100 * (point["signal"] / point["reference"] / zero - 1)
        miss = abs(converted - levels[code])
        if miss > GAIN_LIMIT_PCT:
            raise TrimRangeError(f"gain code {code} converts to {converted:+.5f}%, {miss:.5f}% from its tap "
                                 f"ratio {levels[code]:+.5f}% (limit {GAIN_LIMIT_PCT}%)")
        worst = max(worst, miss)
    return worst


def bit_weights(levels):
    """Weight of each bit in mV, from the codes that set that bit alone."""
    missing = [code for code in (0,) + WEIGHT_CODES if code not in levels]
    if missing:
        raise TrimRangeError(f"no offset at code {missing[0]}")
    return [levels[code] - levels[0] for code in WEIGHT_CODES]


def predicted(weights, code):
    """Offset at a code against code 0, as the sum of the weights of its set bits."""
    return sum(weight for bit, weight in zip(spice_run.code_bits(code), weights) if bit)


def check_carries(levels, weights):
    """Each converted code against the sum of its bit weights, worst disagreement in mV."""
    worst = 0.0
    for code, level in sorted(levels.items()):
        expected = predicted(weights, code)
        miss = abs(level - levels[0] - expected)
        if miss > CARRY_LIMIT_MV:
            raise TrimRangeError(f"offset code {code} converts to {level - levels[0]:+.4f} mV, {miss:.4f} mV "
                                 f"from the sum of its bit weights (limit {CARRY_LIMIT_MV} mV)")
        worst = max(worst, miss)
    return worst


def offset_figures(levels):
    """Ranges from the converted ends, steps from the bit weights, all against code 0."""
    for code in (CODES[0], CODES[-1]):
        if code not in levels:
            raise TrimRangeError(f"no offset at code {code}")
    weights = bit_weights(levels)
    worst = check_carries(levels, weights)
    down, up = ranges(levels[CODES[0]] - levels[0], levels[CODES[-1]] - levels[0])
    steps = {code: abs(predicted(weights, code) - predicted(weights, code - 1)) for code in CODES[1:]}
    step, where = largest(steps)
    found = {"offset_down_mv": down, "offset_up_mv": up, "offset_step_mv": step, "offset_zero_mv": levels[0]}
    return found, where, worst, weights


def steering(pairs, reference):
    """Steered current into sum against into dump at code 0."""
    held, raised = pairs["low"], pairs["high"]
    into_sum = raised[0] - held[0]
    into_dump = held[1]
    if into_dump == 0:
        raise TrimRangeError("no steered current reaches the dump pin")
    return {
        "steer_error_pct": abs(into_sum / into_dump - 1) * 100,
        "steer_ua": abs(into_dump) * 1e6,
        "dump_step_pct": abs(raised[1] / into_dump - 1) * 100,
        "iref_ua": reference * 1e6,
    }


def figures(taps, points, low_points, pairs):
    points = checked_points(points, HIGH_V)
    low_points = checked_points(low_points, LOW_V)
    gain_down, gain_up = gain_ranges(points, low_points)
    gain_step, gain_where = gain_steps(taps)
    gain_miss = check_gain(points, gain_levels(taps))
    offset_found, offset_where, offset_miss, weights = offset_figures(
        {code: offset_mv(point) for code, point in points.items()})
    found = {"gain_down_pct": gain_down, "gain_up_pct": gain_up, "gain_step_pct": gain_step}
    found.update(offset_found)
    found.update(steering(pairs, points[0]["reference"]))
    return found, {"gain_where": gain_where, "offset_where": offset_where, "gain_miss": gain_miss,
                   "offset_miss": offset_miss, "weights": weights}


def main():
    try:
        bench = spice_run.Bench()
        codes = (0,) + WEIGHT_CODES + CHECKED_CODES
        print(f"trim_range: corner {bench.corner}, one run of {len(codes) + len(END_CODES) + 1} operating "
              f"points, codes " + ", ".join(f"{code:+d}" for code in codes) + f" at {HIGH_V} V, "
              + ", ".join(f"{code:+d}" for code in END_CODES) + f" at {LOW_V} V", flush=True)

        # Solve every point in one run
        results = bench.folder / RESULTS
        results.unlink(missing_ok=True)
        text = spice_run.run(bench.folder, "trim_points", deck(bench))
        if not results.is_file():
            raise TrimRangeError(f"the run wrote no {results}")
        taps, points, low_points, pairs = read_results(results.read_text())
        spent = usage(text)
        child = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"trim_range: {spent.get('devices', math.nan):.0f} devices, {spent.get('iterations', math.nan):.0f} "
              f"iterations, analysis {spent.get('seconds', math.nan):.1f} s, ngspice CPU "
              f"{child.ru_utime + child.ru_stime:.1f} s", flush=True)

        # Read the figures and check the converted codes
        found, detail = figures(taps, points, low_points, pairs)
        print(f"trim_range: bit weights " + ", ".join(f"{weight:+.5f}" for weight in detail["weights"])
              + " mV, bits 0 to 6", flush=True)
        print(f"trim_range: converted codes within {detail['offset_miss']:.5f} mV of their bit weights and "
              f"{detail['gain_miss']:.5f}% of their tap ratios", flush=True)
        print(f"trim_range: the gain changes most into code {detail['gain_where']}, the offset into code "
              f"{detail['offset_where']}", flush=True)
        for key, value in found.items():
            print(f"{key} = {value:.6g}")
    except (TrimRangeError, ValueError, spice_run.SpiceError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
