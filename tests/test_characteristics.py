import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import characteristics  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def spec_folder(tmp_path, lines):
    (tmp_path / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return tmp_path


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "tt", "ss_cold")])
def test_least_typical_and_greatest_in_any_order(tmp_path, order):
    values = {"tt": 88.5, "ss_cold": 91.2, "ff_hot": 84.4}
    lines = [f"gain_fast,{corner} fast=1,{values[corner]},dB,schematic" for corner in order]
    lines += [f"gain_fast,{corner} fast=0,{values[corner] - 50},dB,schematic" for corner in order]
    rows = characteristics.row_values(
        list(characteristics.csv.DictReader((spec_folder(tmp_path, lines) / "values.csv").open())), "gain_fast", "fast=1")
    assert rows == values


def test_unknown_corner_fails(tmp_path):
    spec_folder(tmp_path, ["gain_fast,nokit_hot fast=1,88,dB,schematic"])
    with pytest.raises(characteristics.MissingValue):
        characteristics.table(tmp_path)


def test_printed_figure_is_read_per_corner(tmp_path):
    for corner, value in (("tt", 1.5), ("ss_cold", 2.5)):
        folder = tmp_path / "modechange" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"recover_ns = {value}\nrecover_to_fast_ns = 9\n")
    assert characteristics.figure_values(tmp_path, "modechange", "recover_ns") == {"tt": 1.5, "ss_cold": 2.5}


@pytest.mark.parametrize("setting, expected", [("fast=1", 16.6), ("fast=0", 2.5)])
def test_printed_figure_of_one_setting(tmp_path, setting, expected):
    for suffix, value in (("fast_0", 2.5), ("fast_1", 16.6)):
        folder = tmp_path / "step" / f"tt_{suffix}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"slew_rise_v_us = {value}\n")
    found = characteristics.figure_values(tmp_path, "step", f"slew_rise_v_us {setting}")
    assert found == {"tt": expected}


def test_missing_values_file_fails(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"text\n{characteristics.START}\n{characteristics.END}\n")
    completed = subprocess.run([sys.executable, "doc/characteristics.py", str(tmp_path), str(datasheet)],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 1
    assert "values.csv" in completed.stderr
    assert datasheet.read_text().count("|") == 0


def test_row_missing_from_the_run_fails(tmp_path):
    spec_folder(tmp_path, ["gain_fast,tt fast=1,88,dB,schematic"])
    with pytest.raises(characteristics.MissingValue, match="Supply current"):
        characteristics.table(tmp_path)
