import subprocess
import sys

import pytest

from layout.networks import NetlistError, pin_resistances, read_netlist

from conftest import ROOT

CASE = ROOT / "tests/cases/rw_network.spice"


def test_pins_and_inner_net():
    found = pin_resistances(read_netlist(CASE))
    assert found[("g", "X0.g")] == pytest.approx(15.0)
    assert found[("s", "X0.s")] == pytest.approx(5.5)
    assert found[("d", "X0.d")] == 0.0
    assert found[("X1.r2", "X2.r1")] == pytest.approx(1.004)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Rw2 g g__t0 30", "Rw2 g g__t0 thirty"), "garbled resistor value"),
    (lambda text: text.replace(".ends rw_network\n", ""), "no .ends"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Rw")) + "\n",
     "no wiring resistors"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    path = tmp_path / "garbled.spice"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(NetlistError, match=message):
        read_netlist(path)


def test_table_fails_without_extraction(tmp_path):
    completed = subprocess.run(
        [sys.executable, "layout/structures.py", "--table", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert completed.returncode != 0
    assert "no extracted netlist" in completed.stderr
