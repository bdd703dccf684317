import shutil
from pathlib import Path

import pytest

from flowreport import (ReportError, include_values, klayout_markers, larger_total, power_totals, read_values,
                        route_violations, write_include)
from flowreport.__main__ import POWER_REPORTS, TIMING, main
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
    }
    for state, library in POWER_REPORTS:
        name = f"power_{state}_{library}.txt"
        places[name] = root / "check" / name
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
    totals = power_totals(case("power_awake_typ.txt"))
    assert totals["total"] == pytest.approx(66.6605e-6)
    assert totals["leakage"] == pytest.approx(11.9204e-9)
    assert totals["switching"] == pytest.approx(9.12198e-6)


def test_power_totals_takes_total_not_leakage():
    totals = power_totals(case("power_powerdown_clock_running_slow.txt"))
    assert totals["total"] == pytest.approx(51.2215e-6)
    assert totals["leakage"] == pytest.approx(49.6e-9)


@pytest.mark.parametrize("text, message", [
    ("", "0 Total rows"),
    ("Total  1e-05 2e-05 3e-05 9e-05 100.0%\n", "does not add up"),
    ("Total  1e-05 2e-05 3e-05 6e-05 100.0%\nTotal  1e-05 2e-05 3e-05 6e-05 100.0%\n", "2 Total rows"),
    ("Total  1e-05 2e-05 3e-05 6e-05\n", "0 Total rows"),
    ("Total  1e-05 two 3e-05 6e-05 100.0%\n", "0 Total rows"),
])
def test_power_totals_bad_input(text, message):
    with pytest.raises(ReportError, match=message):
        power_totals(text)


@pytest.mark.parametrize("slow, fast, library", [(5e-8, 3e-8, "slow"), (3e-8, 5e-8, "fast")])
def test_larger_total_either_order(slow, fast, library):
    totals = {"slow": {"total": slow}, "fast": {"total": fast}}
    assert larger_total(totals) == (library, {"total": max(slow, fast)})


def test_larger_total_needs_two_reports():
    with pytest.raises(ReportError, match="not 1"):
        larger_total({"slow": {"total": 5e-8}})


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
    currents = {"sequencer_awake_ua": 55.5504, "sequencer_powerdown_clock_running_ua": 0.0426071,
                "sequencer_powerdown_clock_stopped_ua": 0.0454545}
    text = write_include(currents, ["slow", "fast"])
    assert include_values(text) == {"sequencer_awake_ua": 55.55, "sequencer_powerdown_clock_running_ua": 0.042607,
                                    "sequencer_powerdown_clock_stopped_ua": 0.045455}
    assert "the slow library's with the clock running at 77.76 MHz and the fast library's with it stopped" in text
    assert include_values("* .param x=1\n.PARAM a=2 b={a * 2}\n") == {"a": 2.0}


def run(work, *arguments):
    return main(["--work", str(work), *map(str, arguments)])


def test_figures(tmp_path, capsys):
    work = work_folder(tmp_path / "work")
    assert run(work, "--compare", FLOW / "sequencer_power.inc") == 0
    output = capsys.readouterr().out
    printed = figures("\n".join(line for line in output.splitlines() if " = " in line))
    assert printed["route_drc_violations"] == 3
    assert printed["klayout_drc_violations"] == 2
    assert printed["violations"] == 5
    assert printed["setup_slack_slow_ns"] == pytest.approx(3.681)
    assert printed["setup_slack_fast_ns"] == pytest.approx(-0.25)
    assert printed["hold_slack_fast_ns"] == pytest.approx(0.125)
    assert printed["awake_typ_uw"] == pytest.approx(66.66)
    assert printed["powerdown_clock_running_typ_uw"] == pytest.approx(18.94)
    assert printed["sequencer_awake_ua"] == pytest.approx(55.55)

    # the running clock's larger Total is the slow library's, the stopped clock's the fast library's
    assert printed["sequencer_powerdown_clock_running_ua"] == pytest.approx(51.2215 / 1.08, rel=1e-3)
    assert printed["sequencer_powerdown_clock_stopped_ua"] == pytest.approx(0.06 / 1.32, rel=1e-3)
    assert "powerdown_clock_running: larger Total on the slow library" in output
    assert "powerdown_clock_stopped: larger Total on the fast library" in output


def test_include_off_by_more_than_a_tenth(tmp_path, capsys):
    work = work_folder(tmp_path / "work")
    include = tmp_path / "old.inc"
    include.write_text(".param sequencer_awake_ua=80 sequencer_powerdown_clock_running_ua=47.43 "
                       "sequencer_powerdown_clock_stopped_ua=0.0455\n")
    assert run(work, "--compare", include) == 1
    error = capsys.readouterr().err
    assert "sequencer_awake_ua is 80" in error and "55.55 from this run" in error
    assert "powerdown" not in error


def test_include_lacking_a_state_fails(tmp_path, capsys):
    work = work_folder(tmp_path / "work")
    include = tmp_path / "old.inc"
    include.write_text(".param sequencer_awake_ua=55.55 sequencer_leakage_na=45.9\n")
    assert run(work, "--compare", include) == 1
    assert "has no sequencer_powerdown_clock_running_ua" in capsys.readouterr().err


def test_write_include(tmp_path):
    work = work_folder(tmp_path / "work")
    include = tmp_path / "new.inc"
    assert run(work, "--write", include) == 0
    text = include.read_text()
    assert text.startswith("* generated by make sequencer-power")
    values = include_values(text)
    assert values["sequencer_awake_ua"] == pytest.approx(55.55, rel=1e-4)
    assert values["sequencer_powerdown_clock_running_ua"] == pytest.approx(47.427, rel=1e-4)
    assert values["sequencer_powerdown_clock_stopped_ua"] == pytest.approx(0.045455, rel=1e-4)


@pytest.mark.parametrize("damage", ["check/power_awake_typ.txt", "check/power_powerdown_clock_stopped_fast.txt",
                                    "check/drc.lyrdb", "logs"])
def test_missing_report_fails(tmp_path, capsys, damage):
    work = work_folder(tmp_path / "work")
    target = work / damage
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    assert run(work, "--compare", FLOW / "sequencer_power.inc") == 1
    assert "is missing" in capsys.readouterr().err


def test_garbled_power_report_fails(tmp_path, capsys):
    work = work_folder(tmp_path / "work")
    report = work / "check" / "power_powerdown_clock_running_fast.txt"
    report.write_text(report.read_text().replace("1.16455e-05 3.30000e-06", "1.16455e-0x 3.30000e-06"))
    assert run(work, "--compare", FLOW / "sequencer_power.inc") == 1
    assert "power_powerdown_clock_running_fast.txt: the power report has 0 Total rows" in capsys.readouterr().err


@pytest.mark.parametrize("corner, line, damaged, message", [
    ("slow", "unannotated_drivers 0", "unannotated_drivers 4", "4 drivers lack extracted parasitics"),
    ("fast", "clock_root_other_loads 0", "clock_root_other_loads 1", "clk drives 1 cells besides the clock gate"),
])
def test_timing_fault_fails(tmp_path, capsys, corner, line, damaged, message):
    work = work_folder(tmp_path / "work")
    timing = work / "check" / f"timing_{corner}.txt"
    timing.write_text(timing.read_text().replace(line, damaged))
    assert run(work, "--compare", FLOW / "sequencer_power.inc") == 1
    assert message in capsys.readouterr().err
