import argparse
import math
import os
import re
import resource
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE.parent / "iip2_budget"))
sys.path.insert(0, str(HERE))

from budget import (FIGURES, Mirror, Move, bend_of, figures, in_power, rejection_at, rejection_db,  # noqa: E402
                    resolve, share_of, statistics, top_instances)
from decks import printed, probe_deck, with_cells  # noqa: E402
from devices import BudgetError, kit_sigma, matching_constants, subcircuits  # noqa: E402
from measure.ngspice import FAILURE, run_deck  # noqa: E402
from measure.post_iq import Run  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CONFIG = "signoff/iq_mixer.toml"
BENCH = "iq_mix"
CORNER = "tt"
TOP = "ip/iq_mixer.spice"
DEVIATION = 3.0  # sigma each way
ROUTE_NET = "cw_li_p"
ROUTE_STEP = 5e-15  # F each way
TIGHT_OPTIONS = "option reltol=1e-4 vntol=1e-7 abstol=1e-13"
PRINTED_STEP = (2e-4, 2e-3)  # twice the post script's rounding of ratio and error
MIRROR_TOLERANCE = 0.25
MIRROR_FLOOR = 0.02  # of the budget's sum in power
LINEAR_LIMIT = 0.2
EXTRACTED = re.compile(r"(?m)^\* (\w+), extracted by Magic$")
FAILED = re.compile(FAILURE + r"|no such device|could not find|not (a valid|found)", re.I | re.M)

# DEVICES MOVED
# Only the I path's devices are moved, and of a p/n pair only the p side. The pair is symmetric
# under swapping its p and n nets on the LO side (lo_iq phases a/c and b/d, lo_buffer halves, quad
# gates and everything downstream of them) and on the RF side (rf_gm halves, quad sources and
# everything downstream), and the two paths are equal from the gain stages on, so a device's
# mirrors share its effect in size and add to it in power: count is the number of such devices in
# the pair. The polyphase's a and b sides differ and are both moved. The mirror runs check the
# symmetry on one device of each kind. Each mixer_bias cell's replicas set its own path's cascode
# gates and quad gate bias, so they are moved; its v_rfcm replica (the I path's biases both RF pairs,
# the Q path's is left open) and its reference (off, the sinks hang from iq_bias) are not. rf_input,
# the iq_bias reference and lo_iq's input coupling and bias feed both paths alike and are not moved.
MOVES = [
    Move("polyphase R", "xiq", r"xr[123][ab]", 2),
    Move("polyphase C", "xiq", r"xc[123][ab]", 2),
    Move("gain stage pairs", "xiq", r"xmi_p", 4),
    Move("gain stage RL", "xiq", r"xrl_ip1", 4),
    Move("tails in iq_bias", "xref", r"xmt_i", 2),
    Move("LO buffers", "xlo_i", r"x\w+_p", 4),
    Move("quads", "xquad_i", r"xm3", 8),
    Move("IF poles", "xquad_i", r"xrc_p1|xct_p", 4),
    Move("IF poles", "xif_i", r"xrs_p|xcs_p", 4),
    Move("RF pairs and RT", "xgm_i", r"xm1|xrt_p1|xcc_p1", 4),
    Move("RF pairs and RT", "xgm_i", r"xre_1", 2),
    Move("followers", "xif_i", r"xm7|xro_p", 4),
    Move("mixer_bias sinks", "xbias_i", r"xm[sc][135]", 4),
    Move("mixer_bias replicas", "xbias_i", r"xmf|xmpd|xmp1|xmcb|xrcb|xmp3|xmlo|xrlo", 2),
]
MIRRORS = [
    Mirror("xiq", "xr1c", "xiq/xr1a", 1),
    Mirror("xiq", "xmq_p", "xiq/xmi_p", -1),
    Mirror("xlo_q", "xn1_n", "xlo_i/xn1_p", -1),
    Mirror("xquad_i", "xm6", "xquad_i/xm3", 1),
]


# SIMULATION
def simulate(folder, text, spiceinit, keep=False):
    """One deck in a fresh folder; any error voids it. With keep, a finished run of the same deck is read again."""
    log = folder / "deck.log"
    if keep and log.is_file() and (folder / "iq_mix.txt").is_file() and (folder / "deck.sp").read_text() == text:
        logged = log.read_text()
        if not FAILED.search(logged):
            return logged
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    return run_deck(folder, "deck.sp", "deck.log", {"SPICE_USERINIT_DIR": str(spiceinit)}, FAILED, BudgetError)


def quadrature(folder):
    try:
        ratio_db, _, error_deg = Run(folder / "iq_mix.txt").quadrature()
    except MeasureError as error:
        raise BudgetError(str(error)) from None
    return ratio_db, error_deg


def with_lines(base, cells, lines):
    """The bench with lines put just before its one transient."""
    text = with_cells(base, cells)
    runs = list(re.finditer(r"(?m)^tran ", text))
    if len(runs) != 1:
        raise BudgetError(f"the bench holds {len(runs)} transients, not one")
    start = runs[0].start()
    return text[:start] + "".join(line + "\n" for line in lines) + text[start:]


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# BENCH RUN
class BenchRun:
    def __init__(self, folder, config):
        matched = folder / "spec" / BENCH / CORNER
        needed = [matched / "run.sp", matched / "cells.spice", folder / "spice" / ".spiceinit", matched / "post.log"]
        missing = [str(path) for path in needed if not path.is_file()]
        if missing:
            raise BudgetError(f"the bench run in {folder} lacks {' '.join(missing)}")
        self.folder = folder
        self.deck, self.cells, self.spiceinit = needed[0].read_text(), needed[1], needed[2].parent
        self.extracted = set(EXTRACTED.findall(self.cells.read_text()))
        drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
        if self.extracted != drawn:
            raise BudgetError(f"{self.cells} holds extracted cells {sorted(self.extracted) or 'none'}, "
                              f"{CONFIG} draws {sorted(drawn) or 'none'}")
        self.matched = figures(needed[3].read_text(), needed[3])
        self.samples = []
        for sample in sorted(matched.parent.glob(f"{CORNER}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1])):
            log = sample / "post.log"
            if not log.is_file():
                raise BudgetError(f"{log} is missing")
            self.samples.append(figures(log.read_text(), log, FIGURES + ("irr_db",)))
        if len(self.samples) < 2:
            raise BudgetError(f"{folder}: fewer than two mismatch samples at {CORNER}")


def read_config(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"{path} is unreadable: {error}") from None


def schematics(config):
    texts = []
    for cell in config["library"]["cells"]:
        path = ROOT / config["library"]["schematic"].format(cell=cell)
        try:
            texts.append(path.read_text())
        except OSError as error:
            raise BudgetError(f"schematic of {cell} is unreadable: {error}") from None
    return subcircuits("\n".join(texts))


# ONE SIGMA
def sigma_of(device, nominal, constants):
    """The kit's one sigma of a device: each element drawn alone, the device moving as their mean."""
    element = device.elements[0]
    head = body = None
    if device.kind == "resistor" and "high_po" in element.model:
        head, body = (nominal[address] for address in device.addresses()[:2])
    return kit_sigma(element.model, element.parameters, constants, head, body) / math.sqrt(len(device.elements))


def targets(device, nominal, sigma, sign):
    if device.kind == "transistor":
        return {address: nominal[address] + sign * DEVIATION * sigma for address in device.addresses()}
    return {address: nominal[address] * (1 + sign * DEVIATION * sigma) for address in device.addresses()}


# RUNS
class Budget:
    def __init__(self, out, run, keep=False):
        self.out, self.run, self.keep = out, run, keep

    def moved(self, name, moves, extra=()):
        """The bench with values altered, each read back after an operating point, and its quadrature."""
        lines = [f"alter {address} = {value:.12g}" for address, value in moves.items()]
        lines += list(extra) + (["op"] + [f"print {address}" for address in moves] if moves else [])
        folder = self.out / "runs" / name
        values = printed(simulate(folder, with_lines(self.run.deck, self.run.cells, lines), self.run.spiceinit, self.keep))
        for address, value in moves.items():
            held = values.get(address.lower(), [math.nan])[-1]
            if not math.isclose(held, value, rel_tol=1e-6, abs_tol=1e-12):
                raise BudgetError(f"{folder}: {address} holds {held:.6g}, not {value:.6g}")
        return quadrature(folder)

    def probe(self, addresses):
        folder = self.out / "probe"
        values = printed(simulate(folder, probe_deck(self.run.deck, self.run.cells, addresses), self.run.spiceinit))
        missing = [address for address in addresses if address.lower() not in values]
        if missing:
            raise BudgetError(f"{folder}: no value printed for {' '.join(missing)}")
        return {address: values[address.lower()][-1] for address in addresses}


def agrees(mine, expected, whole):
    """A mirror's share against the moved device's, within a part of either or a small part of the budget."""
    allowed = MIRROR_TOLERANCE * max(abs(mine), abs(expected)) + MIRROR_FLOOR * whole
    return "agrees" if abs(mine - expected) <= allowed else "differs"


def route_address():
    return f"@c.xdut.{ROUTE_NET}[capacitance]"


def show(pair, digits=(4, 3)):
    return " ".join(f"{value:+.{digit}f}" for value, digit in zip(pair, digits))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Image-rejection budget: the I/Q gain ratio and phase share of each device group")
    parser.add_argument("out", type=Path, help="folder for the runs, summary.txt and table.rst")
    parser.add_argument("--run", type=Path, required=True,
                        help=f"a signoff sim run of {BENCH} at {CORNER} with its mismatch samples")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--config", type=Path, default=ROOT / CONFIG)
    parser.add_argument("--group", action="append", default=[], help="only this group (repeatable)")
    parser.add_argument("--keep", action="store_true", help="read again every finished run whose deck is unchanged")
    arguments = parser.parse_args(argv)
    try:
        text = budget(arguments.out.resolve(), arguments.run.resolve(), arguments.config, arguments.jobs, arguments.group,
                      arguments.keep)
    except BudgetError as error:
        print(f"iq budget: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


def budget(out, folder, config_path, jobs, groups=(), keep=False):
    start, cpu = time.monotonic(), cpu_seconds()
    if not keep:
        for part in ("probe", "runs"):
            shutil.rmtree(out / part, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)
    config = read_config(config_path)
    run = BenchRun(folder, config)

    # DEVICES
    view = subcircuits(run.cells.read_text())
    schematic = schematics(config)
    cells_of = top_instances((ROOT / TOP).read_text())
    moves = [move for move in MOVES if not groups or move.group in groups]
    unknown = set(groups) - {move.group for move in moves}
    if unknown:
        raise BudgetError(f"no group {', '.join(sorted(unknown))}")
    devices = [device for move in moves for device in resolve(move, schematic, view, cells_of)]
    labels = {device.label for device in devices}
    mirrors = []
    for mirror in MIRRORS:
        if mirror.of in labels:
            [device] = resolve(Move("mirror", mirror.instance, mirror.name, 0), schematic, view, cells_of)
            mirrors.append((mirror, device))

    addresses = [address for device in devices + [device for _, device in mirrors] for address in device.addresses()]
    work = Budget(out, run, keep)
    nominal = work.probe(addresses + [route_address()])
    constants = matching_constants(os.environ.get("PDK_ROOT", "/opt/pdk"))
    sigmas = {device.label: sigma_of(device, nominal, constants) for device in devices}
    for mirror, device in mirrors:
        sigmas[device.label] = sigmas[mirror.of]

    # RUNS
    route = nominal[route_address()]
    tasks = {"matched": ({}, ()), "matched_tight": ({}, (TIGHT_OPTIONS,)),
             "route.plus": ({route_address(): route + ROUTE_STEP}, ()),
             "route.minus": ({route_address(): route - ROUTE_STEP}, ())}
    for device in devices + [device for _, device in mirrors]:
        for sign, name in ((1, "plus"), (-1, "minus")):
            tasks[f"{device.label.replace('/', '.')}.{name}"] = (targets(device, nominal, sigmas[device.label], sign), ())
    print(f"iq budget: {len(devices)} devices and {len(mirrors)} mirrors, {len(tasks)} runs, {jobs} at once", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(work.moved, name, moves, extra) for name, (moves, extra) in tasks.items()}
        try:
            results = {name: future.result() for name, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise

    # SHARES
    matched, tight = results["matched"], results["matched_tight"]
    if any(abs(mine - bench) > step for mine, bench, step in zip(matched, run.matched, PRINTED_STEP)):
        raise BudgetError(f"the copy of the bench gives {show(matched)}, the bench {show(run.matched)}")
    floor = tuple(abs(a - b) for a, b in zip(matched, tight))
    shares, bends = {}, {}
    for device in devices + [device for _, device in mirrors]:
        key = device.label.replace("/", ".")
        plus, minus = results[f"{key}.plus"], results[f"{key}.minus"]
        shares[device.label] = share_of(plus, minus, DEVIATION)
        bends[device.label] = bend_of(plus, minus, matched)
    route_share = share_of(results["route.plus"], results["route.minus"], ROUTE_STEP * 1e15)

    group_names = list(dict.fromkeys(move.group for move in moves))
    group_shares = {name: in_power([(shares[device.label], device.count) for device in devices if device.group == name])
                    for name in group_names}
    total = in_power([(share, 1) for share in group_shares.values()])
    mean, sigma = statistics([sample[:2] for sample in run.samples])
    irr_samples = [sample[2] for sample in run.samples]
    irr_mean = sum(irr_samples) / len(irr_samples)
    irr_sigma = math.sqrt(sum((value - irr_mean) ** 2 for value in irr_samples) / (len(irr_samples) - 1))

    # SUMMARY
    views = ", ".join(sorted(run.extracted)) or "none"
    lines = [f"image-rejection budget of {BENCH} at {CORNER}, cells extracted: {views}",
             f"each device moved by {DEVIATION:g} sigma each way (the kit's mismatch figure for its size); one-sigma "
             f"shares of the Q/I amplitude ratio (dB) and of the quadrature error (deg); a device's share counts for "
             f"each of the devices of the pair that mirror it, and devices and groups add in power",
             "",
             f"{'group':<20} {'moved':>5} {'counted':>7} {'ratio dB':>9} {'error deg':>9}"]
    for name in group_names:
        members = [device for device in devices if device.group == name]
        ratio, error = group_shares[name]
        lines.append(f"{name:<20} {len(members):>5} {sum(device.count for device in members):>7} {ratio:9.4f} {error:9.4f}")
    lines += [f"{'sum in power':<20} {'':>5} {'':>7} {total[0]:9.4f} {total[1]:9.4f}",
              f"{f'{len(run.samples)} samples, sigma':<20} {'':>5} {'':>7} {sigma[0]:9.4f} {sigma[1]:9.4f}",
              f"{f'{len(run.samples)} samples, mean':<20} {'':>5} {'':>7} {mean[0]:9.4f} {mean[1]:9.4f}",
              f"{'matched':<20} {'':>5} {'':>7} {matched[0]:9.4f} {matched[1]:9.4f}",
              "",
              f"IRR matched {rejection_db(*matched):.2f} dB; at the matched error plus 3 sigma of the budget "
              f"{rejection_at(matched, total):.2f} dB",
              f"{len(run.samples)} samples: IRR at the mean plus 3 sigma of ratio and error {rejection_at(mean, sigma):.2f} dB; "
              f"irr_db mean {irr_mean:.2f}, sigma {irr_sigma:.2f}, worst {min(irr_samples):.2f} dB; "
              f"{len(run.samples)} samples hold a sigma to about {100 / math.sqrt(2 * len(run.samples)):.0f} %",
              f"route: {ROUTE_NET} (li_p) changes the ratio by {route_share[0]:+.5f} dB and the error by "
              f"{route_share[1]:+.4f} deg per fF ({ROUTE_STEP * 1e15:g} fF each way)",
              f"floor: the matched run with {TIGHT_OPTIONS} moves ratio and error by {floor[0]:.5f} dB and {floor[1]:.4f} deg",
              "",
              "MIRRORS"]
    for mirror, device in mirrors:
        reference = shares[mirror.of]
        verdicts = [agrees(mine, mirror.sign * theirs, whole)
                    for mine, theirs, whole in zip(shares[device.label], reference, total)]
        lines.append(f"{device.label} {show(shares[device.label])} against {mirror.of} {show(reference)} "
                     f"times {mirror.sign:+d}: ratio {verdicts[0]}, error {verdicts[1]}")
    lines += ["",
              "DEVICES",
              f"{'group':<20} {'device':<26} {'elements':>8} {'sigma':>10} {'count':>5} {'ratio dB':>9} {'error deg':>9}"
              f"  bend (even over odd part of ratio, error)"]
    for device in devices:
        sigma_text = f"{sigmas[device.label] * 1e3:.3f} mV" if device.kind == "transistor" else f"{sigmas[device.label] * 100:.4f} %"
        ratio, error = shares[device.label]
        bend = bends[device.label]
        mark = "" if max(bend) <= LINEAR_LIMIT else "  curved"
        lines.append(f"{device.group:<20} {device.label:<26} {len(device.elements):>8} {sigma_text:>10} {device.count:>5} "
                     f"{ratio:9.5f} {error:9.4f}  {bend[0]:.2f} {bend[1]:.2f}{mark}")
    lines.append(f"{len(tasks)} runs in {time.monotonic() - start:.0f} s wall, {cpu_seconds() - cpu:.0f} s CPU, "
                 f"{jobs} at once; bench run in {folder}")
    summary = "\n".join(lines) + "\n"
    (out / "summary.txt").write_text(summary)
    (out / "table.rst").write_text(rst_table(group_names, devices, group_shares, total, mean, sigma, matched, run, route_share))
    return summary


def rst_table(group_names, devices, group_shares, total, mean, sigma, matched, run, route_share):
    rows = [["Group", "Devices moved", "Devices counted", "Amplitude ratio (dB)", "Quadrature error (deg)"]]
    for name in group_names:
        members = [device for device in devices if device.group == name]
        rows.append([name, str(len(members)), str(sum(device.count for device in members)),
                     f"{group_shares[name][0]:.4f}", f"{group_shares[name][1]:.3f}"])
    rows.append(["Sum in power", "", "", f"{total[0]:.4f}", f"{total[1]:.3f}"])
    rows.append([f"{len(run.samples)} mismatch samples, sigma", "", "", f"{sigma[0]:.4f}", f"{sigma[1]:.3f}"])
    rows.append([f"{len(run.samples)} mismatch samples, mean", "", "", f"{mean[0]:.4f}", f"{mean[1]:.3f}"])
    rows.append(["Without mismatch", "", "", f"{matched[0]:.4f}", f"{matched[1]:.3f}"])
    rows.append([f"Route {ROUTE_NET}, per fF", "", "", f"{route_share[0]:+.5f}", f"{route_share[1]:+.4f}"])
    lines = [".. list-table:: Image-rejection budget at tt, one sigma", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
