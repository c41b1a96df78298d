import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.ngspice import FAILURE, run_deck  # noqa: E402

# terminal roles in the order of each kit device's subcircuit, by model name without the kit's prefix
ROLES = {
    "nfet_01v8": ("d", "g", "s", "b"),
    "pfet_01v8": ("d", "g", "s", "b"),
    "res_high_po_0p35": ("r1", "r2", "b"),
    "res_high_po_0p69": ("r1", "r2", "b"),
    "res_high_po_1p41": ("r1", "r2", "b"),
    "res_high_po_2p85": ("r1", "r2", "b"),
    "res_high_po_5p73": ("r1", "r2", "b"),
    "res_generic_po": ("r1", "r2"),
    "cap_mim_m3_1": ("c1", "c2"),
}
FAILED = re.compile(FAILURE + r"|could not find|not (a valid|found)", re.I | re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
AGREEMENT = 0.002  # largest difference between a copy of the run's own netlist and the run


class TraceError(Exception):
    pass


@dataclass
class Cell:
    name: str
    pins: list
    start: int  # index of the .subckt line among the file's logical lines
    end: int  # index of the .ends line
    terminals: dict = field(default_factory=dict)  # node: set of (model, role)
    resistors: list = field(default_factory=list)  # (name, node, node)


# NETLIST
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def net_of(node):
    return node.split("__")[0]


def model_of(words):
    for index, word in enumerate(words[1:], 1):
        if word.startswith("sky130_fd_pr__"):
            kind = word[len("sky130_fd_pr__"):]
            if kind not in ROLES:
                raise TraceError(f"device of no known model: {' '.join(words)}")
            return kind, index
    raise TraceError(f"device with no kit model: {' '.join(words)}")


def read_cell(lines, name):
    opening = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(opening) != 1:
        raise TraceError(f"{len(opening)} subcircuits named {name}")
    start = opening[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise TraceError(f"{name} has no .ends")
    cell = Cell(name, lines[start].split()[2:], start, end)
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        letter = words[0][0].upper()
        if letter == "X":
            model, index = model_of(words)
            nodes = words[1:index]
            if len(nodes) != len(ROLES[model]):
                raise TraceError(f"{model} with {len(nodes)} nodes: {line}")
            for role, node in zip(ROLES[model], nodes):
                cell.terminals.setdefault(node, set()).add((model, role))
        elif words[0].startswith("Rw"):
            if len(words) != 4:
                raise TraceError(f"garbled wiring resistor: {line}")
            cell.resistors.append((words[0], words[1], words[2]))
        elif letter not in "RC":
            raise TraceError(f"unexpected line in {name}: {line}")
    if not cell.resistors:
        raise TraceError(f"{name} holds no wiring resistors; it was extracted without resistance")
    return cell


# GROUPS
def parse_rule(text):
    """'nets A,B' or 'terminals MODEL:ROLE,ROLE@NET,NET' (roles and nets optional) as a test on a node."""
    kind, _, argument = text.strip().partition(" ")
    argument = argument.strip()
    if kind == "nets" and argument:
        nets = set(argument.split(","))
        return lambda cell, node: net_of(node) in nets
    if kind == "terminals" and argument:
        device, _, nets = argument.partition("@")
        model, _, roles = device.partition(":")
        roles = set(roles.split(",")) if roles else None
        nets = set(nets.split(",")) if nets else None
        if roles is not None and not any(model in kind and roles <= set(ROLES[kind]) for kind in ROLES):
            raise TraceError(f"no kit model matching {model} has the terminals {sorted(roles)}")

        def test(cell, node):
            if nets is not None and net_of(node) not in nets:
                return False
            return any(model in kind and (roles is None or role in roles) for kind, role in cell.terminals.get(node, ()))
        return test
    raise TraceError(f"rule {text!r} is neither 'nets NAMES' nor 'terminals MODEL[:ROLES][@NETS]'")


def group_argument(text):
    label, separator, rules = text.partition("=")
    if not separator or not label or not rules.strip():
        raise argparse.ArgumentTypeError(f"{text!r} is not LABEL=RULE[;RULE]")
    try:
        return label, [parse_rule(rule) for rule in rules.split(";")]
    except TraceError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def assign(cell, groups):
    """Each wiring resistor goes to the first group with a rule true of either of its nodes; the others to 'rest'."""
    members = {label: [] for label, _ in groups}
    members["rest"] = []
    for resistor in cell.resistors:
        label = next((label for label, rules in groups
                      if any(rule(cell, node) for rule in rules for node in resistor[1:])), "rest")
        members[label].append(resistor)
    for label, found in members.items():
        if label != "rest" and not found:
            raise TraceError(f"group {label} holds no resistor")
    if not members["rest"]:
        del members["rest"]
    return members


# SHORTED COPIES
def shorted(lines, cell, resistors):
    """The netlist's lines with the given resistors of the cell shorted by merging their nodes."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    pins = set(cell.pins)
    for _, a, b in resistors:
        a, b = root(a), root(b)
        if a == b:
            continue
        if a in pins and b in pins:
            raise TraceError(f"shorting would join the pins {a} and {b}")
        if b in pins:
            a, b = b, a
        parent[b] = a

    def rename(node):
        return root(node) if node in parent else node

    copied = list(lines)
    for k in range(cell.start + 1, cell.end):
        words = copied[k].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() == "X":
            _, index = model_of(words)
            copied[k] = " ".join([words[0], *map(rename, words[1:index]), *words[index:]])
        else:
            a, b = rename(words[1]), rename(words[2])
            copied[k] = "" if a == b else " ".join([words[0], a, b, *words[3:]])
    return copied


# DIFFUSION AREAS
JUNCTION = ("ad", "as", "pd", "ps")


def device_lines(lines, cell):
    found = {}
    for k in range(cell.start + 1, cell.end):
        words = lines[k].split()
        if words and words[0][0].upper() == "X":
            found[words[0]] = k
    return found


def with_areas(lines, cell, reference_lines):
    """The lines with each device's junction areas and perimeters taken from the capacitance-only extraction.

    Devices are matched by name, and must have the same model and the same nets at every terminal.
    """
    reference = read_reference(reference_lines, cell.name)
    copied = list(lines)
    for name, k in device_lines(lines, cell).items():
        if name not in reference:
            raise TraceError(f"{name} of {cell.name} is not in the capacitance-only netlist")
        words, other = copied[k].split(), reference.pop(name)
        _, index = model_of(words)
        _, other_index = model_of(other)
        if words[index] != other[other_index] or [*map(net_of, words[1:index])] != [*map(net_of, other[1:other_index])]:
            raise TraceError(f"{name} differs between the views: {' '.join(words)} | {' '.join(other)}")
        areas = {key: value for key, _, value in (word.partition("=") for word in other[other_index + 1:])
                 if key in JUNCTION}
        parameters = []
        for word in words[index + 1:]:
            key, separator, _ = word.partition("=")
            parameters.append(f"{key}={areas[key]}" if separator and key in areas else word)
        copied[k] = " ".join(words[:index + 1] + parameters)
    if reference:
        raise TraceError(f"devices only in the capacitance-only netlist: {', '.join(sorted(reference))}")
    return copied


def read_reference(lines, name):
    start = next((k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise TraceError(f"the capacitance-only netlist has no {name}")
    found = {}
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return found
        words = line.split()
        if words and words[0][0].upper() == "X":
            found[words[0]] = words
    raise TraceError(f"{name} has no .ends in the capacitance-only netlist")


# RUNS
def simulate(folder, source, cells_text, spiceinit, post):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "run.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(cells_text)
    run_deck(folder, "run.sp", "run.log", {"SPICE_USERINIT_DIR": str(spiceinit.resolve().parent)}, FAILED, TraceError)
    done = subprocess.run(post, shell=True, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder.resolve())))
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TraceError(f"{post} failed in {folder}: {done.stderr.strip()[-200:]}")
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def find_spiceinit(source):
    for folder in source.resolve().parents:
        candidate = folder / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate
    raise TraceError(f"no spice/.spiceinit above {source}; give the run folder of a signoff sim")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain with groups of a drawn cell's wiring resistors shorted")
    parser.add_argument("run", type=Path, help="one run folder of signoff sim, with run.sp and cells.spice")
    parser.add_argument("cell", help="the drawn cell extracted with resistance")
    parser.add_argument("--group", type=group_argument, action="append", required=True,
                        help="LABEL=RULE[;RULE], assigned in the order given")
    parser.add_argument("--together", action="append", default=[],
                        help="LABEL=GROUP+GROUP, those groups shorted in one copy")
    parser.add_argument("--areas", type=Path,
                        help="cells.spice of the capacitance-only run, whose junction areas every copy takes")
    parser.add_argument("--post", default="python3 -m measure.post_mix")
    parser.add_argument("--figure", default="gain_db")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        spiceinit = find_spiceinit(arguments.run)
        extracted = logical_lines((arguments.run / "cells.spice").read_text())
        cell = read_cell(extracted, arguments.cell)
        lines = extracted
        if arguments.areas:
            lines = with_areas(extracted, cell, logical_lines(arguments.areas.read_text()))
        members = assign(cell, arguments.group)
        source = dict(FIGURE.findall((arguments.run / "post.log").read_text()))
        if arguments.figure not in source:
            raise TraceError(f"{arguments.run / 'post.log'} holds no {arguments.figure}")

        # CASES
        # each as (netlist lines, resistors shorted); the first is the run's own netlist, checked against the run
        cases = {"as_run": (extracted, [])}
        if arguments.areas:
            cases["areas"] = (lines, [])
        cases |= {label: (lines, resistors) for label, resistors in members.items()}
        for text in arguments.together:
            label, _, names = text.partition("=")
            unknown = [name for name in names.split("+") if name not in members]
            if not label or not names or unknown or label in cases:
                raise TraceError(f"--together {text!r} does not name a new label and known groups")
            cases[label] = (lines, [resistor for name in names.split("+") for resistor in members[name]])
        cases["all"] = (lines, cell.resistors)
        arguments.out.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, arguments.out / ".spiceinit")

        def one(label):
            netlist, resistors = cases[label]
            text = "\n".join(shorted(netlist, cell, resistors)) + "\n"
            return simulate(arguments.out / label, arguments.run, text, arguments.out / ".spiceinit", arguments.post)

        with ThreadPoolExecutor(arguments.jobs) as pool:
            figures = dict(zip(cases, pool.map(one, cases)))
        for label, found in figures.items():
            if arguments.figure not in found:
                raise TraceError(f"{arguments.post} printed no {arguments.figure} for {label}")

        # The copy of the run's own netlist must give its figure, or the copies ran under other settings.
        if abs(float(source[arguments.figure]) - figures["as_run"][arguments.figure]) > AGREEMENT:
            raise TraceError(f"the run's own netlist gives {arguments.figure} = {figures['as_run'][arguments.figure]}"
                             f" in a copy, the run {source[arguments.figure]}")
    except (TraceError, OSError) as error:
        sys.exit(f"rc_trace: {error}")

    # TABLE
    base = figures["areas" if arguments.areas else "as_run"][arguments.figure]
    print(f"{'resistors shorted':<24} {'count':>6} {arguments.figure:>10} {'change':>8}")
    for label, (_, resistors) in cases.items():
        value = figures[label][arguments.figure]
        print(f"{label:<24} {len(resistors):>6} {value:>10.3f} {value - base:>8.3f}")
    if arguments.areas:
        print(f"'areas' and below take the junction areas of {arguments.areas}; change is against 'areas'")
    return 0


if __name__ == "__main__":
    sys.exit(main())
