"""ngspice runs of the command benches"""

import math
import os
import re
import subprocess
from pathlib import Path

from phadc import waveform

ROOT = Path(__file__).resolve().parents[1]
FRONT_END = ROOT / "spice" / "front_end.spice"
TRIM_DECODER = ROOT / "build" / "logic" / "trim_decoder.spice"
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
        for path in (self.header, self.netlist, TRIM_DECODER):
            if not path.is_file():
                raise SpiceError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)

    def includes(self):
        return (f".include {self.header}\n.include {self.netlist}\n.include {FRONT_END}\n"
                f".include {TRIM_DECODER}\n")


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


def code_bits(code):
    """Bits 0 to 6 of a two's complement trim code, as 0 or 1."""
    if not -64 <= code <= 63:
        raise ValueError(f"trim code {code} is out of range")
    word = code % (1 << TRIM_BITS)
    return [(word >> index) & 1 for index in range(TRIM_BITS)]


def trim_pin_names():
    return [f"gain_trim_{index}" for index in range(TRIM_BITS)] + [
        f"offset_trim_{index}" for index in range(TRIM_BITS)]


def tap_select_names():
    return ([f"sel_lo_{index}" for index in range(8)] + [f"sel_lo_b_{index}" for index in range(8)]
            + [f"sel_hi_{index}" for index in range(16)] + [f"sel_hi_b_{index}" for index in range(16)])


def trim_decoder(gain_code=0, offset_code=0):
    """The trim decoder, each of its pins driven through 1 kohm from a DC source at 0 or vdd.

    Nodes: sel_lo_*, sel_lo_b_*, sel_hi_*, sel_hi_b_* (tap selects), offset_trim_* and trim_b_*
    (offset DAC word). The level sources are named v<pin>_level, for alter_trim.
    """
    levels = code_bits(gain_code) + code_bits(offset_code)
    lines = []
    for pin, level in zip(trim_pin_names(), levels):
        lines.append(f"v{pin}_level {pin}_level 0 dc {{{level}*vdd}}")
        lines.append(f"r{pin} {pin}_level {pin} 1k")
    trim_b = [f"trim_b_{index}" for index in range(TRIM_BITS)]
    lines.append(wrap(["xtrim_decoder"] + trim_pin_names() + tap_select_names() + trim_b
                      + ["vdd", "0", "trim_decoder"]))
    return "\n".join(lines) + "\n"


def alter_trim(gain_code, offset_code, vdd):
    """Control lines that set the trim pins of trim_decoder to new codes."""
    levels = code_bits(gain_code) + code_bits(offset_code)
    return "\n".join(f"alter v{pin}_level dc = {level * vdd:g}"
                     for pin, level in zip(trim_pin_names(), levels))


def front_end():
    """Both converters of the front end, on the tap selects of trim_decoder.

    Nodes: vin and vref (the OTA inputs), ib_sig and ib_ref (bias), sig_out and ref_out
    (copy drains).
    """
    return wrap(["xfront_end", "vdd", "0", "vin", "vref", "ib_sig", "ib_ref", "sig_out", "ref_out"]
                + tap_select_names() + ["front_end"]) + "\n"


def offset_dac(sum_node="sum"):
    """Offset DAC between iunit, a summing node and dump, on the trim word of trim_decoder."""
    word = [f"offset_trim_{index}" for index in range(TRIM_BITS)] + [
        f"trim_b_{index}" for index in range(TRIM_BITS)]
    return wrap(["xoffset_dac", "vdd", "0", "iunit", sum_node, "dump"] + word + ["offset_dac"]) + "\n"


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
