"""DC check of the strings' metal from a resistance extraction"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/ngspice/sky130.lib.spice"

# Tap index of each gain code in the record, the code plus 64
CODES = {-64: 0, 0: 64, 63: 127}
LIMIT_PCT = 0.01
INPUT_V = 1.15
REFERENCE_V = 1.2

# Currents into the signal and reference tops in the two excitations
DRIVE_A = (2e-6, 2e-6)
DRIVE_B = (2e-6, 1e-6)

RESISTOR = re.compile(r"res_high_po")
TRANSISTOR = re.compile(r"fet")


class MetalError(Exception):
    pass


def net_of(node):
    """Net of an extracted node, the name before Magic's suffix."""
    for mark in ("__", "."):
        if mark in node:
            return node.split(mark, 1)[0]
    return node


def value(text, where):
    try:
        number = float(text)
    except ValueError as error:
        raise MetalError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(number):
        raise MetalError(f"{where}: {text!r} is not finite")
    return number


def parse(path):
    """Read a flat extracted netlist into its ports, wires and devices."""
    path = Path(path)
    if not path.is_file():
        raise MetalError(f"{path} is missing")
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise MetalError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    ports, wires, resistors, transistors = None, [], [], []
    for number, line in lines:
        fields = line.split()
        where = f"{path}:{number}"
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise MetalError(f"{where}: a second .subckt, the netlist must be flat")
            ports = fields[2:]
        elif head == ".ends" or head.startswith("c"):
            continue
        elif head.startswith("r"):
            if len(fields) < 4:
                raise MetalError(f"{where}: wire with too few fields: {line.strip()}")
            ohms = value(fields[3], where)
            if ohms < 0:
                raise MetalError(f"{where}: negative wire resistance {ohms}")
            wires.append((fields[1], fields[2], ohms))
        elif head.startswith("x"):
            model = next((field for field in fields[1:] if "=" not in field and "sky130" in field), None)
            if model is None:
                raise MetalError(f"{where}: device with no kit model: {line.strip()}")
            position = fields.index(model)
            nodes = fields[1:position]
            parameters = fields[position + 1:]
            if RESISTOR.search(model):
                if len(nodes) != 3:
                    raise MetalError(f"{where}: resistor without three terminals: {line.strip()}")
                resistors.append((fields[0], nodes, model, parameters))
            elif TRANSISTOR.search(model):
                if len(nodes) != 4:
                    raise MetalError(f"{where}: transistor without four terminals: {line.strip()}")
                transistors.append((fields[0], nodes, model))
            else:
                raise MetalError(f"{where}: unknown device {model}")
        else:
            raise MetalError(f"{where}: line not understood: {line.strip()}")
    if ports is None:
        raise MetalError(f"{path}: no .subckt line")
    if not resistors:
        raise MetalError(f"{path}: no res_high_po device")
    return {"ports": ports, "wires": wires, "resistors": resistors, "transistors": transistors}


def grouper(pairs):
    """Join the nodes of each pair, and return what names each node's group."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in pairs:
        parent[find(a)] = find(b)
    return find


def resistance(wires, first, second):
    """Resistance between two nodes of a wire network."""
    neighbours = defaultdict(set)
    for a, b, _ in wires:
        neighbours[a].add(b)
        neighbours[b].add(a)
    for node in (first, second):
        if node not in neighbours:
            raise MetalError(f"no wire reaches {node}")
    reached, frontier = {first}, [first]
    while frontier:
        for other in neighbours[frontier.pop()] - reached:
            reached.add(other)
            frontier.append(other)
    if second not in reached:
        raise MetalError(f"{first} and {second} are not joined by wires")
    wires = [wire for wire in wires if wire[0] in reached]
    nodes = sorted(reached)
    index = {node: i for i, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in wires:
        if ohms == 0:
            raise MetalError(f"zero-ohm wire between {a} and {b}")
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms
    keep = [i for i in range(len(nodes)) if i != index[second]]
    current = np.zeros(len(nodes))
    current[index[first]] = 1.0
    try:
        voltage = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
    except np.linalg.LinAlgError as error:
        raise MetalError(f"{first} and {second} are not joined by wires") from error
    return float(voltage[keep.index(index[first])])


def probe_heads(path):
    """Magic's resistance for each head of each resistor model, from one device landed alone."""
    netlist = parse(path)
    heads = {}
    for name, nodes, model, _ in netlist["resistors"]:
        for end in range(2):
            port = net_of(nodes[end])
            if port not in netlist["ports"]:
                raise MetalError(f"{path}: terminal {nodes[end]} of {name} has no labelled landing")
            ohms = resistance(netlist["wires"], port, nodes[end]) if port != nodes[end] else 0.0
            heads[(model, end)] = ohms
    return heads


def head_ohms(probe, wires, resistors):
    """Head resistance to take out at each terminal of each model.

    Magic puts each head's contacts and metal1 into the wires, while the kit's model already holds
    them. The probe gives Magic's count for one device landed alone, but where the strings join two
    heads on the same side Magic can count less, and half the least such joint caps the head so
    that no joint is left with negative metal.
    """
    find = grouper((a, b) for a, b, _ in wires)
    ends = defaultdict(list)
    for name, nodes, model, _ in resistors:
        for end in range(2):
            ends[find(nodes[end])].append((nodes[end], model, end, name))
    joints = defaultdict(list)
    for group in ends.values():
        if len(group) == 2 and group[0][1:3] == group[1][1:3] and group[0][3] != group[1][3]:
            joints[group[0][1:3]].append(resistance(wires, group[0][0], group[1][0]))

    heads, table = {}, []
    for model in sorted({model for _, _, model, _ in resistors}):
        for end in range(2):
            if (model, end) not in probe:
                raise MetalError(f"the probe has no head {end} of {model}")
            cap = min(joints[(model, end)]) / 2 if joints[(model, end)] else math.inf
            heads[(model, end)] = min(probe[(model, end)], cap)
            count = len(joints[(model, end)])
            table.append((model, end, probe[(model, end)], cap, count, heads[(model, end)]))
    return heads, table


def string_parts(netlist, taps):
    """Keep the resistors and wires joined to the strings, and find the points that the converters sense."""
    for port in ("vss_foot", "sig_top", "ref_top", "ref_sense"):
        if port not in netlist["ports"]:
            raise MetalError(f"the netlist has no {port} port")

    # Join nodes through wires and resistor bodies, and keep what the string ports reach
    find = grouper([(a, b) for a, b, _ in netlist["wires"]]
                   + [(nodes[0], nodes[1]) for _, nodes, _, _ in netlist["resistors"]])
    strings = find("sig_top")
    for port in ("vss_foot", "ref_top", "ref_sense"):
        if find(port) != strings:
            raise MetalError(f"{port} is not joined to sig_top through the strings")
    wires = [wire for wire in netlist["wires"] if find(wire[0]) == strings]
    resistors = [device for device in netlist["resistors"] if find(device[1][0]) == strings]

    # Sense each tap where a multiplexer transistor meets it, since that branch carries no current
    sense = {}
    for tap in taps:
        net = f"t[{tap}]"
        points = [node for _, nodes, _ in netlist["transistors"] for node in (nodes[0], nodes[2])
                  if net_of(node) == net and find(node) == strings]
        if not points:
            raise MetalError(f"no multiplexer transistor meets tap {net}")
        sense[tap] = sorted(points)[0]
    return wires, resistors, sense


def collapse(wires):
    """The same network with every wire shorted, the bodies alone."""
    return grouper((a, b) for a, b, _ in wires)


def subcircuit(name, wires, resistors, sense, heads, ideal):
    """Write the strings as a subcircuit with ports at the foot, the tops and the sensed points."""
    names = {}
    foot = ideal("vss_foot") if ideal else "vss_foot"

    def node(text):
        if ideal:
            text = ideal(text)
        if text == foot:
            return "foot"
        return names.setdefault(text, f"n{len(names)}")

    # The foot is read at the resistors' own terminals, inside the heads taken out
    taps = sorted(sense)
    body, feet = [], []
    for count, (a, b, ohms) in enumerate([] if ideal else wires):
        body.append(f"rw{count} {node(a)} {node(b)} {ohms:.9g}")
    for count, (device, nodes, model, parameters) in enumerate(resistors):
        ends = [node(nodes[0]), node(nodes[1])]
        if not ideal:
            for end in range(2):
                if heads[(model, end)]:
                    inner = f"h{count}_{end}"
                    body.append(f"rh{count}_{end} {ends[end]} {inner} {-heads[(model, end)]:.9g}")
                    ends[end] = inner
                if net_of(nodes[end]) == "vss_foot":
                    feet.append(ends[end])
        body.append(f"x{count} {ends[0]} {ends[1]} 0 {model} " + " ".join(parameters))
    ports = ["foot", node("sig_top"), node("ref_top"), node("ref_sense")]
    ports += [node(sense[tap]) for tap in taps] + [foot for foot in feet if foot != "foot"]
    lines = [f".subckt {name} " + " ".join(ports), *body, f".ends {name}"]
    return "\n".join(lines) + "\n", len(ports) - 4 - len(taps)


def deck(wires, resistors, sense, heads, models):
    """A deck with the strings once with their metal and once without it, at each code.

    Each copy is driven by two current sources at its tops, in two excitations, so that the
    linear response gives the currents that hold both sense points at their inputs.
    """
    metal, foot_count = subcircuit("strings_metal", wires, resistors, sense, heads, None)
    bodies, _ = subcircuit("strings_bodies", wires, resistors, sense, heads, collapse(wires))
    taps = sorted(sense)
    text = ["strings metal at DC", models, metal, bodies]
    prints = []
    for kind in ("metal", "bodies"):
        for tap in taps:
            case = f"{kind}_{tap}"
            sensed = " ".join(f"sense_{case}_{other}" for other in taps)
            feet = " ".join(f"foot_{case}_{k}" for k in range(foot_count)) if kind == "metal" else ""
            text += [f"x{case} 0 top_sig_{case} top_ref_{case} ref_sense_{case} {sensed} {feet} "
                     f"strings_{kind}",
                     f"isig_{case} 0 top_sig_{case} dc {DRIVE_A[0]:g}",
                     f"iref_{case} 0 top_ref_{case} dc {DRIVE_A[1]:g}"]
            prints += [f"print v(sense_{case}_{tap})", f"print v(ref_sense_{case})"]
            prints += [f"print v(foot_{case}_{k})" for k in range(foot_count)] if kind == "metal" else []
    alters = [f"alter iref_{kind}_{tap} dc = {DRIVE_B[1]:g}" for kind in ("metal", "bodies") for tap in taps]
    text += [".control", "set num_threads=1", "option reltol=1e-10 abstol=1e-18 vntol=1e-13",
             "op", "echo excitation a", *prints, *alters, "op", "echo excitation b", *prints, ".endc", ".end"]
    return "\n".join(text) + "\n"


PRINTED = re.compile(r"^v\((sense|ref_sense|foot)_((?:metal|bodies)_\d+)(?:_(\d+))?\) = (\S+)$")


def read_results(text, taps, foot_count):
    """Sense and foot voltages of both excitations from ngspice's prints, every one present and finite."""
    found = {"a": {}, "b": {}}
    excitation = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("excitation "):
            excitation = line.split()[1]
            continue
        match = PRINTED.match(line)
        if match and excitation in found:
            what, case, index, number = match.groups()
            key = (what, case, int(index)) if what != "ref_sense" else (what, case, None)
            found[excitation][key] = value(number, f"ngspice line {line!r}")
    results = {}
    for tap in taps:
        for kind in ("metal", "bodies"):
            case = f"{kind}_{tap}"
            keys = [("sense", case, tap), ("ref_sense", case, None)]
            keys += [("foot", case, k) for k in range(foot_count)] if kind == "metal" else []
            for excitation in ("a", "b"):
                for key in keys:
                    if key not in found[excitation]:
                        raise MetalError(f"ngspice printed no {key[0]} voltage for {case} "
                                         f"in excitation {excitation}")
            results[case] = {key[0] if key[0] != "foot" else f"foot_{key[2]}":
                             (found["a"][key], found["b"][key]) for key in keys}
    return results


def operating_point(response):
    """String currents that hold both sense points at their inputs, and the foot voltages they give."""
    drives = np.array([DRIVE_A, DRIVE_B])
    names = sorted(response)
    voltages = np.array([response[name] for name in names]).T
    # Each voltage is linear in the two currents: solve for its two coefficients
    coefficients = np.linalg.solve(drives, voltages)
    sense = coefficients[:, [names.index("sense"), names.index("ref_sense")]].T
    currents = np.linalg.solve(sense, [INPUT_V, REFERENCE_V])
    return currents, {name: float(currents @ coefficients[:, i]) for i, name in enumerate(names)}


def errors(results, taps):
    """Ratio error of the metal at each tap in percent, and the foot's worst rise in volts."""
    ratio, rise = {}, 0.0
    for tap in taps:
        metal, voltages = operating_point(results[f"metal_{tap}"])
        bodies, _ = operating_point(results[f"bodies_{tap}"])
        for currents, case in ((metal, "metal"), (bodies, "bodies")):
            if not all(current > 0 for current in currents):
                raise MetalError(f"string currents {currents} at tap {tap} ({case}) are not positive")
        ratio[tap] = 100 * ((metal[0] / metal[1]) / (bodies[0] / bodies[1]) - 1)
        feet = [voltage for name, voltage in voltages.items() if name.startswith("foot")]
        rise = max([rise, *feet])
    return ratio, rise


def solve(netlist_path, probe_path, folder, models, taps):
    netlist = parse(netlist_path)
    wires, resistors, sense = string_parts(netlist, taps)
    print(f"strings_metal: {len(resistors)} resistors and {len(wires)} wires in the strings", flush=True)
    heads, table = head_ohms(probe_heads(probe_path), wires, resistors)
    for model, end, alone, cap, count, taken in table:
        print(f"strings_metal: {model} head {end}: {alone:.3f} ohm alone, cap {cap:.3f} ohm from {count} "
              f"joints, {taken:.3f} ohm taken out", flush=True)
    text = deck(wires, resistors, sense, heads, models)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=12\n")
    (folder / "strings_metal.sp").write_text(text)
    print(f"strings_metal: solving {folder / 'strings_metal.sp'}", flush=True)
    result = subprocess.run(["ngspice", "-b", "strings_metal.sp"], cwd=folder, capture_output=True,
                            text=True, check=False)
    (folder / "strings_metal.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MetalError(f"ngspice exited with {result.returncode}, see {folder / 'strings_metal.log'}")
    foot_count = text.count("print v(foot_metal_") // (2 * len(taps))
    return errors(read_results(result.stdout, taps, foot_count), taps), table


def record(path, ratio, rise, heads, command):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=False).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "layout", "xschem"], cwd=ROOT,
                             capture_output=True, text=True, check=False).stdout.strip()
    rows = []
    for code, tap in CODES.items():
        if tap in ratio:
            verdict = "met" if abs(ratio[tap]) <= LIMIT_PCT else "NOT MET"
            label = f"{code:+d}" if code else "0"
            rows.append(f"| {label} | {tap} | {ratio[tap]:+.5f} | {verdict} |")
    rows = "\n".join(rows)
    head_rows = []
    for model, end, alone, cap, count, taken in heads:
        side = ("upper", "lower")[end] if "5p73" in model else ("left", "right")[end]
        name = model.removeprefix("sky130_fd_pr__")
        head_rows.append(f"| {name} | {side} | {alone:.3f} | {cap:.3f} ({count}) | {taken:.3f} |")
    head_rows = "\n".join(head_rows)
    text = f"""# Strings metal at DC (written by `{command}`)

The strings leaf is extracted with wire resistance, from the drawn layout, and its resistor network is solved alone at DC in ngspice at tt, 27 C. The resistor bodies are the kit's res_high_po models, with the multiplexer left out since it carries no current. Each converter is taken to hold its sense point at its input, the signal converter's at the multiplexer's side of tap t[index] at 1.15 V and the reference converter's at ref_sense at 1.2 V, with vss_foot at 0 V, and the string currents that do so are found from two current excitations. The ratio error is the change that the metal makes in the ratio of the two string currents, against the same network with every wire shorted.

| Gain code | Tap index | Metal ratio error (%) | Limit {LIMIT_PCT}% |
|---|---|---|---|
{rows}

The string foot, at the terminals of the two bottom base units, rises by at most {rise * 1e6:.2f} uV above the vss_foot pin at 1.15 V.

Magic puts the resistance of each resistor head's contacts and metal1 into the wires, while the kit's model already holds the heads, so a series resistance of minus one head is placed at each resistor terminal. The head is Magic's count for one device of the model landed alone as the strings land it (`scripts/strings_heads.tcl`). Where the strings join two heads on the same side, Magic can count less than two such heads, because it places a lower head's terminal at the head's outer edge, where the strap leaves. Half of the least such joint then caps the head, so that no joint is left with negative metal and the metal is counted high rather than low.

| Model | Head | Alone (ohm) | Cap from the joints (ohm, joints) | Taken out (ohm) |
|---|---|---|---|---|
{head_rows}

Made on commit {commit}{' with uncommitted changes to layout/ or xschem/' if changed else ''}, {datetime.date.today().isoformat()}, with `{command}`.
"""
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="strings extracted with parasitics = \"rc\"")
    parser.add_argument("--heads", required=True, help="one device of each model landed alone, extracted")
    parser.add_argument("--out", required=True, help="folder for the deck and its log")
    models = parser.add_mutually_exclusive_group()
    models.add_argument("--lib", default=str(KIT_LIB), help="the kit's ngspice library")
    models.add_argument("--include", help="a models file instead of the kit's library")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--taps", type=int, nargs="+", default=sorted(CODES.values()))
    parser.add_argument("--record", help="write the record here")
    parser.add_argument("--command", default="make strings-metal", help="command named in the record")
    arguments = parser.parse_args(argv)

    if arguments.include:
        if not Path(arguments.include).is_file():
            print(f"strings_metal: {arguments.include} is missing", file=sys.stderr)
            return 1
        models_line = f".include {Path(arguments.include).resolve()}"
    else:
        if not Path(arguments.lib).is_file():
            print(f"strings_metal: {arguments.lib} is missing (is PDK_ROOT set?)", file=sys.stderr)
            return 1
        models_line = f".lib {Path(arguments.lib).resolve()} {arguments.corner}"
    try:
        (ratio, rise), heads = solve(arguments.netlist, arguments.heads, arguments.out, models_line,
                                     arguments.taps)
    except MetalError as error:
        print(f"strings_metal: {error}", file=sys.stderr)
        return 1

    for tap in arguments.taps:
        print(f"strings_metal: tap index {tap} metal ratio error {ratio[tap]:+.6f} %", flush=True)
    print(f"strings_metal: foot rise {rise * 1e6:.3f} uV", flush=True)
    worst = max(abs(error) for error in ratio.values())
    print(f"ratio_error_pct = {worst:.6g}")
    print(f"foot_rise_uv = {rise * 1e6:.6g}")
    if arguments.record:
        record(arguments.record, ratio, rise, heads, arguments.command)
        print(f"strings_metal: wrote {arguments.record}", flush=True)
    if worst > LIMIT_PCT:
        print(f"strings_metal: metal ratio error {worst:.5f}% is over {LIMIT_PCT}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
