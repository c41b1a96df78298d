import shutil

import numpy as np
import pytest

RAMP_END = "10e-9"


def build_mix(tools, folder, time):
    lo = np.cos(2 * np.pi * 1.85e9 * time)
    tools.write_wrdata(folder / "mix.txt", {
        "time": time,
        "rf_d": 0.05 * np.cos(2 * np.pi * 1.9e9 * time),
        "if_d": 0.1 * np.cos(2 * np.pi * 50e6 * time) + 0.002 * np.cos(2 * np.pi * 3.75e9 * time),
        "idd": 8e-3 + 1e-3 * lo,
        "drop_p": 0.3 + 0.01 * lo,
        "drop_n": 0.3 - 0.01 * lo,
    })


def build_offset(tools, folder, time):
    tools.write_wrdata(folder / "offset.txt", {
        "time": time,
        "if_d": 1e-3 + 0.1 * np.cos(2 * np.pi * 1.85e9 * time),
    })


def build_p1db(tools, folder, time):
    levels = np.arange(-33.0, -18.0, 2.0)
    (folder / "p1db_levels.txt").write_text("".join(f"{level:g}\n" for level in levels))
    for index, level in enumerate(levels):
        drive = 10 ** (level / 20) * np.cos(2 * np.pi * 50e6 * time)
        tools.write_wrdata(folder / f"p1db_{index}.txt", {
            "time": time,
            "rf_d": 10 ** (level / 20) * np.cos(2 * np.pi * 1.9e9 * time),
            "if_d": 3 * drive - 40 * drive**3,
            "vds_min": np.full_like(time, 0.4 - 0.01 * index),
            "qsink_p": np.full_like(time, 0.6e-3),
            "qsink_n": np.full_like(time, 0.6e-3),
            "fsink_p": np.full_like(time, 1e-3),
            "fsink_n": np.full_like(time, 1e-3),
        })


def build_lo_zin(tools, folder, time):
    lo = 2 * np.pi * 1.85e9 * time
    tools.write_wrdata(folder / "lo_zin.txt", {
        "time": time,
        "vpin_p": 0.44 * np.cos(lo),
        "vpin_n": -0.44 * np.cos(lo),
        "ipin_p": 1e-4 * np.cos(lo + 0.8),
        "ipin_n": -1e-4 * np.cos(lo + 0.8),
    })


def build_startup(tools, folder, time):
    lo = np.cos(2 * np.pi * 1.85e9 * time)
    ramp = np.clip(time / 10e-9, 0, 1)
    tools.write_wrdata(folder / "startup.txt", {
        "time": time,
        "idd": 6e-3 * ramp + 1e-4 * lo,
        "b_cascode": 0.9 * ramp,
        "qg_p": 1.0 + 0.3 * lo,
        "qg_n": 1.0 - 0.3 * lo,
        "qs_p": 0.4 * ramp,
        "qs_n": 0.4 * ramp,
        "qd_p": 1.5 * ramp,
        "qd_n": 1.5 * ramp,
    })


# module, builder, file to spoil, a column it needs, extra arguments, stop for truncation
SCRIPTS = {
    "post_mix": (build_mix, "mix.txt", "drop_n", (), 60e-9),
    "post_offset": (build_offset, "offset.txt", "if_d", (), 60e-9),
    "post_p1db": (build_p1db, "p1db_3.txt", "vds_min", (), 60e-9),
    "post_lo_zin": (build_lo_zin, "lo_zin.txt", "ipin_n", (), 60e-9),
    "post_startup": (build_startup, "startup.txt", "qs_n", ("--ramp-end", RAMP_END), 15e-9),
}


@pytest.fixture(scope="module")
def baselines(tools, tmp_path_factory):
    folders = {}
    for module, (builder, *_rest) in SCRIPTS.items():
        folder = tmp_path_factory.mktemp(module)
        if module == "post_startup":
            builder(tools, folder, tools.jittered_time(40e-9, 5e-12, 9e-12, seed=21))
        else:
            builder(tools, folder, tools.jittered_time(80e-9, 5e-12, 9e-12, seed=21, start=30e-9))
        folders[module] = folder
    return folders


def spoil_lines(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines[0], lines[1:])) + "\n")


def replace_field(row_index, field_index, text):
    def change(header, rows):
        fields = rows[row_index].split()
        fields[field_index] = text
        rows[row_index] = " ".join(fields)
        return [header] + rows
    return change


def drop_column(name):
    def change(header, rows):
        names = header.split()
        keep = [index for index, column in enumerate(names) if column != name]
        return [" ".join(names[index] for index in keep)] + [
            " ".join(row.split()[index] for index in keep) for row in rows
        ]
    return change


def truncate_at(stop):
    def change(header, rows):
        return [header] + [row for row in rows if float(row.split()[0]) <= stop]
    return change


def swap_times(header, rows):
    first, second = rows[5000].split(), rows[5001].split()
    first[0], second[0] = second[0], first[0]
    rows[5000], rows[5001] = " ".join(first), " ".join(second)
    return [header] + rows


SPOILS = {
    "missing file": (lambda path, script: path.unlink(), "missing file"),
    "empty file": (lambda path, script: path.write_text(""), "empty file"),
    "truncated rows": (
        lambda path, script: spoil_lines(path, truncate_at(SCRIPTS[script][4])),
        {"post_startup": "at least 20 are needed"},
    ),
    "half-written last line": (
        lambda path, script: path.write_text(path.read_text().rstrip("\n")[:-30]),
        "fields, header has",
    ),
    "garbled number": (lambda path, script: spoil_lines(path, replace_field(3000, 1, "1.5e-0x3")), "not a number"),
    "text line": (lambda path, script: spoil_lines(path, lambda h, r: [h] + r[:10] + ["Error: timestep too small"] + r[10:]), "line 12"),
    "nan": (lambda path, script: spoil_lines(path, replace_field(4000, 1, "nan")), "non-finite"),
    "missing column": (lambda path, script: spoil_lines(path, drop_column(SCRIPTS[script][2])), "missing column"),
    "no header": (lambda path, script: spoil_lines(path, lambda h, r: r), "header"),
    "time not increasing": (lambda path, script: spoil_lines(path, swap_times), "does not increase"),
    "repeated time": (lambda path, script: spoil_lines(path, lambda h, r: [h] + r[:5001] + r[5000:]), "does not increase"),
    "coarse step": (lambda path, script: spoil_lines(path, lambda h, r: [h] + r[:-1:12] + r[-1:]), "too few rows"),
}


def copy_baseline(baselines, script, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(baselines[script], folder)
    return folder


@pytest.mark.parametrize("script", SCRIPTS)
def test_baseline_is_accepted(baselines, tools, tmp_path, script):
    folder = copy_baseline(baselines, script, tmp_path)
    result = tools.run_post(script, folder, *SCRIPTS[script][3])
    assert result.figures


# every script meets the common faults; the rest of the reader's checks are shared code
COMMON = ["missing file", "truncated rows", "half-written last line", "garbled number", "nan", "missing column"]
CASES = [(script, spoil) for script in SCRIPTS for spoil in COMMON]
CASES += [("post_offset", spoil) for spoil in SPOILS if spoil not in COMMON]
CASES += [("post_startup", "coarse step"), ("post_startup", "time not increasing")]


@pytest.mark.parametrize("script, spoil", CASES)
def test_bad_input_is_refused(baselines, tools, tmp_path, script, spoil):
    folder = copy_baseline(baselines, script, tmp_path)
    action, message = SPOILS[spoil]
    if isinstance(message, dict):
        message = message.get(script, "runs past the data")
    action(folder / SCRIPTS[script][1], script)

    result = tools.run_post(script, folder, *SCRIPTS[script][3])

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert f"{script}: error:" in result.stderr


def p1db_folder(baselines, tmp_path):
    return copy_baseline(baselines, "post_p1db", tmp_path)


def test_p1db_missing_level_file(baselines, tools, tmp_path):
    folder = p1db_folder(baselines, tmp_path)
    (folder / "p1db_levels.txt").unlink()
    result = tools.run_post("post_p1db", folder)
    assert result.returncode != 0 and "missing file" in result.stderr


def test_p1db_missing_level_run(baselines, tools, tmp_path):
    folder = p1db_folder(baselines, tmp_path)
    (folder / "p1db_7.txt").unlink()
    result = tools.run_post("post_p1db", folder)
    assert result.returncode != 0 and "p1db_7.txt" in result.stderr


def test_p1db_garbled_level(baselines, tools, tmp_path):
    folder = p1db_folder(baselines, tmp_path)
    levels = folder / "p1db_levels.txt"
    levels.write_text(levels.read_text().replace("-27\n", "-27 dBm\n"))
    result = tools.run_post("post_p1db", folder)
    assert result.returncode != 0 and "line 4" in result.stderr


def test_p1db_levels_shorter_than_the_runs(baselines, tools, tmp_path):
    folder = p1db_folder(baselines, tmp_path)
    levels = folder / "p1db_levels.txt"
    levels.write_text("".join(levels.read_text().splitlines(keepends=True)[:-1]))
    result = tools.run_post("post_p1db", folder)
    assert result.returncode != 0 and "p1db_7.txt exists" in result.stderr


def test_startup_without_bias_nodes(baselines, tools, tmp_path):
    folder = copy_baseline(baselines, "post_startup", tmp_path)
    spoil_lines(folder / "startup.txt", drop_column("b_cascode"))
    result = tools.run_post("post_startup", folder, "--ramp-end", RAMP_END)
    assert result.returncode != 0 and "no bias-node column" in result.stderr


def test_startup_needs_the_ramp_end(baselines, tools, tmp_path):
    folder = copy_baseline(baselines, "post_startup", tmp_path)
    result = tools.run_post("post_startup", folder)
    assert result.returncode != 0 and "--ramp-end" in result.stderr


def test_unset_run_folder(tools, tmp_path):
    result = tools.run_post("post_offset", "")
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
