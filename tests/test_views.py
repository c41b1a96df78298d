import pytest

from measure.views import CASES, ViewError, compare, main, read_values

HEADER = "row,where,value,unit,netlist\n"


def write(path, gains):
    lines = [f"{row},{where},{value},dB,schematic\n" for (row, where), value in gains.items()]
    path.write_text(HEADER + "".join(lines))
    return path


def gains(*values):
    return dict(zip(CASES, values))


def test_share_is_resistance_less_capacitance():
    cells = {"rf_gm": gains(9.4, 7.0, 6.6), "lo_quad": gains(9.85, 7.45, 7.05)}
    table, within = compare(gains(9.7, 7.3, 6.9), gains(9.55, 7.15, 6.75), cells, 0.2)
    assert [[round(share, 3) for share in row[2]] for row in table] == [[-0.3, 0.15]] * 3
    assert [round(row[3], 3) for row in table] == [-0.15] * 3
    assert not within


def test_a_cell_gaining_with_resistance_counts_too():
    cells = {"lo_quad": gains(9.95, 7.3, 6.9)}
    _, within = compare(gains(9.7, 7.3, 6.9), gains(9.7, 7.3, 6.9), cells, 0.2)
    assert not within
    cells = {"lo_quad": gains(9.85, 7.2, 6.85)}
    _, within = compare(gains(9.7, 7.3, 6.9), gains(9.55, 7.2, 6.85), cells, 0.2)
    assert within


def test_whole_beyond_limit_fails_with_cells_within():
    cells = {"rf_gm": gains(9.55, 7.15, 6.75)}
    _, within = compare(gains(9.7, 7.3, 6.9), gains(9.4, 7.0, 6.6), cells, 0.2)
    assert not within


def test_main_prints_shares_and_fails_on_the_floor(tmp_path, capsys):
    c = write(tmp_path / "c.csv", gains(9.7, 7.3, 6.9))
    gm = write(tmp_path / "gm.csv", gains(9.6, 7.2, 6.8))
    assert main([str(c), str(write(tmp_path / "all.csv", gains(9.6, 7.2, 6.8))), "--cell", f"rf_gm={gm}"]) == 0
    out = capsys.readouterr().out
    assert "rf_gm alone" in out and "-0.100" in out
    assert main([str(c), str(write(tmp_path / "low.csv", gains(9.6, 7.2, 6.4)))]) == 1
    assert "under 6.5 dB" in capsys.readouterr().out


def test_missing_case_fails(tmp_path):
    values = gains(9.7, 7.3, 6.9)
    del values[CASES[2]]
    with pytest.raises(ViewError, match="lo_quad view has no conversion_gain_fast_hot_low_supply"):
        compare(gains(9.7, 7.3, 6.9), gains(9.7, 7.3, 6.9), {"lo_quad": read_values(write(tmp_path / "q.csv", values))}, 0.2)


@pytest.mark.parametrize("text", ["", "row,where\nconversion_gain,tt\n", HEADER + "conversion_gain,tt,9.6x,dB,schematic\n",
                                  HEADER + "conversion_gain,tt,nan,dB,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ViewError):
        read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        main([str(tmp_path / "c.csv"), str(tmp_path / "rc.csv")])


def test_garbled_cell_argument_fails(tmp_path):
    c = write(tmp_path / "c.csv", gains(9.7, 7.3, 6.9))
    with pytest.raises(SystemExit):
        main([str(c), str(c), "--cell", "rf_gm"])
