import argparse
import sys
from pathlib import Path

from .reports import (ReportError, include_values, klayout_markers, power_totals, read_values, route_violations,
                      write_include)

DESIGN = "wake_sequencer"
CORNERS = ("slow", "fast")
TIMING = ("setup_slack_ns", "hold_slack_ns", "slew_violations", "capacitance_violations", "fanout_violations",
          "antenna_violations", "unannotated_drivers", "setup_check_lines", "cells", "cell_area_um2")
ELECTRICAL = ("slew_violations", "capacitance_violations", "fanout_violations")
POWER = ("sequencer_power_uw", "sequencer_current_ua", "sequencer_leakage_na")
TOLERANCE = 0.10


def read(path, empty=False):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text()
    if not empty and not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def flow_figures(work, awake_volts, powerdown_volts):
    """Every figure of one flow run, from the reports under its work folder."""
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
        timing[corner] = values
    if timing["slow"]["antenna_violations"] != timing["fast"]["antenna_violations"]:
        raise ReportError("the antenna counts of the two corners' sessions differ")
    antenna = timing["slow"]["antenna_violations"]
    electrical = sum(timing[corner][name] for corner in CORNERS for name in ELECTRICAL)

    awake = power_totals(read(check / "power_awake.txt"))
    powerdown = power_totals(read(check / "power_powerdown.txt"))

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
    figures["sequencer_power_uw"] = 1e6 * awake["total"]
    figures["sequencer_current_ua"] = 1e6 * awake["total"] / awake_volts
    figures["sequencer_leakage_na"] = 1e9 * powerdown["leakage"] / powerdown_volts
    return figures


def compare(figures, path):
    """Messages for each power figure of the committed include that is more than 10% from the fresh one."""
    committed = include_values(read(path))
    problems = []
    for name in POWER:
        if name not in committed:
            raise ReportError(f"{path} has no {name}")
        fresh = figures[name]
        if abs(committed[name] - fresh) > TOLERANCE * abs(fresh):
            problems.append(f"{name} is {committed[name]:g} in {path} and {fresh:.3f} from this run "
                            f"(run make sequencer-power)")
    return problems


def show(name, value):
    if name.endswith("violations") or name == "cells":
        return f"{name} = {value:.0f}"
    if name.endswith("_ns"):
        return f"{name} = {value:.3f}"
    return f"{name} = {value:.2f}"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="flowreport", description="figures of the sequencer's flow run")
    parser.add_argument("--work", type=Path, required=True, help="the flow's work folder")
    parser.add_argument("--awake-volts", type=float, required=True, help="supply of the awake power report")
    parser.add_argument("--powerdown-volts", type=float, required=True, help="supply of the power-down report")
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--compare", type=Path, help="committed power include to hold to the fresh figures")
    target.add_argument("--write", type=Path, help="power include to write from the fresh figures")
    options = parser.parse_args(arguments)

    try:
        figures = flow_figures(options.work, options.awake_volts, options.powerdown_volts)
        for name, value in figures.items():
            print(show(name, value))
        if options.write:
            options.write.write_text(write_include(figures["sequencer_power_uw"], figures["sequencer_current_ua"],
                                                   figures["sequencer_leakage_na"]))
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
