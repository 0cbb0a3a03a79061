"""Trim range and largest step"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

from phadc import spice_run

CODES = 128
MIDDLE = 64
DWELL_US = 100
RAMP_US = 2
SPAN_V = 0.5
REFERENCE_V = 1.2
# Runs of code indices, each its own transient from its own operating point. Neighbours share an
# index, so that every step lies inside one run, and the run that ends at code 0 closes with the
# steering check.
PARTS = ((0, 32), (32, MIDDLE), (MIDDLE, 96), (96, CODES - 1))
STEERED = 1
COLUMNS = ("sig_low", "ref_low", "sig_high", "ref_high", "offset_high", "dac_sum_high", "dac_dump_high")


class TrimRangeError(Exception):
    pass


def staircase(first, last, dwell_us=DWELL_US, steering=False):
    """Index and decision sources stepping the code index from first to last, one dwell each.

    The run starts from the operating point at first. With steering, the index returns to the
    middle after last if it is not there, and the high converter's decision rises for one more
    dwell.
    """
    if not 0 <= first <= last < CODES:
        raise ValueError(f"codes {first} to {last} are not a run of indices from 0 to {CODES - 1}")
    if not dwell_us > RAMP_US:
        raise ValueError(f"the dwell must exceed the {RAMP_US} us ramp, not {dwell_us} us")
    points = [f"{first}"]
    for step, index in enumerate(range(first + 1, last + 1), start=1):
        points += [f"{step * dwell_us:g}u", f"{index - 1}", f"{step * dwell_us + RAMP_US:g}u", f"{index}"]
    dwells = last - first + 1
    decision = ["vdecision", "decision_source", "0", "dc", "0"]
    decision_b = ["vdecision_b", "decision_b_source", "0", "dc", "{vdd}"]
    if steering:
        if last != MIDDLE:
            points += [f"{dwells * dwell_us:g}u", f"{last}", f"{dwells * dwell_us + RAMP_US:g}u", f"{MIDDLE}"]
            dwells += 1
        switch = dwells * dwell_us
        dwells += 1
        decision = ["vdecision", "decision_source", "0", "pwl(0", "0", f"{switch:g}u", "0",
                    f"{switch + 0.005:.3f}u", "{vdd})"]
        decision_b = ["vdecision_b", "decision_b_source", "0", "pwl(0", "{vdd}", f"{switch:g}u", "{vdd}",
                      f"{switch + 0.005:.3f}u", "0)"]
    lines = [
        "* Code staircase",
        spice_run.wrap(["vindex", "index", "0", "pwl(0"] + points[:-1] + [points[-1] + ")"]),
        "",
        "* Decision of the high converter's DAC through 1 kohm, with 5 ns edges",
        spice_run.wrap(decision),
        "rdecision decision_source d_high 1k",
        spice_run.wrap(decision_b),
        "rdecision_b decision_b_source d_b_high 1k",
        "",
    ]
    return "\n".join(lines), dwells


def deck(bench, name, first, last, steering):
    """One run of the staircase, sampled at the end of every dwell."""
    sources, dwells = staircase(first, last, steering=steering)
    benches = spice_run.ROOT / "benches"
    return f"""ph_adc trim range, code indices {first} to {last}
.include {bench.header}
.include {bench.netlist}
.include {benches / "held_modulator.inc"}
.include {benches / "tap_decode.inc"}
.include {benches / "trim_range" / "trim_decode.inc"}
.include {benches / "trim_range" / "converters.inc"}

{sources}
.control
set wr_singlescale
set wr_vecnames
save i(vmeter_sig_low) i(vmeter_ref_low) i(vmeter_sig_high) i(vmeter_ref_high) i(vmeter_offset_high)
+ i(vmeter_dac_sum_high) i(vmeter_dac_dump_high)

* Hold each code for {DWELL_US} us in one transient
* The selects that change at a group boundary of the multiplexer inject charge, which the converter
* loop (near 13 kHz at ss_cold) takes most of that time to settle. A gain step is 0.06% and an
* offset step 0.58 nA, so the tolerances sit far below the default.
option reltol=1e-6 abstol=1e-15 itl4=50
tran {DWELL_US}u {dwells * DWELL_US}u
linearize
let sig_low = i(vmeter_sig_low)
let ref_low = i(vmeter_ref_low)
let sig_high = i(vmeter_sig_high)
let ref_high = i(vmeter_ref_high)
let offset_high = i(vmeter_offset_high)
let dac_sum_high = i(vmeter_dac_sum_high)
let dac_dump_high = i(vmeter_dac_dump_high)
wrdata {name}.txt {" ".join(COLUMNS)}
.endc
.end
"""


def samples(columns, count, dwell=DWELL_US * 1e-6):
    """Rows at the end of each of count dwells, checked for their time and value."""
    missing = [name for name in ("time",) + COLUMNS if name not in columns]
    if missing:
        raise TrimRangeError(f"no {', '.join(missing)} column")
    time = columns["time"]
    if len(time) < count + 1:
        raise TrimRangeError(f"{len(time)} rows where {count + 1} were expected")
    rows = []
    for number in range(1, count + 1):
        if abs(time[number] - number * dwell) > 1e-3 * dwell:
            raise TrimRangeError(f"row {number} is at {time[number]:.6g} s, not at the end of dwell {number}")
        row = {name: columns[name][number] for name in COLUMNS}
        bad = [name for name, value in row.items() if not math.isfinite(value)]
        if bad:
            raise TrimRangeError(f"{bad[0]} is not a number at the end of dwell {number}")
        if row["ref_low"] <= 0 or row["ref_high"] <= 0:
            raise TrimRangeError(f"a reference current is not positive at the end of dwell {number}")
        rows.append(row)
    return rows


def gain(row):
    """Converter gain, the signal slope over the span times the reference over its converter's current."""
    return REFERENCE_V * (row["sig_high"] / row["ref_high"] - row["sig_low"] / row["ref_low"]) / SPAN_V


def offset_mv(row):
    """Offset DAC current referred to the input, its share of the reference current times 1.2 V."""
    return 1000 * REFERENCE_V * row["offset_high"] / row["ref_high"]


def ranges(levels):
    """Down and up range from the levels at both ends, whichever way the codes run."""
    first, last = levels[0], levels[CODES - 1]
    if last > first:
        return -first, last
    return -last, first


def largest(changes):
    """Largest change and the code that it steps into."""
    index = max(changes, key=lambda key: changes[key])
    return changes[index], index - MIDDLE


def nearness(part):
    """Distance from a run of indices to code 0 (index MIDDLE), zero when it holds it."""
    first, last = part
    return 0 if first <= MIDDLE <= last else min(abs(first - MIDDLE), abs(last - MIDDLE))


def figures(parts):
    """Trim figures from the rows of each run of PARTS, in that order.

    Each run starts from its own operating point, so a gain is only ever read as a ratio within
    one run: a run that holds code 0 (index MIDDLE) refers its gains to it, and one that does not
    refers them to the index that it shares with its neighbour nearer code 0, whose level is known
    by then. Steps are taken between neighbours of one run only.
    """
    if len(parts) != len(PARTS):
        raise TrimRangeError(f"{len(parts)} runs of codes where {len(PARTS)} were expected")
    for rows, (first, last) in zip(parts, PARTS):
        if len(rows) != last - first + 1:
            raise TrimRangeError(f"{len(rows)} codes from index {first} to {last}, where "
                                 f"{last - first + 1} were expected")
    gain_levels, offsets, gain_steps, offset_steps = {}, {}, {}, {}
    for number in sorted(range(len(PARTS)), key=lambda number: nearness(PARTS[number])):
        (first, last), rows = PARTS[number], parts[number]
        anchor = MIDDLE if first <= MIDDLE <= last else (first if first > MIDDLE else last)
        if anchor not in gain_levels and anchor != MIDDLE:
            raise TrimRangeError(f"the run from index {first} to {last} shares no index with a run nearer code 0")
        known = gain_levels.get(anchor, 0.0)
        reference = gain(rows[anchor - first])
        if not reference > 0:
            raise TrimRangeError(f"the gain at index {anchor} is {reference:.4g}")
        for position, index in enumerate(range(first, last + 1)):
            value = gain(rows[position])
            gain_levels.setdefault(index, 100 * ((value / reference) * (1 + known / 100) - 1))
            offsets.setdefault(index, offset_mv(rows[position]))
            if position:
                gain_steps[index] = 100 * abs(value / gain(rows[position - 1]) - 1)
                offset_steps[index] = abs(offset_mv(rows[position]) - offset_mv(rows[position - 1]))
    gain_down, gain_up = ranges(gain_levels)
    offset_down, offset_up = ranges(offsets)
    gain_step, gain_where = largest(gain_steps)
    offset_step, offset_where = largest(offset_steps)
    return {
        "gain_down_pct": gain_down, "gain_up_pct": gain_up, "gain_step_pct": gain_step,
        "offset_down_mv": offset_down, "offset_up_mv": offset_up, "offset_step_mv": offset_step,
        "offset_zero_mv": offsets[MIDDLE],
    }, gain_where, offset_where


def steering(rows):
    """Steered current into sum against into dump at code 0, from the two dwells after the run that ends there."""
    first, last = PARTS[STEERED]
    if len(rows) != last - first + 2:
        raise TrimRangeError(f"{len(rows)} dwells in the run that ends at code 0, where {last - first + 2} "
                             "were expected")
    held, raised = rows[-2], rows[-1]
    into_sum = raised["dac_sum_high"] - held["dac_sum_high"]
    into_dump = held["dac_dump_high"]
    if into_dump == 0:
        raise TrimRangeError("no steered current reaches the dump pin")
    return {
        "steer_error_pct": abs(into_sum / into_dump - 1) * 100,
        "steer_ua": abs(into_dump) * 1e6,
        "dump_step_pct": abs(raised["dac_dump_high"] / into_dump - 1) * 100,
        "iref_ua": held["ref_high"] * 1e6,
    }


def run_part(bench, name, first, last, steering_check):
    text = deck(bench, name, first, last, steering_check)
    _, dwells = staircase(first, last, steering=steering_check)
    spice_run.run(bench.folder, name, text)
    return samples(spice_run.read_columns(bench.folder / f"{name}.txt"), dwells)


def main():
    try:
        bench = spice_run.Bench()
        print(f"trim_range: corner {bench.corner}, code indices "
              + ", ".join(f"{first} to {last}" for first, last in PARTS)
              + f" as {len(PARTS)} runs side by side, {DWELL_US} us a code", flush=True)

        # Run every part of the staircase at once
        with ThreadPoolExecutor(max_workers=len(PARTS)) as pool:
            runs = [pool.submit(run_part, bench, f"trim_{first}_{last}", first, last, number == STEERED)
                    for number, (first, last) in enumerate(PARTS)]
            parts = [run.result() for run in runs]

        # Read the ranges, the largest steps and the steering at code 0
        found, gain_where, offset_where = figures(
            [rows[:last - first + 1] for rows, (first, last) in zip(parts, PARTS)])
        found.update(steering(parts[STEERED]))
        print(f"trim_range: the gain changes most into code {gain_where}, the offset into code {offset_where}",
              flush=True)
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
    except (TrimRangeError, ValueError, spice_run.SpiceError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
