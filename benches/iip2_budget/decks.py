import re

from devices import BudgetError, element_name, geometry, is_pfet, kind_of

CELLS_INCLUDE = re.compile(r"(?m)^\.include cells\.spice[ \t]*$")
CONTROL = re.compile(r"(?ms)^\.control\n(.*?)^\.endc[ \t]*$")
WANTED_RUN = re.compile(r"(?ms)^tran [^\n]*\n.*?^destroy all[ \t]*\n")
MISMATCH_OFF = re.compile(r"(?m)^\.param MC_MM_SWITCH=0[ \t]*$")
TOLERANCE = re.compile(r"(?m)^\.param tol_scale = 1[ \t]*$")

# the probe move that shows that an alter reaches a device, in V of delvto or as a ratio of value
PROBE_SHIFT = 0.01
PROBE_RATIO = 1.1
CAPACITOR_HZ = 1e6


# BENCH COPIES
def with_cells(base, cells_path):
    text, count = CELLS_INCLUDE.subn(f".include {cells_path}", base)
    if count != 1:
        raise BudgetError(f"the bench's deck includes cells.spice {count} times, not once")
    return text


def with_control(text, lines):
    match = CONTROL.search(text)
    if not match:
        raise BudgetError("the bench's deck has no control section")
    return text[:match.start(1)] + "\n".join(lines) + "\n" + text[match.end(1):]


def with_tolerance(base, scale):
    """The bench with its simulator tolerances scaled, through its own tol_scale parameter."""
    text, count = TOLERANCE.subn(f".param tol_scale = {scale:g}", base)
    if count != 1:
        raise BudgetError(f"the bench sets tol_scale = 1 {count} times, not once")
    return text


def blockers_deck(base, cells_path, lines):
    """The bench with the wanted tone's run left out and lines put just before the blockers' run."""
    text = with_cells(base, cells_path)
    match = CONTROL.search(text)
    if not match:
        raise BudgetError("the bench's deck has no control section")
    control, count = WANTED_RUN.subn("", match[1], count=1)
    if count != 1:
        raise BudgetError("the bench's wanted-tone run, from its tran to destroy all, was not found")
    runs = list(re.finditer(r"(?m)^tran ", control))
    if len(runs) != 1:
        raise BudgetError(f"the bench holds {len(runs) + 1} runs, not the wanted tone's and the blockers'")
    start = runs[0].start()
    control = control[:start] + "".join(line + "\n" for line in lines) + control[start:]
    return text[:match.start(1)] + control + text[match.end(1):]


def probe_deck(base, cells_path, prints):
    return with_control(with_cells(base, cells_path), ["set num_threads=1", "op", *(f"print {name}" for name in prints)])


# ELEMENT COPIES
def mismatch_header(base):
    """The bench's models, temperature and supply with the kit's mismatch switched on."""
    match = CELLS_INCLUDE.search(base)
    if not match:
        raise BudgetError("the bench's deck does not include cells.spice")
    header = base[:match.start()].split("\n", 1)[1]
    header, count = MISMATCH_OFF.subn(".param MC_MM_SWITCH=1", header)
    if count != 1:
        raise BudgetError("the bench's models do not set MC_MM_SWITCH=0 once")
    return header


def copies_deck(element, header, count, current=None):
    """count copies of one element alone under the kit's mismatch, and a probe move of copy 0."""
    kind, inner = kind_of(element.model)
    parameters = " ".join(f"{name}={value}" for name, value in element.parameters.items())
    width, length = geometry(element.model, element.parameters)
    lines = [f"* {count} copies of {element.model} w={width:g} l={length:g}", header.rstrip("\n"), "vdd vdd 0 {vdd}"]
    control = ["set num_threads=1"]

    # TRANSISTORS
    # Each copy is diode-connected at the element's own drain current, its body on its source.
    # The kit draws delvto alone, which is printed beside Vgs, since Vgs follows it by less than one.
    if kind == "transistor":
        for n in range(count):
            if is_pfet(element.model):
                lines += [f"i{n} g{n} 0 {current:.6g}", f"x{n} g{n} g{n} vdd vdd {element.model} {parameters}"]
            else:
                lines += [f"i{n} 0 g{n} {current:.6g}", f"x{n} g{n} g{n} 0 0 {element.model} {parameters}"]
        name = element_name("x0", inner[0])
        control += ["op", *(f"print v(g{n})" for n in range(count))]
        control += [f"print @{element_name(f'x{n}', inner[0])}[delvto]" for n in range(count)]
        control += [f"let moved = @{name}[delvto] + {PROBE_SHIFT}", f"alter @{name}[delvto] = $&moved",
                    "op", "print v(g0)"]

    # RESISTORS
    elif kind == "resistor":
        ground = " 0" * (len(element.nodes) - 1)
        for n in range(count):
            lines += [f"v{n} a{n} 0 1", f"x{n} a{n}{ground} {element.model} {parameters}"]
        control += ["op", *(f"print i(v{n})" for n in range(count))]
        for index, name in enumerate(inner):
            address = f"@{element_name('x0', name)}[resistance]"
            control += [f"let moved{index} = {address} * {PROBE_RATIO}", f"alter {address} = $&moved{index}"]
        control += ["op", "print i(v0)"]

    # CAPACITORS
    else:
        analysis = f"ac lin 1 {CAPACITOR_HZ:g} {CAPACITOR_HZ:g}"
        for n in range(count):
            lines += [f"v{n} a{n} 0 dc 0 ac 1", f"x{n} a{n} 0 {element.model} {parameters}"]
        control += [analysis, *(f"print mag(i(v{n}))" for n in range(count))]
        address = f"@{element_name('x0', inner[0])}[capacitance]"
        control += [f"let moved = {address} * {PROBE_RATIO}", f"alter {address} = $&moved", analysis, "print mag(i(v0))"]

    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


# PRINTED VALUES
PRINTED = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


def printed(log):
    """{name in lower case: [each value printed under it, in order]}."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                continue
            found.setdefault(match[1].lower(), []).append(value)
    return found
