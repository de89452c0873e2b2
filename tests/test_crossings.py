# ----------------------------------------------------------------------------
# test_crossings.py   crossings document from a known report
# ----------------------------------------------------------------------------
import hashlib
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

CONFIG = """
include = "rows.toml"
[library]
cells = ["ota", "bias"]
[[corner]]
name = "hot"
process = "ss"
vdd = 1.14
temp = 70
res = "high"
cap = "high"
[[corner]]
name = "cold"
process = "ff"
vdd = 1.32
temp = 0
res = "low"
cap = "low"
"""

ROWS = """
[[spec]]
name = "fc_full"
figure = "ac.fc_full_khz"
min = 300
max = 500
unit = "kHz"
[[spec]]
name = "trim_code"
figure = "trim.code"
min = -15
max = 14
[[spec]]
name = "trim_fine"
figure = "trim.fc_full_err_pct"
min = -1
max = 1
stretch = true
"""

VALUES = """row,where,value,unit,netlist
fc_full,hot,293.13,kHz,schematic
fc_full,cold,512.99,kHz,schematic
trim_code,hot,13,,schematic
trim_code,cold,-11,,schematic
trim_fine,hot,-1.107,%,schematic
trim_fine,cold,-0.121,%,schematic
"""

TRIM = {"hot": {"code": 13, "fc_full_khz": 395.57, "fc_full_err_pct": -1.107,
                "fc_full_err_lower_pct": -4.045, "fc_full_err_upper_pct": 1.911,
                "fc_lp_khz": 97.775, "fc_lp_err_pct": -2.225, "noise_full_uvrms": 76.43},
        "cold": {"code": -11, "fc_full_khz": 399.51, "fc_full_err_pct": -0.121,
                 "fc_full_err_lower_pct": -1.891, "fc_full_err_upper_pct": 1.599,
                 "fc_lp_khz": 100.32, "fc_lp_err_pct": 0.318, "noise_full_uvrms": 66.29}}


def report(**changes):
    items = [{"name": "fc_full", "status": "fail", "pending": "untrimmed, passives spread",
              "text": "293.13 kHz (at least 300, at most 500) at hot"},
             {"name": "trim_code", "status": "pass", "text": "13 (at least -15, at most 14) at hot"}]
    data = {"name": "case", "verdict": "OPEN", "not_run": [], "inputs": {},
            "checks": {"spec": {"status": "open", "seconds": 90.0, "items": items,
                                "notes": ["bias: simulated from the SPICE netlist, with no layout extracted",
                                          "stretch row trim_fine, missed on the schematic: -1.107 %"]}}}
    data.update(changes)
    return data


@pytest.fixture
def case(tmp_path):
    (tmp_path / "case.toml").write_text(CONFIG)
    (tmp_path / "rows.toml").write_text(ROWS)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps(report()))
    (run / "spec" / "values.csv").write_text(VALUES)
    for corner, figures in TRIM.items():
        folder = run / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return tmp_path


def write(case):
    config = crossings.load_config("case.toml", case)
    run = crossings.load_run("case.toml", "run", case)
    return crossings.document(run, config, None, None, "abc1234", case)


def table_row(text, name, section="2 Rows"):
    lines = text.split(section, 1)[1].splitlines()
    return next(line.split() for line in lines if line.startswith(name + " "))


# ---- known report -------------------------------------------------------------------
def test_figures_land_under_their_crossing(case):
    text = write(case)
    assert table_row(text, "fc_full") == ["fc_full", "300", "to", "500", "kHz", "293.1", "513", "open"]
    assert table_row(text, "trim_code") == ["trim_code", "-15", "to", "14", "13", "-11", "met"]
    assert table_row(text, "trim_fine") == ["trim_fine", "-1", "to", "1", "-1.107", "-0.121",
                                            "missed", "(stretch)"]
    assert table_row(text, "hot", "3 Trim")[:4] == ["hot", "+13", "395.6", "-1.107"]
    assert table_row(text, "cold", "3 Trim")[:4] == ["cold", "-11", "399.5", "-0.121"]
    words = " ".join(text.split())
    assert "fc_full: untrimmed, passives spread" in words
    assert "ota simulated from its extracted layout (capacitance only) and bias from" in words
    assert "commit abc1234" in words


def test_samples_give_their_range(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(VALUES + "fc_full,hot sample 2,301.5,kHz,schematic\n")
    assert table_row(write(case), "fc_full")[5:8] == ["293.1", "to", "301.5"]


# ---- missing or garbled input -----------------------------------------------------------
def test_missing_report_fails(case):
    (case / "run" / "report.json").unlink()
    with pytest.raises(crossings.ReportError, match="unreadable report"):
        write(case)


@pytest.mark.parametrize("text", ["{not json", json.dumps({"name": "case", "verdict": "OPEN"})])
def test_garbled_report_fails(case, text):
    (case / "run" / "report.json").write_text(text)
    with pytest.raises(crossings.ReportError):
        write(case)


def test_row_without_item_fails(case):
    data = report()
    data["checks"]["spec"]["items"].pop()
    (case / "run" / "report.json").write_text(json.dumps(data))
    with pytest.raises(crossings.ReportError, match="no item for row trim_code"):
        write(case)


def test_stretch_row_without_note_fails(case):
    data = report()
    data["checks"]["spec"]["notes"].pop()
    (case / "run" / "report.json").write_text(json.dumps(data))
    with pytest.raises(crossings.ReportError, match="no note of stretch row trim_fine"):
        write(case)


def test_garbled_values_fail(case):
    (case / "run" / "spec" / "values.csv").write_text(VALUES.replace("293.13", "abc"))
    with pytest.raises(crossings.ReportError, match="unreadable line"):
        write(case)


@pytest.mark.parametrize("text", ["code = 13\nfc_full_khz = x\n", "code = 13\n"])
def test_garbled_trim_log_fails(case, text):
    (case / "run" / "spec" / "trim" / "hot" / "command.log").write_text(text)
    with pytest.raises(crossings.ReportError):
        write(case)


def test_changed_input_fails(tmp_path):
    def git(*args):
        subprocess.run(["git", *args], cwd=tmp_path, check=True, capture_output=True)
    (tmp_path / "deck.sp").write_text("deck\n.end\n")
    git("init", "-q")
    git("add", "deck.sp")
    git("-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "deck")
    digest = hashlib.sha256(b"deck\n.end\n").hexdigest()
    run = {"config": "case.toml", "inputs": {"deck.sp": digest}}
    assert "local" not in crossings.revision([run], tmp_path)
    (tmp_path / "deck.sp").write_text("deck\nr1 a 0 1k\n.end\n")
    with pytest.raises(crossings.ReportError, match="has changed"):
        crossings.revision([run], tmp_path)
