"""Conversion bench measurement"""

import argparse
import math
import os
import sys
from pathlib import Path

from phadc import decode, loop, waveform

COLUMNS = ("time", "clk", "rst", "bitstream", "decision", "electrode", "x1", "x2", "vcm", "supply")
ELECTRODE_TOLERANCE = 1e-3


class ConversionError(Exception):
    pass


def measure(columns, gain_code=0, index=0):
    """Figures of one conversion from the run's columns, the first one after reset by default."""
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise ConversionError(f"missing columns {', '.join(missing)}")
    time = columns["time"]
    level = max(columns["clk"]) / 2.0
    if level < 0.5:
        raise ConversionError("the clock never rises")

    # Find the integration window from the integrator reset
    edges = waveform.crossings(time, columns["clk"], level)
    if len(edges) < 3:
        raise ConversionError("fewer than three clock edges")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    starts = waveform.crossings(time, columns["rst"], level, rising=False)
    if len(starts) <= index:
        raise ConversionError(f"the integrator reset falls {len(starts)} times, fewer than needed for conversion {index + 1}")
    start = starts[index]
    first = max((index for index, edge in enumerate(edges) if edge <= start), default=None)
    if first is None or start - edges[first] > 0.25 * period:
        raise ConversionError("the integrator reset does not fall on a rising clock edge")
    last = first + loop.DECISIONS
    if last >= len(edges):
        raise ConversionError(f"the run ends before decision {loop.DECISIONS}")
    end = edges[last]
    if waveform.value_at(time, columns["rst"], end - 0.25 * period) > level:
        raise ConversionError("the integrator reset rises before the last decision")
    if waveform.value_at(time, columns["rst"], min(end + 0.25 * period, time[-1])) < level:
        raise ConversionError("the integrator reset does not rise after the last decision")

    # Read each decision just before the next rising edge
    # The comparator latch still holds the same decision there, so a mis-latched register shows.
    bits = []
    for number, index in enumerate(range(first + 1, last + 1), start=1):
        moment = edges[index] - 0.1 * period
        bit = 1 if waveform.value_at(time, columns["bitstream"], moment) > level else 0
        latched = 1 if waveform.value_at(time, columns["decision"], moment) > level else 0
        if bit != latched:
            raise ConversionError(f"decision {number} is {bit} in the register but {latched} in the comparator latch")
        bits.append(bit)
    code = loop.count(bits)

    v_in = waveform.mean(time, columns["electrode"], edges[first], end)
    v_est = decode.voltage(code, gain_code)
    x1 = [abs(a - b) for a, b in zip(columns["x1"], columns["vcm"])]
    x2 = [abs(a - b) for a, b in zip(columns["x2"], columns["vcm"])]
    inside = [index for index, t in enumerate(time) if edges[first] <= t <= end]
    return {
        "code": code,
        "vin_v": v_in,
        "error_mv": abs(v_est - v_in) * 1000.0,
        "supply_ua": abs(waveform.mean(time, columns["supply"], edges[first], end)) * 1e6,
        "peak_x1_v": max(x1[index] for index in inside),
        "peak_x2_v": max(x2[index] for index in inside),
        "ones": sum(bits),
        "start_x1_v": waveform.value_at(time, columns["x1"], start) - waveform.value_at(time, columns["vcm"], start),
    }


def consecutive(argv=None):
    """Figures of two conversions in one run, for the period-0 steering check."""
    parser = argparse.ArgumentParser(description="Codes of two consecutive conversions")
    parser.add_argument("table")
    args = parser.parse_args(argv)
    try:
        columns = waveform.read_table(args.table)
        results = [measure(columns, index=index) for index in (0, 1)]
    except (waveform.WaveformError, ConversionError, ValueError) as error:
        print(f"conversion: {args.table}: {error}", file=sys.stderr)
        return 1
    for number, figures in enumerate(results, start=1):
        for name, value in figures.items():
            print(f"{name}_{number} = {value:.6g}")
    print(f"code_difference = {abs(results[0]['code'] - results[1]['code'])}")
    return 0


def label(volts):
    """Figure suffix of an input written in volts, 0.65 giving 0v65."""
    return volts.replace(".", "v")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the conversion bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--inputs", nargs="+", required=True, help="the electrode voltages that the deck ran, in volts")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    results = []
    for volts in args.inputs:
        path = folder / f"conversion_{volts}.txt"
        print(f"conversion: reading {path}", flush=True)
        try:
            nominal = float(volts)
            if not math.isfinite(nominal):
                raise ValueError(f"the input {volts!r} is not a voltage")
            figures = measure(waveform.read_table(path))
            if abs(figures["vin_v"] - nominal) > ELECTRODE_TOLERANCE:
                raise ConversionError(f"the electrode sits at {figures['vin_v']:.6g} V, not at {volts} V")
        except (waveform.WaveformError, ConversionError, ValueError) as error:
            print(f"conversion: {path}: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name}_{label(volts)} = {value:.6g}")
        results.append(figures)
    for name in ("error_mv", "supply_ua", "peak_x1_v", "peak_x2_v"):
        print(f"{name} = {max(figures[name] for figures in results):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
