# ----------------------------------------------------------------------------
# test_datasheet_tables.py   worst picks and inputs of the datasheet tables
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_tables as tables  # noqa: E402


@pytest.mark.parametrize("entries", [[(63.2, "a"), (97.7, "b")], [(97.7, "b"), (63.2, "a")]])
def test_lower_bound_takes_the_least(entries):
    assert tables.worst(entries, (40, None))[0] == 63.2


@pytest.mark.parametrize("entries", [[(64.7, "a"), (68.5, "b")], [(68.5, "b"), (64.7, "a")]])
def test_upper_bound_takes_the_greatest(entries):
    assert tables.worst(entries, (None, 80))[0] == 68.5


@pytest.mark.parametrize("entries", [[(306.7, "a"), (489.5, "b")], [(489.5, "b"), (306.7, "a")]])
def test_window_takes_the_furthest_from_its_middle(entries):
    assert tables.worst(entries, (300, 500))[0] == 306.7


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        tables.read_values(tmp_path / "values.csv")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain_full,tt,abc,dB,schematic\n")
    with pytest.raises(SystemExit, match="not a number"):
        tables.read_values(path)
