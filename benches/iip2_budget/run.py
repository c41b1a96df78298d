import argparse
import cmath
import math
import os
import re
import resource
import shutil
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from decks import (CAPACITOR_HZ, PROBE_RATIO, PROBE_SHIFT, blockers_deck, copies_deck, mismatch_header,  # noqa: E402
                   printed, probe_deck, with_tolerance)
from devices import BudgetError, geometry, kind_of, kit_sigma, map_view, matching_constants  # noqa: E402
from measure.ngspice import FAILURE, run_deck  # noqa: E402
from measure.signals import BLOCKER_WINDOW_START, IF_HZ, MAX_RAW_STEP, WINDOW_LENGTH  # noqa: E402
from measure.spectrum import tone_phasors  # noqa: E402
from measure.waveform import MeasureError, read_wrdata  # noqa: E402

CONFIG = "signoff/mixer.toml"
BENCH = "iip2"
CORNER = "tt"
VIEWS = ("extracted", "schematic")
DEVIATION = 3.0  # sigma each way
COPIES = 400
LEAST_CURRENT = 1e-6  # A, for a copy of a transistor that carries almost nothing at the operating point
FLOOR_MARGIN_DB = 20.0
FLOOR_TOLERANCE = 0.01  # tol_scale of the floor run
LINEAR_LIMIT = 0.1
PROBE_TOLERANCE = 0.15
KIT_TOLERANCE = 0.15
PRINTED_STEP = 0.0002e-6  # V, twice the rounding of the bench's printed phasor
EXTRACTED = re.compile(r"(?m)^\* (\w+), extracted by Magic$")
FAILED = re.compile(FAILURE + r"|no such device|could not find|not (a valid|found)", re.I | re.M)


# SIMULATION
def simulate(folder, text, spiceinit):
    """Run one deck in a fresh folder; any error or missing exit voids it."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    stdout = run_deck(folder, "deck.sp", "deck.log", {"SPICE_USERINIT_DIR": str(spiceinit)}, FAILED, BudgetError)
    return printed(stdout)


def in_parallel(tasks, jobs):
    """Results of the callables in order. The first failure stops the queue and is raised."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception()]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        return [future.result() for future in futures]


def one_value(values, name, where):
    found = values.get(name.lower())
    if not found or not all(map(math.isfinite, found)):
        raise BudgetError(f"{where}: no value printed for {name}")
    return found[-1]


def phasor(folder):
    try:
        wave = read_wrdata(folder / "iip2_blockers.txt", ("if_d",))
        wave.check_window(BLOCKER_WINDOW_START, WINDOW_LENGTH, MAX_RAW_STEP)
        [value] = tone_phasors(wave.time, wave["if_d"], BLOCKER_WINDOW_START, WINDOW_LENGTH, [IF_HZ])
    except MeasureError as error:
        raise BudgetError(str(error)) from None
    return complex(value)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# BENCH RUN
@dataclass
class Sample:
    phasor: complex  # V at the IF
    ppm: float
    iip2_dbm: float


@dataclass
class BenchRun:
    folder: Path
    deck: str
    cells: Path
    spiceinit: Path
    product: complex  # matched, V at the IF
    gain_db: float
    blocker: float  # V at the pins
    samples: list  # Sample of each mismatch sample
    extracted: set  # cells simulated from their extraction

    def ppm(self, product):
        """A product at the IF referred to the pins, in ppm of the blocker."""
        return product / 10 ** (self.gain_db / 20) / self.blocker * 1e6


def library(config):
    try:
        settings = tomllib.loads((ROOT / config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"{config} is unreadable: {error}") from None
    return {cell["name"] for cell in settings.get("cell", []) if "layout" in cell}, settings["library"]


def figures(path):
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    return printed(path.read_text())


def bench_run(folder, view, config):
    """The matched run and the mismatch samples of a signoff sim folder of the bench.

    The cells netlist marks each cell that Magic extracted, which must agree with the view, and
    every sample folder must hold its figures."""
    matched = folder / "spec" / BENCH / CORNER
    needed = [matched / "run.sp", matched / "cells.spice", folder / "spice" / ".spiceinit"]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise BudgetError(f"the bench run in {folder} lacks {' '.join(missing)}")
    extracted = set(EXTRACTED.findall(needed[1].read_text()))
    drawn, _ = library(config)
    expected = drawn if view == "extracted" else set()
    if extracted != expected:
        raise BudgetError(f"{needed[1]} holds extracted cells {sorted(extracted) or 'none'}, the {view} view "
                          f"needs {sorted(expected) or 'none'}")

    log = matched / "post.log"
    values = figures(log)
    product = complex(one_value(values, "im2_real_uv", log), one_value(values, "im2_imag_uv", log)) * 1e-6
    gain_db, blocker = one_value(values, "gain_db", log), one_value(values, "blocker_mv", log) * 1e-3

    samples = []
    for sample in sorted((folder / "spec" / BENCH).glob(f"{CORNER}_sample_*")):
        values = figures(sample / "post.log")
        drawn = complex(one_value(values, "im2_real_uv", sample), one_value(values, "im2_imag_uv", sample)) * 1e-6
        samples.append(Sample(drawn, one_value(values, "im2_ppm", sample), one_value(values, "iip2_dbm", sample)))
    if len(samples) < 2:
        raise BudgetError(f"{folder}: fewer than two mismatch samples")
    return BenchRun(folder, needed[0].read_text(), needed[1], needed[2].parent, product, gain_db, blocker, samples,
                    extracted)


def schematics(config):
    _, cells = library(config)
    texts = []
    for cell in cells["cells"]:
        path = ROOT / cells["schematic"].format(cell=cell)
        try:
            texts.append(path.read_text())
        except OSError as error:
            raise BudgetError(f"schematic of {cell} is unreadable: {error}") from None
    return "\n".join(texts)


def probe(out, run, devices):
    """Nominal values of every element and drain current of every transistor at the matched operating point."""
    names = []
    for device in devices:
        names += device.addresses()
        if device.kind == "transistor":
            names += device.addresses("id")
    values = simulate(out / "probe", probe_deck(run.deck, run.cells, names), run.spiceinit)
    return {name: one_value(values, name, out / "probe") for name in names}


# ONE SIGMA
def unit_key(element):
    width, length = geometry(element.model, element.parameters)
    return element.model, width, length, element.parameters.get("nf", "1")


def copies_sigma(out, header, spiceinit, element, current):
    """One sigma of an element from copies of it alone under the kit's mismatch, in the unit altered.

    A probe move of one copy by alter must move it as the kit's own draw does, or no deviated
    run can be trusted."""
    folder = out / "sigma" / "{}_w{:g}_l{:g}_nf{}".format(*unit_key(element)).removeprefix("sky130_fd_pr__")
    values = simulate(folder, copies_deck(element, header, COPIES, current), spiceinit)

    def column(template):
        found = [values.get(template.format(n)) for n in range(COPIES)]
        if not all(found) or not all(math.isfinite(value) for series in found for value in series):
            raise BudgetError(f"{folder}: a copy printed no {template.format('N')}")
        return np.array([series[0] for series in found]), found[0]

    kind, inner = kind_of(element.model)
    if kind == "transistor":
        gate, gate_zero = column("v(g{})")
        delvto, _ = column(f"@m.x{{}}.{inner[0]}[delvto]")
        spread = np.std(delvto, ddof=1)
        follows = np.std(gate, ddof=1) / spread
        moved = (gate_zero[1] - gate_zero[0]) / PROBE_SHIFT if len(gate_zero) == 2 else math.nan
        if not abs(moved - follows) <= PROBE_TOLERANCE * follows:
            raise BudgetError(f"{folder}: Vgs moves {moved:.3f} of delvto by alter, {follows:.3f} under the kit's draw")
        return spread

    resistor = kind == "resistor"
    current, current_zero = column("i(v{})" if resistor else "mag(i(v{}))")
    value = 1 / np.abs(current) if resistor else np.abs(current) / (2 * math.pi * CAPACITOR_HZ)
    ratio = abs(current_zero[1] / current_zero[0]) if len(current_zero) == 2 else math.nan
    expected = 1 / PROBE_RATIO if resistor else PROBE_RATIO
    if not abs(ratio - expected) < 1e-3 * expected:
        raise BudgetError(f"{folder}: an alter of {PROBE_RATIO} moved the copy's current by {ratio:.4f}")
    return np.std(value, ddof=1) / np.mean(value)


def sigmas(out, run, devices, nominal, jobs):
    """{device label: (one sigma of the device, one sigma of an element by the kit, by copies)}.

    The kit's figure is used, once copies agree with it. A device of N equal elements, each drawn
    alone by the kit, moves as their mean, by one element's sigma over the square root of N."""
    header = mismatch_header(run.deck)
    constants = matching_constants(os.environ.get("PDK_ROOT", "/opt/pdk"))
    units = {}
    for device in devices:
        current = None
        if device.kind == "transistor":
            current = max(abs(nominal[device.addresses("id")[0]]), LEAST_CURRENT)
        units.setdefault(unit_key(device.unit), (device.unit, current))
    keys = list(units)
    copies = dict(zip(keys, in_parallel(
        [lambda key=key: copies_sigma(out, header, run.spiceinit, *units[key]) for key in keys], jobs)))

    found = {}
    for device in devices:
        element = device.unit
        head = body = None
        if device.kind == "resistor" and "high_po" in element.model:
            head, body = (nominal[address] for address in device.addresses()[:2])
        kit = kit_sigma(element.model, element.parameters, constants, head, body)
        spread = copies[unit_key(element)]
        if not abs(spread - kit) <= KIT_TOLERANCE * kit:
            raise BudgetError(f"{device.label}: {COPIES} copies give one sigma of {spread:.4g}, the kit's formula {kit:.4g}")
        found[device.label] = (kit / math.sqrt(len(device.elements)), kit, spread)
    return found


# DEVIATED RUNS
def targets(device, nominal, sigma, sign):
    if device.kind == "transistor":
        return {address: nominal[address] + sign * DEVIATION * sigma for address in device.addresses()}
    return {address: nominal[address] * (1 + sign * DEVIATION * sigma) for address in device.addresses()}


def deviated(out, run, name, moves=None, deck=None):
    """The blockers' run with one device moved; each altered value is read back after an operating point."""
    moves = moves or {}
    lines = [f"alter {address} = {value:.12g}" for address, value in moves.items()]
    lines += ["op"] + [f"print {address}" for address in moves]
    folder = out / "runs" / name
    values = simulate(folder, blockers_deck(deck or run.deck, run.cells, lines), run.spiceinit)
    for address, value in moves.items():
        held = one_value(values, address, folder)
        if not math.isclose(held, value, rel_tol=1e-6, abs_tol=1e-12):
            raise BudgetError(f"{folder}: {address} holds {held:.6g}, not {value:.6g}")
    return phasor(folder)


# TABLE
def folded_phase(share):
    """Phase of a share in degrees, folded into -90 to 90 since its sign is a matter of convention."""
    return (math.degrees(cmath.phase(share)) + 90) % 180 - 90


def polar(value):
    return f"{abs(value) * 1e6:.4f} uV at {math.degrees(cmath.phase(value)):.1f} deg"


def shown_sigma(kind, value):
    return f"{value * 1e3:.3f} mV" if kind == "transistor" else f"{value * 100:.4f} %"


def floor_of(matched, tight):
    """The simulator's own error on a phasor of the blockers' run: the change of the matched
    phasor when the tolerances are tightened a hundred times."""
    return abs(matched - tight)


def share_of(plus, minus):
    """One-sigma share from the runs at plus and minus DEVIATION sigma; the matched product cancels."""
    return (plus - minus) / (2 * DEVIATION)


@dataclass
class GroupShare:
    name: str
    devices: int
    kept: int
    share: complex  # largest device's share, for its phase
    power: float  # V, devices above the floor added in power


def group_share(name, members, shares, least):
    kept = [label for label in members if abs(shares[label]) >= least]
    power = math.sqrt(sum(abs(shares[label]) ** 2 for label in kept))
    largest = max(kept, key=lambda label: abs(shares[label]), default=None)
    return GroupShare(name, len(members), len(kept), shares[largest] if largest else 0j, power)


def group_line(run, group):
    count = f"{group.kept}/{group.devices}"
    if not group.kept:
        return f"{group.name:<28} {count:>7} {'under the floor':>18}"
    return (f"{group.name:<28} {count:>7} {group.power * 1e6:9.3f} {run.ppm(group.power):8.2f} "
            f"{folded_phase(group.share):6.0f}")


GROUP_HEADING = f"{'group':<28} {'devices':>7} {'share uV':>9} {'ppm':>8} {'phase':>6}"


def sample_statistics(run, matched):
    phasors = np.array([sample.phasor for sample in run.samples])
    products = np.abs(phasors)
    ppms = np.array([sample.ppm for sample in run.samples])
    spread = math.sqrt(np.mean(np.abs(phasors - matched) ** 2))
    return {"count": len(ppms), "ppm_mean": np.mean(ppms), "ppm_std": np.std(ppms, ddof=1),
            "ppm_low": ppms.min(), "ppm_high": ppms.max(), "uv_mean": np.mean(products) * 1e6,
            "uv_std": np.std(products, ddof=1) * 1e6, "phasor_mean": np.mean(phasors), "spread": spread,
            "rms": math.sqrt(np.mean(products ** 2))}


def rst_table(view, run, groups, total, stats, floor):
    rows = [["Group", "Devices", "Share (uV at the IF)", "Share (ppm at the pins)", "Phase (deg)"]]
    for group in groups:
        if group.kept:
            rows.append([group.name, f"{group.kept}/{group.devices}", f"{group.power * 1e6:.3f}",
                         f"{run.ppm(group.power):.2f}", f"{folded_phase(group.share):.0f}"])
        else:
            rows.append([group.name, f"0/{group.devices}", "under the floor", "under the floor", ""])
    rows.append(["Sum in power", "", f"{total * 1e6:.3f}", f"{run.ppm(total):.2f}", ""])
    rows.append([f"{stats['count']} mismatch samples, rms about the matched phasor", "",
                 f"{stats['spread'] * 1e6:.3f}", f"{run.ppm(stats['spread']):.2f}", ""])
    rows.append([f"{stats['count']} mismatch samples, mean and sigma", "",
                 f"{stats['uv_mean']:.3f} +- {stats['uv_std']:.3f}",
                 f"{stats['ppm_mean']:.1f} +- {stats['ppm_std']:.1f}", ""])
    rows.append(["Floor (matched run, tol_scale 1 against 0.01)", "", f"{floor * 1e6:.4f}", f"{run.ppm(floor):.3f}", ""])
    lines = [f".. list-table:: IIP2 budget at tt, {view} view, one sigma", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines) + "\n"


def table(view, config, run, devices, sigmas, phasors, matched, tight):
    floor = floor_of(matched, tight)
    least = floor * 10 ** (FLOOR_MARGIN_DB / 20)
    shares = {label: share_of(*pair) for label, pair in phasors.items()}
    order = list(dict.fromkeys(device.group for device in devices))
    groups = [group_share(name, [device.label for device in devices if device.group == name], shares, least)
              for name in order]
    total = math.sqrt(sum(group.power ** 2 for group in groups))
    hidden = math.sqrt(sum(abs(share) ** 2 for share in shares.values() if abs(share) < least))
    stats = sample_statistics(run, matched)
    predicted = math.hypot(abs(matched), total)
    source = "schematics"
    if run.extracted:
        source = f"{', '.join(sorted(run.extracted))} extracted by Magic, the others schematics"

    lines = [f"IIP2 BUDGET, {view.upper()} VIEW",
             f"{config} {BENCH} at {CORNER}, {source}",
             f"matched gain {run.gain_db:.3f} dB, blocker {run.blocker * 1e3:.3f} mV at the pins, "
             f"matched product {polar(matched)}",
             f"one-sigma share of each group: each device moved by {DEVIATION:g} sigma each way, the devices "
             "added in power; phase of the group's largest device",
             "",
             GROUP_HEADING]
    lines += [group_line(run, group) for group in groups]
    lines += [f"{'sum in power':<28} {'':>7} {total * 1e6:9.3f} {run.ppm(total):8.2f}",
              f"{'with the matched product':<28} {'':>7} {predicted * 1e6:9.3f} {run.ppm(predicted):8.2f}",
              "",
              f"{stats['count']} mismatch samples: im2_ppm mean {stats['ppm_mean']:.1f}, sigma {stats['ppm_std']:.1f}, "
              f"{stats['ppm_low']:.1f} to {stats['ppm_high']:.1f}, mean plus 3 sigma "
              f"{stats['ppm_mean'] + 3 * stats['ppm_std']:.1f} ppm",
              f"  product at the IF: mean {stats['uv_mean']:.3f} uV, sigma {stats['uv_std']:.3f} uV, "
              f"rms {stats['rms'] * 1e6:.3f} uV; mean phasor {polar(stats['phasor_mean'])}",
              f"  rms distance of the sample phasors from the matched one {stats['spread'] * 1e6:.3f} uV "
              f"({run.ppm(stats['spread']):.2f} ppm), which the sum in power estimates; "
              f"{stats['count']} samples hold it to about {100 / math.sqrt(2 * stats['count']):.0f} %",
              f"floor: matched blockers' run {polar(matched)}, with tol_scale = {FLOOR_TOLERANCE:g} {polar(tight)}, "
              f"difference {floor * 1e6:.4f} uV",
              f"  shares under {least * 1e6:.4f} uV (the floor + {FLOOR_MARGIN_DB:.0f} dB) are under the floor; "
              f"together they add {hidden * 1e6:.4f} uV in power and are left out of the sum",
              "",
              "SAMPLES",
              f"{'sample':>6} {'ppm':>9} {'iip2 dBm':>9} {'uV':>9} {'phase':>7}"]
    for index, sample in enumerate(run.samples, 1):
        lines.append(f"{index:>6} {sample.ppm:9.2f} {sample.iip2_dbm:9.2f} {abs(sample.phasor) * 1e6:9.4f} "
                     f"{math.degrees(cmath.phase(sample.phasor)):7.1f}")
    lines += ["",
              "DEVICES",
              "sigma of delvto for a transistor (the kit draws no beta mismatch for these devices), "
              "of the value for a resistor or capacitor",
              f"{'group':<28} {'device':<24} {'elements':>8} {'kit':>10} {f'{COPIES} copies':>10} {'device':>10}"
              f" {'share uV':>9} {'phase':>6}  linearity"]
    for device in devices:
        share = shares[device.label]
        sigma, kit, copies = sigmas[device.label]
        if abs(share) >= least:
            plus, minus = phasors[device.label]
            bend = abs((plus - matched) + (minus - matched)) / abs(plus - minus)
            verdict = f"{'linear' if bend <= LINEAR_LIMIT else 'curved'} ({bend * 100:.1f} %)"
            shown = f"{abs(share) * 1e6:9.3f} {folded_phase(share):6.0f}  {verdict}"
        else:
            shown = f"{'under the floor':>16}"
        lines.append(f"{device.group:<28} {device.label:<24} {len(device.elements):>8} {shown_sigma(device.kind, kit):>10} "
                     f"{shown_sigma(device.kind, copies):>10} {shown_sigma(device.kind, sigma):>10} {shown}")
    return "\n".join(lines) + "\n", rst_table(view, run, groups, total, stats, floor)


def mapping(view_devices):
    """Each device's elements in the simulated netlist with their nets, and what was left unmoved."""
    lines = []
    for device in view_devices.devices:
        lines.append(f"{device.group}: {device.label}")
        lines += [f"  {element.name} {' '.join(element.nodes)} {element.model}" for element in device.elements]
    for title, pairs in (("dummies", view_devices.dummies), ("common to both sides", view_devices.common)):
        lines.append(f"{title}:")
        lines += [f"  {block}/{element.name} {' '.join(element.nodes)} {element.model}" for block, element in pairs]
    return "\n".join(lines) + "\n"


# ONE VIEW
def budget(view, folder, out, jobs, config=CONFIG, groups=()):
    start, cpu = time.monotonic(), cpu_seconds()
    work = out / view
    for part in ("probe", "sigma", "runs"):
        shutil.rmtree(work / part, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    shares_path = out / f"{view}_shares.txt"
    shares_path.unlink(missing_ok=True)

    run = bench_run(folder, view, config)
    view_devices = map_view(schematics(config), run.cells.read_text(), run.deck)
    devices = [device for device in view_devices.devices if not groups or device.group in groups]
    unknown = set(groups) - {device.group for device in devices}
    if unknown:
        raise BudgetError(f"no device in the groups {', '.join(sorted(unknown))}")
    (work / "mapping.txt").write_text(mapping(view_devices))
    elements = sum(len(device.elements) for device in devices)
    print(f"{view}: {len(devices)} devices of {elements} elements; one sigma of each checked on {COPIES} copies",
          flush=True)
    nominal = probe(work, run, devices)
    found = sigmas(work, run, devices, nominal, jobs)

    # BLOCKERS' RUNS
    # Every run is queued at once in group order, and each group's line is written to the shares
    # file as soon as its runs are back, so the first groups can be read before the last ends.
    print(f"{view}: {2 * len(devices) + 2} blockers' runs, {jobs} at once; shares in {shares_path}", flush=True)
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        matched_run = pool.submit(deviated, work, run, "matched")
        tight_run = pool.submit(deviated, work, run, "matched_tight", None, with_tolerance(run.deck, FLOOR_TOLERANCE))
        pending = {}
        for device in devices:
            pending[device.label] = [pool.submit(deviated, work, run, f"{device.folder}.{name}",
                                                 targets(device, nominal, found[device.label][0], sign))
                                     for sign, name in ((1, "plus"), (-1, "minus"))]
        matched, tight = matched_run.result(), tight_run.result()
        if abs(matched - run.product) > PRINTED_STEP + 1e-3 * abs(run.product):
            raise BudgetError(f"the blockers' run alone gives {polar(matched)}, the bench {polar(run.product)}")
        floor = floor_of(matched, tight)
        least = floor * 10 ** (FLOOR_MARGIN_DB / 20)
        with shares_path.open("w") as shares_file:
            shares_file.write(f"{view} view, one-sigma shares; floor {floor * 1e6:.4f} uV, shares under "
                              f"{least * 1e6:.4f} uV are under the floor\n{GROUP_HEADING}\n")
            phasors = {}
            for name in dict.fromkeys(device.group for device in devices):
                members = [device.label for device in devices if device.group == name]
                for label in members:
                    phasors[label] = tuple(future.result() for future in pending[label])
                shares = {label: share_of(*phasors[label]) for label in members}
                shares_file.write(group_line(run, group_share(name, members, shares, least)) + "\n")
                shares_file.flush()
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown()

    summary, rst = table(view, config, run, devices, found, phasors, matched, tight)
    summary += (f"{2 * len(devices) + 2} blockers' runs and {COPIES}-copy decks in {time.monotonic() - start:.0f} s "
                f"wall, {cpu_seconds() - cpu:.0f} s CPU, {jobs} runs at once; bench run in {folder}\n")
    (out / f"{view}_summary.txt").write_text(summary)
    (out / f"{view}_table.rst").write_text(rst)
    return summary + "\n" + rst


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP2 budget: the 50 MHz product's share of each matched device")
    parser.add_argument("out", type=Path, help="folder for the runs and summary.txt")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--config", default=CONFIG, help="configuration whose schematics and drawn cells the runs used")
    parser.add_argument("--group", action="append", default=[], help="only this group's devices (repeatable)")
    parser.add_argument("--run", action="append", default=[], metavar="VIEW=FOLDER",
                        help=f"a signoff sim mismatch run of {BENCH} at {CORNER} for one view ({', '.join(VIEWS)})")
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()

    runs = {}
    for item in arguments.run:
        view, _, folder = item.partition("=")
        if view not in VIEWS or not folder or view in runs:
            parser.error(f"--run {item}: give each of {', '.join(VIEWS)} once as VIEW=FOLDER")
        runs[view] = Path(folder).resolve()
    if not runs:
        parser.error("no --run given")

    summaries = []
    try:
        for view in VIEWS:
            if view in runs:
                summaries.append(budget(view, runs[view], out, arguments.jobs, arguments.config, arguments.group))
    except BudgetError as error:
        print(f"iip2 budget: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(summaries), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
