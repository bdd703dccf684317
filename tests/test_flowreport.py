import shutil
from pathlib import Path

import pytest

from flowreport import (ReportError, include_values, klayout_markers, power_totals, read_values, route_violations,
                        write_include)
from flowreport.__main__ import TIMING, main
from support import CASES

FLOW = CASES / "flow"
STAGE = Path("ihp-sg13g2") / "wake_sequencer" / "base"


def case(name):
    return (FLOW / name).read_text()


def work_folder(root):
    """A flow work folder laid out as flow/run.sh leaves it, from the cases."""
    places = {
        "route_drc.rpt": root / "reports" / STAGE / "5_route_drc.rpt",
        "route.log": root / "logs" / STAGE / "5_2_route.log",
        "drc_markers.xml": root / "check" / "drc.lyrdb",
        "drc.log": root / "check" / "drc.log",
        "timing_slow.txt": root / "check" / "timing_slow.txt",
        "timing_fast.txt": root / "check" / "timing_fast.txt",
        "power_awake.txt": root / "check" / "power_awake.txt",
        "power_powerdown.txt": root / "check" / "power_powerdown.txt",
    }
    for name, path in places.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(FLOW / name, path)
    return root


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines())
    return {name: float(value) for name, value in pairs}


def test_route_violations_counts_entries():
    assert route_violations(case("route_drc.rpt"), case("route.log")) == 3
    assert route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("log, message", [
    ("[INFO DRT-0199]   Number of violations = 2.\n", "lists 3 violations and its log counts 2"),
    ("detailed_route\n", "no violation count"),
])
def test_route_violations_needs_an_agreeing_log(log, message):
    with pytest.raises(ReportError, match=message):
        route_violations(case("route_drc.rpt"), log)


def test_klayout_markers():
    assert klayout_markers(case("drc_markers.xml"), case("drc.log"), "wake_sequencer") == 2


@pytest.mark.parametrize("database, log, message", [
    ("<report-database><top-cell>wake_sequencer", "Number of DRC errors: 0", "can't be read"),
    (None, "Number of DRC errors: 3", "holds 2 markers and its log counts 3"),
    (None, "Runtime in seconds: 1.2", "no total"),
    ("<report-database><top-cell>wake_sequencer</top-cell></report-database>", "Number of DRC errors: 0",
     "no rules"),
])
def test_klayout_markers_bad_input(database, log, message):
    with pytest.raises(ReportError, match=message):
        klayout_markers(database or case("drc_markers.xml"), log, "wake_sequencer")


def test_klayout_markers_other_cell():
    with pytest.raises(ReportError, match="not nokit_top"):
        klayout_markers(case("drc_markers.xml"), case("drc.log"), "nokit_top")


def test_power_totals():
    totals = power_totals(case("power_awake.txt"))
    assert totals["total"] == pytest.approx(66.6605e-6)
    assert totals["leakage"] == pytest.approx(11.9204e-9)
    assert totals["switching"] == pytest.approx(9.12198e-6)


@pytest.mark.parametrize("text, message", [
    ("", "0 Total rows"),
    ("Total  1e-05 2e-05 3e-05 9e-05 100.0%\n", "does not add up"),
    ("Total  1e-05 2e-05 3e-05 6e-05 100.0%\nTotal  1e-05 2e-05 3e-05 6e-05 100.0%\n", "2 Total rows"),
])
def test_power_totals_bad_input(text, message):
    with pytest.raises(ReportError, match=message):
        power_totals(text)


def test_read_values_keeps_sign():
    values = read_values(case("timing_fast.txt"), TIMING)
    assert values["setup_slack_ns"] == -0.25
    assert values["hold_slack_ns"] == 0.125
    assert values["cells"] == 63


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns\n", "is not 'name number'"),
    ("setup_slack_ns 1.0\nsetup_slack_ns 2.0\n", "twice"),
    ("setup_slack_ns 1.0\n", "lacks hold_slack_ns"),
    ("worst_slack_ns 1.0\n", "unknown name"),
    ("setup_slack_ns nan\n", "is not 'name number'"),
])
def test_read_values_bad_input(text, message):
    with pytest.raises(ReportError, match=message):
        read_values(text, TIMING)


def test_include_round_trip():
    values = include_values(write_include(66.6604, 55.5504, 45.926))
    assert values == {"sequencer_power_uw": 66.66, "sequencer_current_ua": 55.55, "sequencer_leakage_na": 45.926}
    assert include_values("* .param x=1\n.PARAM a=2 b={a * 2}\n") == {"a": 2.0}


def run(work, *arguments):
    return main(["--work", str(work), "--awake-volts", "1.2", "--powerdown-volts", "1.08", *map(str, arguments)])


def test_figures(tmp_path, capsys):
    work = work_folder(tmp_path / "work")
    assert run(work, "--compare", FLOW / "sequencer_power.inc") == 0
    printed = figures(capsys.readouterr().out)
    assert printed["route_drc_violations"] == 3
    assert printed["klayout_drc_violations"] == 2
    assert printed["violations"] == 5
    assert printed["setup_slack_slow_ns"] == pytest.approx(3.681)
    assert printed["setup_slack_fast_ns"] == pytest.approx(-0.25)
    assert printed["hold_slack_fast_ns"] == pytest.approx(0.125)
    assert printed["sequencer_power_uw"] == pytest.approx(66.66)
    assert printed["sequencer_current_ua"] == pytest.approx(55.55)
    assert printed["sequencer_leakage_na"] == pytest.approx(45.93)


def test_include_off_by_more_than_a_tenth(tmp_path, capsys):
    work = work_folder(tmp_path / "work")
    include = tmp_path / "old.inc"
    include.write_text(".param sequencer_power_uw=80 sequencer_current_ua=55.55 sequencer_leakage_na=45.9\n")
    assert run(work, "--compare", include) == 1
    error = capsys.readouterr().err
    assert "sequencer_power_uw is 80" in error and "66.660 from this run" in error
    assert "leakage" not in error


def test_write_include(tmp_path):
    work = work_folder(tmp_path / "work")
    include = tmp_path / "new.inc"
    assert run(work, "--write", include) == 0
    assert include.read_text().startswith("* generated by make sequencer-power")
    assert include_values(include.read_text())["sequencer_leakage_na"] == pytest.approx(45.926)


@pytest.mark.parametrize("damage", ["check/power_awake.txt", "check/drc.lyrdb", "logs"])
def test_missing_report_fails(tmp_path, capsys, damage):
    work = work_folder(tmp_path / "work")
    target = work / damage
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    assert run(work, "--compare", FLOW / "sequencer_power.inc") == 1
    assert "is missing" in capsys.readouterr().err


def test_unannotated_nets_fail(tmp_path, capsys):
    work = work_folder(tmp_path / "work")
    timing = work / "check" / "timing_slow.txt"
    timing.write_text(timing.read_text().replace("unannotated_drivers 0", "unannotated_drivers 4"))
    assert run(work, "--compare", FLOW / "sequencer_power.inc") == 1
    assert "4 drivers lack extracted parasitics" in capsys.readouterr().err
