import math
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT = "sky130_fd_pr__"
TRANSISTORS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")

# GROUPS
# (group, block, schematic instance names); every device of a listed block but mixer_bias must fall
# in one group. Only the sinks of mixer_bias are taken, since its references feed both sides alike.
GROUPS = [
    ("RC pair", "lo_quad", r"xrc_[pn]\d*"),
    ("quad switches", "lo_quad", r"xm[3-6]"),
    ("IF tuning capacitors", "lo_quad", r"xct_[pn]"),
    ("LO duty through the buffer", "lo_buffer", r"x\w+"),
    ("RF pair", "rf_gm", r"xm[12]"),
    ("RT and RE", "rf_gm", r"xrt_\w+|xre_\w+"),
    ("coupling capacitors", "rf_gm", r"xcc_\w+"),
    ("followers", "if_buffer", r"x\w+"),
    ("bias sinks", "mixer_bias", r"xm[sc][1-6]"),
    ("rf_input", "rf_input", r"x\w+"),
]
COMMON_BLOCKS = ("mixer_bias",)


class BudgetError(Exception):
    pass


# NETLIST CARDS
def cards(text):
    """Cards of a netlist with continuations joined and comments dropped."""
    found = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if line.startswith("+"):
            if not found:
                raise BudgetError(f"continuation with no card before it: {line}")
            found[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append(line.strip())
    return found


def subcircuits(text):
    """{subcircuit name: [words of each element card]}."""
    found, current = {}, None
    for card in cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif head == ".ends":
            current = None
        elif current and not head.startswith("."):
            found[current].append(words)
    return found


def instance(words):
    """Name, nodes, subcircuit and {parameter: value text} of an x card."""
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if count < 3 or not words[0].lower().startswith("x"):
        raise BudgetError(f"unparsed instance {' '.join(words)}")
    parameters = {}
    for word in words[count:]:
        name, _, value = word.partition("=")
        if not name or not value:
            raise BudgetError(f"unparsed parameter {word!r} in {' '.join(words)}")
        parameters[name.lower()] = value
    return words[0], [node.lower() for node in words[1:count - 1]], words[count - 1].lower(), parameters


def number(parameters, name, default=None):
    if name not in parameters:
        if default is None:
            raise BudgetError(f"no {name} among {parameters}")
        return default
    try:
        return float(parameters[name])
    except ValueError:
        raise BudgetError(f"{name}={parameters[name]} is not a number") from None


def block_instances(deck_text, top="folded_mixer"):
    """{cell: instance name} of the blocks inside the top level."""
    cells = subcircuits(deck_text).get(top)
    if not cells:
        raise BudgetError(f"no subcircuit {top} in the deck")
    return {instance(words)[2]: instance(words)[0].lower() for words in cells if words[0].lower().startswith("x")}


# KIT DEVICES
def kind_of(model):
    """The kind of a kit subcircuit and the names of the elements inside it that carry its value."""
    name = model.lower().removeprefix(KIT)
    if name in TRANSISTORS:
        return "transistor", [f"m{KIT}{name}"]
    if name == "res_high_po":
        return "resistor", ["rhead", "rbody"]
    if re.fullmatch(r"res_high_po_\d+p\d+", name):
        return "resistor", ["x0.rhead", "x0.rbody"]
    if name == "res_generic_po":
        return "resistor", [f"r{KIT}res_generic_po"]
    if name == "cap_mim_m3_1":
        return "capacitor", ["c1"]
    raise BudgetError(f"no way to move a {model} is known")


def element_name(path, inner):
    """ngspice's name of an element inside nested subcircuits: its letter, then the whole path."""
    return f"{inner.rsplit('.', 1)[-1][0]}.{path}.{inner}"


def is_pfet(model):
    return model.lower().removeprefix(KIT).startswith("pfet")


def resistor_width(model, parameters):
    fixed = re.fullmatch(r"res_high_po_(\d+)p(\d+)", model.removeprefix(KIT))
    if fixed:
        return float(f"{fixed[1]}.{fixed[2]}")
    return number(parameters, "w", 1.0)


def geometry(model, parameters):
    """(w, l) in um of one kit device, as its mismatch sees it."""
    kind, _ = kind_of(model)
    if kind == "resistor":
        return resistor_width(model, parameters), number(parameters, "l")
    return number(parameters, "w"), number(parameters, "l")


def role(model, nodes, parameters):
    """What an element is in its cell, whatever its name: model, length and terminal nets.

    A transistor's drain and source, a resistor's two ends and a capacitor's two plates are
    taken as a set, since the fingers and stripes of a drawing alternate their direction."""
    kind, _ = kind_of(model)
    width, length = geometry(model, parameters)
    if kind == "transistor":
        if len(nodes) != 4:
            raise BudgetError(f"a {model} with {len(nodes)} terminals")
        drain, gate, source, body = nodes
        return (model, round(length, 4), gate, frozenset((drain, source)), body)
    if kind == "resistor":
        ends, body = (nodes[:2], nodes[2:]) if len(nodes) == 3 else (nodes, [])
        if len(ends) != 2:
            raise BudgetError(f"a {model} with {len(nodes)} terminals")
        return (model, round(width, 4), round(length, 4), frozenset(ends), tuple(body))
    if len(nodes) != 2:
        raise BudgetError(f"a {model} with {len(nodes)} terminals")
    return (model, round(width, 4), round(length, 4), frozenset(nodes))


def is_dummy(model, nodes):
    """A device whose terminals other than the body all sit on one net carries no signal."""
    kind, _ = kind_of(model)
    signal = nodes[:3] if kind == "transistor" else nodes[:2]
    return len(set(signal)) == 1


# DEVICES OF THE BUDGET
@dataclass
class Element:
    name: str
    path: str
    model: str
    nodes: list
    parameters: dict


@dataclass
class Device:
    """One schematic device, or parallel schematic devices of one role, with its elements in the view."""
    group: str
    block: str
    names: list
    model: str
    role: tuple
    width: float
    count: int
    elements: list = field(default_factory=list)

    @property
    def kind(self):
        return kind_of(self.model)[0]

    @property
    def label(self):
        if len(self.names) == 1:
            return f"{self.block}/{self.names[0]}"
        return f"{self.block}/{self.names[0]}..{self.names[-1]}"

    @property
    def folder(self):
        return f"{self.block}.{self.names[0].lower()}"

    @property
    def parameter(self):
        return {"transistor": "delvto", "resistor": "resistance", "capacitor": "capacitance"}[self.kind]

    def inner(self, element):
        return [element_name(element.path, name) for name in kind_of(self.model)[1]]

    def addresses(self, parameter=None):
        return [f"@{name}[{parameter or self.parameter}]" for element in self.elements for name in self.inner(element)]

    @property
    def unit(self):
        """The element whose copies give one sigma; all of a device's elements share its geometry."""
        return self.elements[0]


def schematic_devices(schematic_text, blocks):
    """Every device of the budget from the schematics, parallel devices of one role taken together."""
    cells = subcircuits(schematic_text)
    found, taken, common = [], {}, {}
    for group, block, pattern in GROUPS:
        if block not in cells or block not in blocks:
            raise BudgetError(f"block {block} is not in the deck")
        for words in cells[block]:
            name, nodes, model, parameters = instance(words)
            if not re.fullmatch(pattern, name, re.I):
                continue
            if (block, name) in taken:
                raise BudgetError(f"{block}/{name} falls in both {taken[block, name]} and {group}")
            taken[block, name] = group
            key = role(model, nodes, parameters)
            width = geometry(model, parameters)[0]
            same = next((device for device in found if device.block == block and device.role == key), None)
            if same and same.group != group:
                raise BudgetError(f"{block}/{name} is parallel to {same.label} of another group")
            if same:
                same.names.append(name)
                same.width += width
                same.count += 1
            else:
                found.append(Device(group, block, [name], model, key, width, 1))

    left = []
    for block in dict.fromkeys(block for _, block, _ in GROUPS):
        for words in cells[block]:
            if not words[0].lower().startswith("x"):
                raise BudgetError(f"{block}: {' '.join(words)} is no kit device")
            name, nodes, model, parameters = instance(words)
            if (block, name) in taken:
                continue
            if block in COMMON_BLOCKS:
                common.setdefault(block, {})[role(model, nodes, parameters)] = name
            else:
                left.append(f"{block}/{name}")
    if left:
        raise BudgetError(f"devices in no group: {' '.join(sorted(left))}")
    return found, common


@dataclass
class View:
    devices: list
    dummies: list
    common: list


def map_view(schematic_text, view_text, deck_text, dut="xdut"):
    """The budget's devices with the elements of the simulated netlist, each found by its role.

    An element of a drawn cell keeps none of its schematic name, so it goes to the schematic
    device of its model, length and terminal nets; the widths of a transistor's fingers must add up
    to the schematic's width, and parallel resistors and capacitors must come in equal number."""
    blocks = block_instances(deck_text)
    found, common = schematic_devices(schematic_text, blocks)
    cells = subcircuits(view_text)
    dummies, commons = [], []
    for block in dict.fromkeys(device.block for device in found):
        if block not in cells:
            raise BudgetError(f"block {block} is not in the simulated netlist")
        for words in cells[block]:
            head = words[0].lower()
            if head.startswith("c") and len(words) == 4:
                continue
            if not head.startswith("x"):
                raise BudgetError(f"{block}: {' '.join(words)} is no kit device")
            name, nodes, model, parameters = instance(words)
            element = Element(name, f"{dut}.{blocks[block]}.{name}".lower(), model, nodes, parameters)
            if is_dummy(model, nodes):
                dummies.append((block, element))
                continue
            key = role(model, nodes, parameters)
            device = next((device for device in found if device.block == block and device.role == key), None)
            if device:
                device.elements.append(element)
            elif key in common.get(block, {}):
                commons.append((block, element))
            else:
                raise BudgetError(f"{block}/{name} ({model} on {' '.join(nodes)}) maps to no group")

    for device in found:
        if not device.elements:
            raise BudgetError(f"{device.label} has no element in the simulated netlist")
        widths = [geometry(element.model, element.parameters)[0] for element in device.elements]
        if device.kind == "transistor":
            if not math.isclose(sum(widths), device.width, rel_tol=1e-6):
                raise BudgetError(f"{device.label}: fingers of {sum(widths):g} um in all, the schematic has {device.width:g} um")
            if len(set(widths)) != 1:
                raise BudgetError(f"{device.label}: fingers of unequal widths {sorted(set(widths))}")
        elif len(device.elements) != device.count or not math.isclose(sum(widths), device.width, rel_tol=1e-6):
            raise BudgetError(f"{device.label}: {len(device.elements)} elements in the view, "
                              f"{device.count} in the schematic")
    return View(found, dummies, commons)


# KIT MISMATCH
# The kit's own spread of one element, from its matching constants and formulas, to hold the
# copies' spread against. Lengths and widths are in um as the netlists give them.
MATCHING = re.compile(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def matching_constants(pdk_root):
    path = Path(pdk_root) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"the kit's matching constants are unreadable: {error}") from None
    return {name: float(value) for name, value in MATCHING.findall(text)}


def kit_sigma(model, parameters, constants, head=None, body=None):
    """One sigma of an element under the kit's mismatch: V of delvto, or a fraction of R or C.

    A resistor needs its nominal head and body resistance, since the kit draws them apart."""
    name = model.lower().removeprefix(KIT)
    width, length = geometry(model, parameters)
    kind, _ = kind_of(model)
    if kind == "transistor":
        sigma = constants[f"sw_mm_vth0_{KIT}{name}"] / math.sqrt(width * length)
        if name == "nfet_01v8":
            # the kit scales nfet_01v8's whole threshold shift, its draw too, by its size terms
            sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
        return sigma
    if kind == "capacitor":
        side_w, side_l = width + 0.15, length + 0.15
        return constants["sw_mm_cmim"] / math.sqrt(side_w * side_l)
    if name == "res_generic_po":
        return constants[f"sw_mm_{KIT}res_generic_po"] / math.sqrt(width * length)
    if head is None or body is None:
        raise BudgetError(f"a {model} needs its head and body resistance")
    head_sigma = constants[f"sw_mm_{KIT}res_generic_po_head"] / math.sqrt(width)
    body_sigma = constants[f"sw_mm_{KIT}res_high_po"] / math.sqrt(width * length)
    return math.hypot(head * head_sigma, body * body_sigma) / (head + body)
