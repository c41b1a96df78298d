import math
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES / "iip2_budget"))
sys.path.insert(0, str(BENCHES / "iq_budget"))

from budget import (Move, bend_of, figures, in_power, rejection_at, rejection_db, resolve, share_of,  # noqa: E402
                    statistics, top_instances)
from devices import BudgetError, subcircuits  # noqa: E402

SCHEMATIC = """
.subckt blk vdd vss a b out_p out_n
XM1 out_p a s vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2
XM2 out_n b s vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2
XR1 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=10
XR2 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=10
XC1 out_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends blk
"""

EXTRACTED = """
.subckt blk vdd vss a b out_p out_n
X0 s a out_p vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.5
X1 out_p a s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.5
X2 out_p vdd vss sky130_fd_pr__res_high_po_5p73 l=10
X3 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=10
X4 vss vss vss sky130_fd_pr__res_high_po_5p73 l=10
X5 out_n b s vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=5.2 as=0.6 ps=5.2 w=4 l=0.5
X6 vss out_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 out_p vss 1.2e-15
.ends blk
"""

TOP = """
.subckt iq_mixer vdd vss a b i_p i_n q_p q_n
xblk_i vdd vss a b i_p i_n blk
xblk_q vdd vss b a q_p q_n blk
Cw_a a vss 10f
.ends iq_mixer
"""


# SHARES
def test_share_is_the_slope_per_sigma():
    assert share_of((0.03, 0.3), (-0.03, -0.3), 3.0) == pytest.approx((0.01, 0.1))


def test_bend_separates_even_from_odd():
    linear = bend_of((0.03, 0.3), (-0.01, -0.1), (0.01, 0.1))
    curved = bend_of((0.05, 0.3), (0.03, -0.1), (0.0, 0.1))
    assert linear == pytest.approx((0.0, 0.0))
    assert curved == pytest.approx((4.0, 0.0))


def test_mirrored_devices_add_in_power():
    total = in_power([((0.01, 0.1), 4), ((0.02, 0.0), 1)])
    assert total == pytest.approx((math.sqrt(8e-4), 0.2))


# IMAGE REJECTION
def test_rejection_of_the_plan_budget():
    # 0.2 dB and 1.5 degrees, the plan's pair for 35 dB
    assert rejection_db(0.2, 1.5) == pytest.approx(35.17, abs=0.01)
    assert rejection_db(0.0, 1.0) == pytest.approx(20 * math.log10(1 / math.tan(math.radians(0.5))), abs=1e-9)


def test_matched_pair_has_no_finite_rejection():
    with pytest.raises(BudgetError):
        rejection_db(0.0, 0.0)


def test_three_sigma_rejection_takes_the_worse_sign():
    at = rejection_at((0.0, 0.0), (0.2 / 3, 0.5))
    assert at == pytest.approx(min(rejection_db(0.2, 1.5), rejection_db(-0.2, 1.5)), abs=1e-12)
    assert rejection_at((-0.05, -0.3), (0.05, 0.4)) == pytest.approx(rejection_at((0.05, 0.3), (0.05, 0.4)))


def test_statistics_of_samples():
    mean, sigma = statistics([(0.1, 1.0), (-0.1, -1.0), (0.0, 0.0)])
    assert mean == pytest.approx((0.0, 0.0))
    assert sigma == pytest.approx((0.1, 1.0))
    with pytest.raises(BudgetError):
        statistics([(0.1, 1.0)])


# FIGURES
def test_figures_of_a_post_log():
    log = "gain_i_db = 9.243\namplitude_ratio_db = -0.0011\nphase_error_deg = -0.120\nirr_db = 59.601\n"
    assert figures(log, "post.log") == (-0.0011, -0.120)
    assert figures(log, "post.log", ("irr_db",)) == (59.601,)


@pytest.mark.parametrize("log", [
    "amplitude_ratio_db = -0.0011\n",
    "amplitude_ratio_db = -0.0011\nphase_error_deg = nan\n",
    "amplitude_ratio_db = 0.01dB\nphase_error_deg = 0.1\n",
    "amplitude_ratio_db = 0.01\nphase_error_deg = 0.1\nphase_error_deg = 0.2\n",
    "post_iq mix: error: missing file iq_mix.txt\n",
])
def test_garbled_post_log_fails(log):
    with pytest.raises(BudgetError):
        figures(log, "post.log")


# DEVICES
def test_devices_found_by_role_in_a_drawn_view():
    cells_of = top_instances(TOP)
    assert cells_of == {"xblk_i": "blk", "xblk_q": "blk"}
    schematic, view = subcircuits(SCHEMATIC), subcircuits(EXTRACTED)

    [switch] = resolve(Move("pairs", "xblk_i", r"xm1", 4), schematic, view, cells_of)
    assert [element.name for element in switch.elements] == ["X0", "X1"]
    assert switch.addresses()[0] == "@m.xdut.xblk_i.x0.msky130_fd_pr__nfet_01v8[delvto]"

    [load] = resolve(Move("loads", "xblk_i", r"xr1", 2), schematic, view, cells_of)
    assert load.names == ["XR1", "XR2"]
    assert [element.name for element in load.elements] == ["X2", "X3"]
    assert load.addresses()[:2] == ["@r.xdut.xblk_i.x2.x0.rhead[resistance]", "@r.xdut.xblk_i.x2.x0.rbody[resistance]"]

    [capacitor] = resolve(Move("poles", "xblk_i", r"xc1", 2), schematic, view, cells_of)
    assert capacitor.addresses() == ["@c.xdut.xblk_i.x6.c1[capacitance]"]


def test_missing_finger_fails():
    view = subcircuits(EXTRACTED.replace("X1 out_p a s vss", "X1 out_p a s2 vss"))
    with pytest.raises(BudgetError, match="elements"):
        resolve(Move("pairs", "xblk_i", r"xm1", 4), subcircuits(SCHEMATIC), view, top_instances(TOP))


def test_unknown_instance_or_name_fails():
    schematic, view, cells_of = subcircuits(SCHEMATIC), subcircuits(EXTRACTED), top_instances(TOP)
    with pytest.raises(BudgetError, match="no instance"):
        resolve(Move("pairs", "xblk_x", r"xm1", 4), schematic, view, cells_of)
    with pytest.raises(BudgetError, match="matches"):
        resolve(Move("pairs", "xblk_i", r"xm9", 4), schematic, view, cells_of)
