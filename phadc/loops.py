"""Loop gains of every feedback amplifier"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from phadc import spice_run

# Each section opens its loops on its own copy of the modulator
SECTIONS = {
    "v2i": ("pm_v2i_deg",),
    "integrators": ("pm_integrator1_deg", "pm_integrator2_deg"),
    "dump": ("pm_dump_deg",),
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class LoopsError(Exception):
    pass


def deck(bench, section):
    benches = spice_run.ROOT / "benches"
    return f"""ph_adc loop gains, {section}
.include {bench.header}
.include {bench.netlist}
.include {benches / "tap_decode.inc"}
.include {benches / "loops" / "modulator.inc"}
.include {benches / "loops" / f"{section}.inc"}
.end
"""


def figures(section, log):
    """The margins that one section's log prints, each exactly once and as a number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise LoopsError(f"{section}: {line.strip()!r} is not a number") from error
        if not math.isfinite(value):
            raise LoopsError(f"{section}: {name} is {text}")
        if name in found:
            raise LoopsError(f"{section}: {name} is printed twice")
        found[name] = value
    missing = [name for name in SECTIONS[section] if name not in found]
    if missing:
        raise LoopsError(f"{section}: no {', '.join(missing)} in its log")
    return {name: found[name] for name in SECTIONS[section]}


def run_section(bench, section):
    return figures(section, spice_run.run(bench.folder, f"loops_{section}", deck(bench, section)))


def main():
    try:
        bench = spice_run.Bench()
        print(f"loops: corner {bench.corner}, sections {', '.join(SECTIONS)} side by side", flush=True)

        # Open every section's loops at once
        with ThreadPoolExecutor(max_workers=len(SECTIONS)) as pool:
            jobs = {section: pool.submit(run_section, bench, section) for section in SECTIONS}
            results = {section: job.result() for section, job in jobs.items()}

        for section, found in results.items():
            for name, value in found.items():
                print(f"{name} = {value:.6g}")
    except (LoopsError, spice_run.SpiceError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
