import numpy as np
import pytest

from layout.sheet import Sheet, resistance, spread_resistance

SHEET = 48.2


def bar(length, width, step, contact_ohms=1e-6):
    sheet = Sheet((0.0, 0.0, length, width), step, SHEET)
    sheet.conductor((0.0, 0.0, length, width))
    sheet.contact("left", (0.0, 0.0, step, width), contact_ohms)
    sheet.contact("right", (length - step, 0.0, length, width), contact_ohms)
    return sheet


def test_rectangle_gives_sheet_times_squares():
    # the end contacts are one cell deep, so current flows over length less one cell
    length, width, step = 10.0, 2.0, 0.05
    expected = SHEET * (length - step) / width
    assert resistance(bar(length, width, step), "left", "right") == pytest.approx(expected, rel=0.01)


def test_width_and_contacts_are_not_off_by_two():
    narrow = resistance(bar(6.0, 1.0, 0.05), "left", "right")
    wide = resistance(bar(6.0, 2.0, 0.05), "left", "right")
    assert narrow / wide == pytest.approx(2.0, rel=0.01)

    contacted = resistance(bar(6.0, 2.0, 0.05, contact_ohms=100.0), "left", "right")
    assert contacted - wide == pytest.approx(200.0, rel=0.01)


def test_contact_rows_in_parallel():
    sheet = bar(4.0, 2.0, 0.05)
    single = resistance(sheet, "left", "right")
    sheet.contact("left", (0.5, 0.0, 0.55, 2.0), 1e-6)
    assert resistance(sheet, "left", "right") == pytest.approx(SHEET * 3.45 / 2.0, rel=0.01)
    assert single > SHEET * 3.45 / 2.0


def test_finger_fed_from_one_end_reads_a_third():
    length, width, step = 6.0, 0.2, 0.02
    sheet = Sheet((0.0, -step, width, length), step, SHEET)
    sheet.conductor((0.0, -step, width, length))
    sheet.contact("bar", (0.0, -step, width, 0.0), 1e-6)
    channel = sheet.cells((0.0, 0.0, width, length))
    expected = SHEET * length / width / 3
    assert spread_resistance(sheet, "bar", channel) == pytest.approx(expected, rel=0.01)


def test_contact_off_the_conductor_is_refused():
    sheet = Sheet((0.0, 0.0, 4.0, 2.0), 0.05, SHEET)
    sheet.conductor((0.0, 0.0, 2.0, 2.0))
    with pytest.raises(ValueError, match="not wholly on the conductor"):
        sheet.contact("far", (3.0, 0.0, 3.5, 2.0), 1.0)


def test_island_without_contact_is_refused():
    loose = Sheet((0.0, 0.0, 4.0, 4.0), 0.05, SHEET)
    loose.conductor((0.0, 0.0, 4.0, 1.0))
    loose.conductor((0.0, 2.0, 4.0, 3.0))
    loose.contact("a", (0.0, 0.0, 0.1, 1.0), 1.0)
    loose.contact("b", (3.9, 0.0, 4.0, 1.0), 1.0)
    with pytest.raises(ValueError, match="without a contact"):
        resistance(loose, "a", "b")


@pytest.mark.parametrize("frame, step, sheet_ohms", [
    ((0.0, 0.0, -1.0, 1.0), 0.1, SHEET),
    ((0.0, 0.0, 1.0, 1.0), 0.0, SHEET),
    ((0.0, 0.0, 1.0, 1.0), 0.1, -SHEET),
    ((0.0, 0.0, 1.0, 1.0), 0.1, float("nan")),
])
def test_garbled_sheet_is_refused(frame, step, sheet_ohms):
    with pytest.raises(ValueError):
        Sheet(frame, step, sheet_ohms)


def test_missing_potential_is_refused():
    with pytest.raises(ValueError, match="need potentials"):
        bar(4.0, 2.0, 0.05).solve({"left": 1.0})


def test_tiny_contact_is_refused():
    sheet = Sheet((0.0, 0.0, 2.0, 2.0), 0.1, SHEET)
    sheet.conductor((0.0, 0.0, 2.0, 2.0))
    with pytest.raises(ValueError, match="covers no cell"):
        sheet.contact("a", (0.01, 0.01, 0.04, 0.04), 1.0)
