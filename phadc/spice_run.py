"""ngspice runs of the command benches"""

import math
import os
import re
import subprocess
from pathlib import Path

from phadc import waveform

ROOT = Path(__file__).resolve().parents[1]
FRONT_END = ROOT / "spice" / "front_end.spice"
MIDDLE_TAP = 64
TRIM_BITS = 7

# Same settings as signoff's own runs, with more digits for echoed results
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=12
set ngbehavior=hsa
"""

FAILURES = re.compile(
    r"^\s*error\b|aborted|could not find a valid modelname|singular matrix|timestep too small"
    r"|no such (vector|plot)|unknown subckt|not available or has zero length|simulation\(s\) aborted",
    re.IGNORECASE,
)


class SpiceError(Exception):
    pass


class Bench:
    """What signoff passes to a command bench, read from the environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise SpiceError(f"{', '.join(missing)} not set: run this bench through signoff sim")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.seed = environ.get("SIGNOFF_SEED", "")
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
        except ValueError as error:
            raise SpiceError(f"SIGNOFF_VDD is {environ['SIGNOFF_VDD']!r}") from error
        if not math.isfinite(self.vdd) or not 1.0 < self.vdd < 2.5:
            raise SpiceError(f"SIGNOFF_VDD is {self.vdd}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n.include {FRONT_END}\n"


def run(folder, name, deck):
    """Write a deck into folder, run ngspice on it and return its log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck_path}, see {log_path}")
    bad = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if bad:
        raise SpiceError(f"{deck_path}: {bad[0]} (see {log_path})")
    return text


def bus(name, count):
    return [f"{name}[{index}]" for index in range(count)]


def wrap(words, indent="+ ", width=100):
    """SPICE continuation lines from a list of words."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def tap_levels(gain_code):
    """Levels of sel_lo, sel_lo_b, sel_hi and sel_hi_b, in port order, as 0 or 1."""
    if not -64 <= gain_code <= 63:
        raise ValueError(f"gain code {gain_code} is out of range")
    tap = gain_code + MIDDLE_TAP
    low = [1 if index == tap % 8 else 0 for index in range(8)]
    high = [1 if index == tap // 8 else 0 for index in range(16)]
    return low + [1 - level for level in low] + high + [1 - level for level in high]


def trim_levels(code):
    """Levels of trim[0..6] and trim_b[0..6] for a two's complement code, as 0 or 1."""
    if not -64 <= code <= 63:
        raise ValueError(f"offset code {code} is out of range")
    word = code % (1 << TRIM_BITS)
    bits = [(word >> index) & 1 for index in range(TRIM_BITS)]
    return bits + [1 - bit for bit in bits]


def tap_select_names():
    return bus("sel_lo", 8) + bus("sel_lo_b", 8) + bus("sel_hi", 16) + bus("sel_hi_b", 16)


def trim_names():
    return bus("trim", TRIM_BITS) + bus("trim_b", TRIM_BITS)


def static_sources(prefix, names, levels):
    """One DC source a logic line, at vss or vdd."""
    lines = []
    for name, level in zip(names, levels):
        node = f"{prefix}_{name}"
        lines.append(f"v{node.replace('[', '_').replace(']', '')} {node} 0 dc {{{level}*vdd}}")
    return "\n".join(lines)


def alter_sources(prefix, names, levels, vdd):
    """Control lines that set the DC sources of static_sources to new levels."""
    return "\n".join(
        f"alter v{prefix}_{name.replace('[', '_').replace(']', '')} dc = {level * vdd:g}"
        for name, level in zip(names, levels))


def front_end(gain_code=0):
    """Both converters of the front end, with the tap selects from DC sources.

    Nodes: vin and vref (the OTA inputs), ib_sig and ib_ref (bias), sig_out and ref_out
    (copy drains).
    """
    selects = [f"gain_{name}" for name in tap_select_names()]
    lines = [
        wrap(["xfront_end", "vdd", "0", "vin", "vref", "ib_sig", "ib_ref", "sig_out", "ref_out"]
             + selects + ["front_end"]),
        static_sources("gain", tap_select_names(), tap_levels(gain_code)),
    ]
    return "\n".join(lines) + "\n"


def offset_dac(code=0, sum_node="sum"):
    """Offset DAC between iunit, a summing node and dump, with its trim word from DC sources."""
    pins = [f"offset_{name}" for name in trim_names()]
    lines = [
        wrap(["xoffset_dac", "vdd", "0", "iunit", sum_node, "dump"] + pins + ["offset_dac"]),
        static_sources("offset", trim_names(), trim_levels(code)),
    ]
    return "\n".join(lines) + "\n"


def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        return waveform.read_table(path, ordered=False)
    except waveform.WaveformError as error:
        raise SpiceError(str(error)) from error


def echoed(text, tag):
    """Rows of numbers from control lines echoed as 'tag label value ...'."""
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) < 3:
            raise SpiceError(f"line {number} is garbled: {line.strip()!r}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError as error:
            raise SpiceError(f"line {number} is garbled: {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"line {number} holds a value that is not a number: {line.strip()!r}")
        if words[1] in rows:
            raise SpiceError(f"{words[1]} is reported twice")
        rows[words[1]] = values
    return rows
