import math
import re
from dataclasses import dataclass

from devices import BudgetError, Element, geometry, instance, is_dummy, kind_of, role, subcircuits

FIGURES = ("amplitude_ratio_db", "phase_error_deg")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


# MOVES
@dataclass(frozen=True)
class Move:
    """A schematic device of one path, moved alone; count is how many devices of the pair share its effect."""
    group: str
    instance: str  # the block's instance in the IQ top level
    pattern: str  # schematic names, matched whole and without case
    count: int


@dataclass(frozen=True)
class Mirror:
    """A device whose share must equal a moved device's share times sign, by the pair's symmetry."""
    instance: str
    name: str
    of: str  # label of the moved device
    sign: int


@dataclass
class Device:
    group: str
    instance: str
    block: str
    names: list
    model: str
    role: tuple
    width: float
    count: int  # devices of the pair that share its effect
    elements: list

    @property
    def kind(self):
        return kind_of(self.model)[0]

    @property
    def label(self):
        return f"{self.instance}/{'+'.join(name.lower() for name in self.names)}"

    @property
    def parameter(self):
        return {"transistor": "delvto", "resistor": "resistance", "capacitor": "capacitance"}[self.kind]

    def addresses(self):
        inner = kind_of(self.model)[1]
        return [f"@{name.rsplit('.', 1)[-1][0]}.{element.path}.{name}[{self.parameter}]"
                for element in self.elements for name in inner]


def top_instances(top_text, top="iq_mixer"):
    """{instance name: cell} of the blocks in the top level."""
    cards = subcircuits(top_text).get(top)
    if not cards:
        raise BudgetError(f"no subcircuit {top}")
    found = {}
    for words in cards:
        if words[0].lower().startswith("x"):
            name, _, cell, _ = instance(words)
            found[name.lower()] = cell
    return found


def resolve(move, schematic_cells, view_cells, cells_of, dut="xdut"):
    """The devices a move names, each with its elements in the simulated view.

    Parallel schematic devices of one role are one device. In a drawn cell, an element keeps
    none of its schematic name, so it goes to the device of its model, size and terminal nets."""
    block = cells_of.get(move.instance)
    if block is None:
        raise BudgetError(f"no instance {move.instance} in the top level")
    if block not in schematic_cells or block not in view_cells:
        raise BudgetError(f"{block} is missing from the schematics or the simulated netlist")

    devices = []
    for words in schematic_cells[block]:
        name, nodes, model, parameters = instance(words)
        key = role(model, nodes, parameters)
        width = geometry(model, parameters)[0]
        same = next((device for device in devices if device.role == key), None)
        if same:
            same.names.append(name)
            same.width += width
        else:
            devices.append(Device(move.group, move.instance, block, [name], model, key, width, move.count, []))
    chosen = [device for device in devices
              if any(re.fullmatch(move.pattern, name, re.I) for name in device.names)]
    if not chosen:
        raise BudgetError(f"no device of {block} matches {move.pattern}")

    for words in view_cells[block]:
        head = words[0].lower()
        if head.startswith("c") and len(words) == 4:
            continue
        if not head.startswith("x"):
            raise BudgetError(f"{block}: {' '.join(words)} is no kit device")
        name, nodes, model, parameters = instance(words)
        if is_dummy(model, nodes):
            continue
        key = role(model, nodes, parameters)
        for device in chosen:
            if device.role == key:
                device.elements.append(Element(name, f"{dut}.{move.instance}.{name}".lower(), model, nodes, parameters))

    for device in chosen:
        widths = [geometry(element.model, element.parameters)[0] for element in device.elements]
        if not device.elements or not math.isclose(sum(widths), device.width, rel_tol=1e-6):
            raise BudgetError(f"{device.label}: {len(widths)} elements of {sum(widths):g} um in the view, "
                              f"the schematic has {device.width:g} um")
    return chosen


# FIGURES
def figures(text, where, names=FIGURES):
    """The named figures of a post script's log; a figure missing, repeated or not a number voids it."""
    found = {}
    for name, value in PRINTED.findall(text):
        if name in found:
            raise BudgetError(f"{where}: {name} printed twice")
        found[name] = value
    values = []
    for name in names:
        try:
            value = float(found[name])
        except KeyError:
            raise BudgetError(f"{where}: no {name}") from None
        except ValueError:
            raise BudgetError(f"{where}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{where}: {name} = {value}")
        values.append(value)
    return tuple(values)


# SHARES
def share_of(plus, minus, deviation):
    """One-sigma change of each figure from runs at plus and minus deviation sigma."""
    return tuple((high - low) / (2 * deviation) for high, low in zip(plus, minus))


def bend_of(plus, minus, matched):
    """Even part of the response over its odd part, figure by figure; near zero for a linear device."""
    bends = []
    for high, low, middle in zip(plus, minus, matched):
        odd = abs(high - low) / 2
        even = abs((high + low) / 2 - middle)
        bends.append(even / odd if odd > 0 else math.inf if even > 0 else 0.0)
    return tuple(bends)


def in_power(shares):
    """Shares of (one sigma, devices sharing it) added in power, figure by figure."""
    if not shares:
        return (0.0, 0.0)
    size = len(shares[0][0])
    return tuple(math.sqrt(sum(count * share[index] ** 2 for share, count in shares)) for index in range(size))


# IMAGE REJECTION
def rejection_db(ratio_db, error_deg):
    """IRR = |1 + g e^(j phi)|^2 / |1 - g e^(j phi)|^2."""
    g, phi = 10 ** (ratio_db / 20), math.radians(error_deg)
    image = 1 - 2 * g * math.cos(phi) + g * g
    if image <= 0:
        raise BudgetError(f"{ratio_db} dB and {error_deg} deg leave no image")
    return 10 * math.log10((1 + 2 * g * math.cos(phi) + g * g) / image)


def rejection_at(mean, sigma, spread=3.0):
    """IRR with each of gain ratio and phase error at its mean's size plus spread sigma, the worse sign of g."""
    ratio = abs(mean[0]) + spread * sigma[0]
    error = abs(mean[1]) + spread * sigma[1]
    return min(rejection_db(ratio, error), rejection_db(-ratio, error))


def statistics(samples):
    """Mean and sigma of gain ratio and phase error over samples of (ratio dB, error deg)."""
    if len(samples) < 2:
        raise BudgetError(f"{len(samples)} mismatch samples, at least two are needed")
    count = len(samples)
    mean = tuple(sum(sample[index] for sample in samples) / count for index in range(2))
    sigma = tuple(math.sqrt(sum((sample[index] - mean[index]) ** 2 for sample in samples) / (count - 1))
                  for index in range(2))
    return mean, sigma
