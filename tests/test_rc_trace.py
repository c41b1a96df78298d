import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rc_trace import (  # noqa: E402
    TraceError, assign, group_argument, logical_lines, main, read_cell, shorted, with_areas,
)

CASE = Path(__file__).resolve().parent / "cases" / "rc_trace" / "cells.spice"


@pytest.fixture
def lines():
    return logical_lines(CASE.read_text())


def groups(*texts):
    return [group_argument(text) for text in texts]


def names(resistors):
    return sorted(name for name, *_ in resistors)


def test_reads_devices_and_wiring(lines):
    cell = read_cell(lines, "quad")
    assert cell.pins == ["vdd", "vss", "in", "lo", "out"]
    assert len(cell.resistors) == 8
    assert ("nfet_01v8", "d") in cell.terminals["out__t0"]
    assert ("res_high_po_5p73", "r2") in cell.terminals["out__t1"]


def test_first_matching_group_takes_a_resistor(lines):
    cell = read_cell(lines, "quad")
    members = assign(cell, groups("heads=terminals res_high_po:r1,r2", "drains=terminals nfet:d,s@out",
                                  "out=nets out"))
    assert names(members["heads"]) == ["Rw0", "Rw2"]
    assert names(members["drains"]) == ["Rw4"]
    assert names(members["out"]) == ["Rw3", "Rw5"]
    assert names(members["rest"]) == ["Rw1", "Rw6", "Rw7"]


def test_an_empty_group_fails(lines):
    cell = read_cell(lines, "quad")
    with pytest.raises(TraceError, match="group gates holds no resistor"):
        assign(cell, groups("gates=terminals pfet:g"))


def test_shorting_merges_nodes_into_the_pin(lines):
    cell = read_cell(lines, "quad")
    copy = shorted(lines, cell, [r for r in cell.resistors if r[0] in ("Rw2", "Rw3")])
    text = "\n".join(copy)
    assert "X1 vdd__t0 out vss sky130_fd_pr__res_high_po_5p73 l=8.3" in text
    assert "Rw4 out out__t0 0.8" in text
    assert "C0 out vss 1e-15" in text
    assert "Rw2" not in text and "Rw3" not in text
    assert "R1 a b 1k" in text
    assert read_cell(copy, "quad").pins == cell.pins


def test_shorting_everything_leaves_no_wiring(lines):
    cell = read_cell(lines, "quad")
    copy = shorted(lines, cell, cell.resistors)
    assert "X0 out lo in vss sky130_fd_pr__nfet_01v8" in "\n".join(copy)
    assert not any(line.startswith("Rw") for line in copy)


def test_joining_two_pins_fails():
    lines = logical_lines(".subckt bad a b\nX0 a b sky130_fd_pr__res_generic_po w=1 l=1\nRw0 a b 1\n.ends bad\n")
    cell = read_cell(lines, "bad")
    with pytest.raises(TraceError, match="join the pins"):
        shorted(lines, cell, cell.resistors)


@pytest.mark.parametrize("text, message", [
    (".subckt quad a\nX0 a sky130_fd_pr__res_generic_po w=1 l=1\n.ends quad\n", "with 1 nodes"),
    (".subckt quad a b\nX0 a b sky130_fd_pr__res_generic_po w=1 l=1\n.ends quad\n", "without resistance"),
    (".subckt quad a b\nX0 a b sky130_fd_pr__res_generic_po w=1 l=1\nRw0 a b\n.ends quad\n", "garbled"),
    (".subckt quad a b\nX0 a b sky130_fd_pr__diode w=1\n.ends quad\n", "no known model"),
    (".subckt quad a b\nL0 a b 1n\n.ends quad\n", "unexpected line"),
    (".subckt quad a b\nRw0 a b 1\n", "no .ends"),
    (".subckt other a b\n.ends other\n", "0 subcircuits named quad"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(TraceError, match=message):
        read_cell(logical_lines(text), "quad")


def test_garbled_rule_fails():
    with pytest.raises(SystemExit):
        main([str(CASE.parent), "quad", "--group", "x=wires out", "--out", "unused"])
    with pytest.raises(SystemExit):
        main([str(CASE.parent), "quad", "--group", "x=terminals nfet:r1", "--out", "unused"])


def test_a_folder_outside_a_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="no spice/.spiceinit"):
        main([str(CASE.parent), "quad", "--group", "out=nets out", "--out", str(tmp_path / "trace")])


def source_run(tmp_path, post_log):
    """A signoff run folder holding the case netlist and the given post log."""
    run = tmp_path / "out" / "spec" / "mix" / "tt"
    run.mkdir(parents=True)
    (tmp_path / "out" / "spice").mkdir()
    (tmp_path / "out" / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (run / "cells.spice").write_text(CASE.read_text())
    (run / "post.log").write_text(post_log)
    return run


def test_together_names_known_groups_only(tmp_path):
    run = source_run(tmp_path, "gain_db = 9.9\n")
    with pytest.raises(SystemExit, match="does not name"):
        main([str(run), "quad", "--group", "out=nets out", "--together", "both=out+gates", "--out", str(tmp_path / "t")])


def test_a_source_run_without_the_figure_fails(tmp_path):
    run = source_run(tmp_path, "post_mix: error: no IF tone\n")
    with pytest.raises(SystemExit, match="holds no gain_db"):
        main([str(run), "quad", "--group", "out=nets out", "--out", str(tmp_path / "t")])


def test_areas_come_from_the_capacitance_only_netlist(lines):
    cell = read_cell(lines, "quad")
    reference = logical_lines(CASE.read_text().replace("as=0.9\n+ ps=6.3", "as=25.2\n+ ps=176.4"))
    copy = with_areas(lines, cell, reference)
    assert "X0 out__t0 lo__t0 in__t0 vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.3 as=25.2 ps=176.4 w=6 l=0.15" in copy
    assert copy[cell.end] == lines[cell.end]


def test_areas_from_another_layout_fail(lines):
    cell = read_cell(lines, "quad")
    moved = logical_lines(CASE.read_text().replace("X0 out__t0 lo__t0 in__t0", "X0 in__t0 lo__t0 out__t0"))
    with pytest.raises(TraceError, match="X0 differs between the views"):
        with_areas(lines, cell, moved)
    extra = logical_lines(CASE.read_text().replace("Rw0 vdd", "X9 a b sky130_fd_pr__res_generic_po w=1 l=1\nRw0 vdd"))
    with pytest.raises(TraceError, match="only in the capacitance-only netlist: X9"):
        with_areas(lines, cell, extra)
