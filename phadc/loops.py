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
# Runs side by side. Each AC run solves its own operating point, so the converter section runs
# once for each tap index and the integrator section once for each decision, and no run is much
# longer than the others.
RUNS = {
    "v2i_index0": ("v2i", "set loops_indices = ( 0 )"),
    "v2i_index64": ("v2i", "set loops_indices = ( 64 )"),
    "v2i_index127": ("v2i", "set loops_indices = ( 127 )"),
    "integrators_decision0": ("integrators", "set loops_decisions = ( 0 )"),
    "integrators_decision1": ("integrators", "set loops_decisions = ( 1 )"),
    "dump": ("dump", ""),
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class LoopsError(Exception):
    pass


def deck(bench, section, settings=""):
    """One section on the modulator, after a control block that sets the run's own variables."""
    benches = spice_run.ROOT / "benches"
    control = f".control\n{settings}\n.endc\n" if settings else ""
    return f"""ph_adc loop gains, {section}
.include {bench.header}
.include {bench.netlist}
.include {benches / "tap_decode.inc"}
.include {benches / "loops" / "modulator.inc"}
{control}.include {benches / "loops" / f"{section}.inc"}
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


def run(bench, name):
    section, settings = RUNS[name]
    return figures(section, spice_run.run(bench.folder, f"loops_{name}", deck(bench, section, settings)))


def worst(results):
    """Smallest margin of each figure over the runs that print it."""
    margins = {}
    for found in results.values():
        for figure, value in found.items():
            margins[figure] = min(value, margins.get(figure, value))
    missing = [figure for names in SECTIONS.values() for figure in names if figure not in margins]
    if missing:
        raise LoopsError(f"no run printed {', '.join(missing)}")
    return margins


def main():
    try:
        bench = spice_run.Bench()
        print(f"loops: corner {bench.corner}, runs {', '.join(RUNS)} side by side", flush=True)

        # Open every run's loops at once
        with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
            jobs = {name: pool.submit(run, bench, name) for name in RUNS}
            results = {name: job.result() for name, job in jobs.items()}

        for name, value in worst(results).items():
            print(f"{name} = {value:.6g}")
    except (LoopsError, spice_run.SpiceError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
