import argparse
import sys
from pathlib import Path

from .reports import (ReportError, include_values, klayout_markers, larger_total, power_totals, read_values,
                      route_violations, write_include)

DESIGN = "wake_sequencer"
CORNERS = ("slow", "fast")
TIMING = ("setup_slack_ns", "hold_slack_ns", "slew_violations", "capacitance_violations", "fanout_violations",
          "antenna_violations", "unannotated_drivers", "setup_check_lines", "clock_root_other_loads", "cells",
          "cell_area_um2")
ELECTRICAL = ("slew_violations", "capacitance_violations", "fanout_violations")

# the libraries' own supplies
SUPPLY_VOLTS = {"typ": 1.20, "slow": 1.08, "fast": 1.32}
POWERDOWN = ("powerdown_clock_running", "powerdown_clock_stopped")
POWER_REPORTS = (("awake", "typ"), ("powerdown_clock_running", "typ"), ("powerdown_clock_running", "slow"),
                 ("powerdown_clock_running", "fast"), ("powerdown_clock_stopped", "slow"),
                 ("powerdown_clock_stopped", "fast"))
POWER = ("sequencer_awake_ua", "sequencer_powerdown_clock_running_ua", "sequencer_powerdown_clock_stopped_ua")
TOLERANCE = 0.10


def read(path, empty=False):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text()
    if not empty and not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def flow_figures(work):
    """Every figure of one flow run, from the reports under its work folder, and the library of each power-down
    current."""
    stage = Path("ihp-sg13g2") / DESIGN / "base"
    reports, logs, check = work / "reports" / stage, work / "logs" / stage, work / "check"

    route = route_violations(read(reports / "5_route_drc.rpt", empty=True), read(logs / "5_2_route.log"))
    drc = klayout_markers(read(check / "drc.lyrdb"), read(check / "drc.log"), DESIGN)

    timing = {}
    for corner in CORNERS:
        name = f"timing_{corner}.txt"
        values = read_values(read(check / name), TIMING, name)
        if values["unannotated_drivers"]:
            raise ReportError(f"{name}: {values['unannotated_drivers']:.0f} drivers lack extracted parasitics")
        if values["setup_check_lines"]:
            raise ReportError(f"{name}: check_setup found unclocked or unconstrained paths "
                              f"(timing_{corner}.setup.txt)")
        if values["clock_root_other_loads"]:
            raise ReportError(f"{name}: clk drives {values['clock_root_other_loads']:.0f} cells besides the clock "
                              f"gate")
        timing[corner] = values
    if timing["slow"]["antenna_violations"] != timing["fast"]["antenna_violations"]:
        raise ReportError("the antenna counts of the two corners' sessions differ")
    antenna = timing["slow"]["antenna_violations"]
    electrical = sum(timing[corner][name] for corner in CORNERS for name in ELECTRICAL)

    power = {}
    for state, library in POWER_REPORTS:
        name = f"power_{state}_{library}.txt"
        try:
            power[state, library] = power_totals(read(check / name))
        except ReportError as error:
            raise ReportError(f"{name}: {error}") from None

    figures = {
        "route_drc_violations": route,
        "antenna_violations": antenna,
        "klayout_drc_violations": drc,
        "electrical_violations": electrical,
        "violations": route + antenna + drc + electrical,
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = timing[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = timing[corner]["hold_slack_ns"]
    figures["cells"] = timing["slow"]["cells"]
    figures["cell_area_um2"] = timing["slow"]["cell_area_um2"]
    for (state, library), row in power.items():
        figures[f"{state}_{library}_uw"] = 1e6 * row["total"]
    figures["sequencer_awake_ua"] = 1e6 * power["awake", "typ"]["total"] / SUPPLY_VOLTS["typ"]
    libraries = {}
    for state in POWERDOWN:
        library, row = larger_total({library: power[state, library] for library in CORNERS})
        figures[f"sequencer_{state}_ua"] = 1e6 * row["total"] / SUPPLY_VOLTS[library]
        libraries[state] = library
    return figures, libraries


def compare(figures, path):
    """Messages for each power figure of the committed include that is more than 10% from the fresh one."""
    committed = include_values(read(path))
    problems = []
    for name in POWER:
        if name not in committed:
            raise ReportError(f"{path} has no {name}")
        fresh = figures[name]
        if abs(committed[name] - fresh) > TOLERANCE * abs(fresh):
            problems.append(f"{name} is {committed[name]:g} in {path} and {fresh:.5g} from this run "
                            f"(run make sequencer-power)")
    return problems


def show(name, value):
    if name.endswith("violations") or name == "cells":
        return f"{name} = {value:.0f}"
    if name.endswith("_ns"):
        return f"{name} = {value:.3f}"
    if name.endswith(("_uw", "_ua")):
        return f"{name} = {value:.4g}"
    return f"{name} = {value:.2f}"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="flowreport", description="figures of the sequencer's flow run")
    parser.add_argument("--work", type=Path, required=True, help="the flow's work folder")
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--compare", type=Path, help="committed power include to hold to the fresh figures")
    target.add_argument("--write", type=Path, help="power include to write from the fresh figures")
    options = parser.parse_args(arguments)

    try:
        figures, libraries = flow_figures(options.work)
        for name, value in figures.items():
            print(show(name, value))
        for state, library in libraries.items():
            print(f"{state}: larger Total on the {library} library")
        if options.write:
            currents = {name: figures[name] for name in POWER}
            options.write.write_text(write_include(currents, [libraries[state] for state in POWERDOWN]))
            return 0
        problems = compare(figures, options.compare)
    except (ReportError, OSError) as error:
        print(f"flowreport: error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"flowreport: error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
