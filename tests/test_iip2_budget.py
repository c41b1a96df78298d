import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "iip2_budget"))

from decks import blockers_deck, printed, with_tolerance  # noqa: E402
from devices import BudgetError, instance, is_dummy, kit_sigma, role  # noqa: E402
from run import BenchRun, Sample, floor_of, folded_phase, group_line, group_share, rst_table, share_of  # noqa: E402

CONSTANTS = {
    "sw_mm_vth0_sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sw_mm_vth0_sky130_fd_pr__pfet_01v8": 5.0e-3,
    "sw_mm_cmim": 4.7e-3,
    "sw_mm_sky130_fd_pr__res_high_po": 2.06e-2,
    "sw_mm_sky130_fd_pr__res_generic_po_head": 6.3e-2,
}

DECK = """iip2 copy
.param tol_scale = 1
.include cells.spice
.control
set num_threads=1
save v(if_p)

* WANTED TONE
tran 5p 80n 0 5p
wrdata iip2_wanted.txt if_d
destroy all

* BLOCKERS
alter @vlow_p[sin] = [ 0 1m 1.975g 0 0 0 ]
tran 5p 120n 0 5p
wrdata iip2_blockers.txt if_d
.endc
.end
"""


# KIT SIGMA
def test_nfet_sigma_carries_the_kit_size_terms():
    # the quad switch, 48/0.15: 3.356 mV um / sqrt(7.2 um2) times 1.419, 0.970 and 1.007
    sigma = kit_sigma("sky130_fd_pr__nfet_01v8", {"w": "48", "l": "0.15"}, CONSTANTS)
    assert sigma == pytest.approx(1.733e-3, rel=2e-3)


def test_pfet_sigma_is_plain_pelgrom():
    sigma = kit_sigma("sky130_fd_pr__pfet_01v8", {"w": "4", "l": "1"}, CONSTANTS)
    assert sigma == pytest.approx(2.5e-3, rel=1e-9)


def test_mim_sigma_counts_the_edge_growth():
    sigma = kit_sigma("sky130_fd_pr__cap_mim_m3_1", {"w": "24.5", "l": "24.5"}, CONSTANTS)
    assert sigma == pytest.approx(4.7e-3 / 24.65, rel=1e-9)


def test_high_po_sigma_weighs_head_and_body():
    # 5.73 x 8.3 with 58.8 ohm of heads and 484.9 of body, the quad load
    sigma = kit_sigma("sky130_fd_pr__res_high_po_5p73", {"l": "8.3"}, CONSTANTS, 58.77, 484.86)
    head = 58.77 * 6.3e-2 / math.sqrt(5.73)
    body = 484.86 * 2.06e-2 / math.sqrt(5.73 * 8.3)
    assert sigma == pytest.approx(math.hypot(head, body) / 543.63, rel=1e-9)
    assert sigma == pytest.approx(3.9e-3, rel=0.01)


def test_high_po_without_head_and_body_fails():
    with pytest.raises(BudgetError):
        kit_sigma("sky130_fd_pr__res_high_po_5p73", {"l": "8.3"}, CONSTANTS)


# NETLIST CARDS
def test_role_takes_drain_and_source_as_a_set():
    forward = instance("X1 out_p lo_p in_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15".split())
    backward = instance("X2 in_p lo_p out_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15".split())
    assert role(forward[2], forward[1], forward[3]) == role(backward[2], backward[1], backward[3])
    other = instance("X3 out_n lo_p in_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15".split())
    assert role(other[2], other[1], other[3]) != role(forward[2], forward[1], forward[3])


def test_dummy_is_a_device_with_all_signal_terminals_on_one_net():
    assert is_dummy("sky130_fd_pr__nfet_01v8", ["in_p", "in_p", "in_p", "vss"])
    assert not is_dummy("sky130_fd_pr__nfet_01v8", ["out_p", "lo_p", "in_p", "vss"])


def test_garbled_parameter_fails():
    with pytest.raises(BudgetError):
        instance("X1 a b c d sky130_fd_pr__nfet_01v8 w=".split())


# DECK COPIES
def test_blockers_deck_drops_the_wanted_run_and_puts_lines_just_before_the_blockers_run():
    text = blockers_deck(DECK, "/run/cells.spice", ["alter @r1[resistance] = 5", "op"])
    assert "iip2_wanted.txt" not in text
    assert text.count("tran ") == 1
    assert ".include /run/cells.spice" in text
    assert text.index("alter @vlow_p") < text.index("alter @r1[resistance]") < text.index("tran 5p 120n")


def test_blockers_deck_without_a_wanted_run_fails():
    with pytest.raises(BudgetError):
        blockers_deck(DECK.replace("destroy all\n", ""), "cells.spice", [])


def test_tolerance_is_scaled_once():
    assert ".param tol_scale = 0.01\n" in with_tolerance(DECK, 0.01)
    with pytest.raises(BudgetError):
        with_tolerance(DECK.replace("tol_scale = 1", "tol_scale = 2"), 0.01)


def test_printed_keeps_numbers_in_order():
    found = printed("v(g0) = 6.1e-01\nnoise line\n@m.x0[delvto] = -1.5e-03\nv(g0) = 6.2e-01\nx = nan-ish\n")
    assert found == {"v(g0)": [0.61, 0.62], "@m.x0[delvto]": [-1.5e-3]}


# TABLE
def test_phase_is_folded_into_a_half_turn():
    assert folded_phase(complex(-1, 0.1)) == pytest.approx(-5.71, abs=0.01)
    assert folded_phase(complex(0.1, -1)) == pytest.approx(-84.29, abs=0.01)


def test_floor_is_the_change_under_tight_tolerances():
    assert floor_of(0.25e-6 + 0j, 0.25e-6 * 1j) == pytest.approx(0.25e-6 * math.sqrt(2))


def test_share_cancels_the_matched_product():
    matched = 0.4e-6 + 0.2e-6j
    plus, minus = matched + 3 * (1e-6 + 1e-6j), matched - 3 * (1e-6 + 1e-6j)
    assert share_of(plus, minus) == pytest.approx(1e-6 + 1e-6j)


def test_group_adds_in_power_above_the_floor_only():
    shares = {"a": 3e-6 + 0j, "b": 4e-6j, "c": 0.5e-6 + 0j}
    group = group_share("quad switches", ["a", "b", "c"], shares, least=1e-6)
    assert (group.kept, group.devices) == (2, 3)
    assert group.power == pytest.approx(5e-6)
    assert group.share == 4e-6j


def bench(samples=()):
    return BenchRun(Path("."), "", Path("cells.spice"), Path("."), 0.4e-6 + 0j, 20.0, 0.01, list(samples), set())


def test_group_under_the_floor_shows_no_number():
    group = group_share("followers", ["a"], {"a": 0.5e-6 + 0j}, least=1e-6)
    line = group_line(bench(), group)
    assert "under the floor" in line
    assert not any(character.isdigit() for character in line.split("0/1", 1)[1])


def test_ppm_refers_the_product_to_the_pins():
    # 10 uV at the IF, 20 dB of gain, 10 mV of blocker: 1 uV over 10 mV at the pins
    assert bench().ppm(10e-6) == pytest.approx(100.0)


def test_rst_table_has_one_row_a_group_and_no_trailing_space():
    samples = [Sample(1e-6 + 0j, 100.0, 50.0), Sample(-1e-6 + 0j, 120.0, 48.4)]
    run = bench(samples)
    groups = [group_share("RC pair", ["a"], {"a": 2e-6 + 0j}, 1e-6),
              group_share("followers", ["b"], {"b": 0.1e-6 + 0j}, 1e-6)]
    statistics = {"count": 2, "spread": 1.2e-6, "uv_mean": 1.0, "uv_std": 0.0, "ppm_mean": 110.0, "ppm_std": 14.1}
    text = rst_table("extracted", run, groups, 2e-6, statistics, 0.1e-6)
    assert text.startswith(".. list-table::")
    assert text.count("   * - ") == 7
    assert "     - under the floor" in text
    assert not any(line != line.rstrip() for line in text.splitlines())
