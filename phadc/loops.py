"""Loop gains of every feedback amplifier"""

import math
import re
import resource
import sys

from phadc import spice_run

SECTIONS = ("v2i", "integrators", "dump")
MARGINS = ("pm_v2i_deg", "pm_integrator1_deg", "pm_integrator2_deg", "pm_dump_deg")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
STATISTICS = {"iterations": "Total iterations", "equations": "Circuit Equations"}
FALLBACK = re.compile(r"stepping failed|transient op started", re.IGNORECASE)


class LoopsError(Exception):
    pass


def deck(bench):
    """All sections in one run, one after the other, on the modulator with its trim decoder."""
    loops = spice_run.ROOT / "benches" / "loops"
    sections = "\n".join(f".include {loops / f'{section}.inc'}" for section in SECTIONS)
    return f"""ph_adc loop gains
.include {bench.header}
.include {bench.netlist}
.include {spice_run.TRIM_DECODER}
.include {loops / "modulator.inc"}

* Every ac analysis solves its own operating point, and direct Newton iteration does not converge
* on this circuit, so go straight to gmin stepping. Keep the default step limit (itl2), because
* short steps made gmin stepping crawl at ff_hot. Let gmin fall by up to 30 times a step
* (gminfactor), which halves the iterations; at 1000 gmin stepping failed.
.options klu noopiter gminfactor=30

{sections}

.control
rusage all
.endc
.end
"""


def figures(log):
    """The margins that the log prints, each exactly once and as a number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise LoopsError(f"{line.strip()!r} is not a number") from error
        if not math.isfinite(value):
            raise LoopsError(f"{name} is {text}")
        if name in found:
            raise LoopsError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in MARGINS if name not in found]
    if missing:
        raise LoopsError(f"no {', '.join(missing)} in the log")
    return {name: found[name] for name in MARGINS}


def fallbacks(log):
    """Fail a run in which gmin stepping gave up on an operating point.

    Source stepping and the transient operating point have settled on states with the converters
    out of regulation, where the margins would not be the circuit's.
    """
    for line in log.splitlines():
        if FALLBACK.search(line):
            raise LoopsError(f"an operating point was not found by gmin stepping: {line.strip()!r}")


def statistics(log):
    """Newton iterations and circuit equations of the run, from its rusage lines."""
    found = {}
    for line in log.splitlines():
        label, _, text = line.partition("=")
        for key, wanted in STATISTICS.items():
            if label.strip() != wanted:
                continue
            try:
                found[key] = int(text.strip())
            except ValueError as error:
                raise LoopsError(f"{line.strip()!r} is not a count") from error
    missing = [STATISTICS[key] for key in STATISTICS if key not in found]
    if missing:
        raise LoopsError(f"no {', '.join(missing)} in the log")
    return found


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        bench = spice_run.Bench()
        print(f"loops: corner {bench.corner}, sections {', '.join(SECTIONS)} in one run", flush=True)

        # Run every section
        start = cpu_seconds()
        log = spice_run.run(bench.folder, "loops", deck(bench))
        cpu = cpu_seconds() - start

        # Report the run and its margins
        fallbacks(log)
        found = figures(log)
        counts = statistics(log)
        print(f"loops: {counts['iterations']} iterations on {counts['equations']} equations, "
              f"{cpu:.1f} CPU seconds", flush=True)
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
    except (LoopsError, spice_run.SpiceError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
