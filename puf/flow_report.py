import argparse
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "puf_seq"
VARIANT = "base"
CORNERS = ("slow", "fast")
SESSION_FIGURES = ("setup_slack_ns", "hold_slack_ns", "unrouted_nets", "unannotated_nets")
DERATED_DELAYS = ("cell_delay", "net_delay")

FIGURE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*(\S+)$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# TIMING SESSIONS

def session_figures(text, corner):
    """The figures that the timing session of one corner printed as 'corner.name = number'."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or not match.group(1).startswith(corner + "."):
            continue
        name = match.group(1)[len(corner) + 1:]
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowReportError(f"{corner}: unreadable figure in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise FlowReportError(f"{corner}: {name} is {match.group(2)}")
        if name in values:
            raise FlowReportError(f"{corner}: {name} printed twice")
        values[name] = value
    missing = [name for name in SESSION_FIGURES if name not in values]
    if missing:
        raise FlowReportError(f"{corner}: no {', '.join(missing)} in the timing log")
    return values


def worst(values_by_corner, name):
    """The least value of one figure over the corners, with the corner that gave it."""
    if not values_by_corner:
        raise FlowReportError(f"no corner gave {name}")
    corner = min(values_by_corner, key=lambda key: values_by_corner[key][name])
    return values_by_corner[corner][name], corner


# DERATE

def derate_pct(sdc_text):
    """Least derate, in percent, over early and late cell and net delays of a written SDC.

    Every one of the four must be set for the whole design. A derate narrowed to some
    cells, edges or paths can only lower the figure.
    """
    least = {}
    covered = set()
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        timings, kinds, value, narrowed = set(), set(), None, False
        for word in words[1:]:
            if word in ("-early", "-late"):
                timings.add(word[1:])
            elif word in ("-cell_delay", "-net_delay", "-cell_check"):
                kinds.add(word[1:])
            elif word in ("-rise", "-fall", "-data", "-clock"):
                narrowed = True
            elif value is None:
                try:
                    value = float(word)
                except ValueError:
                    raise FlowReportError(f"unreadable derate line '{line.strip()}'") from None
            else:
                narrowed = True
        if value is None or not math.isfinite(value):
            raise FlowReportError(f"derate line without a factor: '{line.strip()}'")
        timings = timings or {"early", "late"}
        kinds = kinds or set(DERATED_DELAYS)
        for timing in timings:
            margin = 100 * (value - 1) if timing == "late" else 100 * (1 - value)
            for kind in kinds & set(DERATED_DELAYS):
                key = (kind, timing)
                least[key] = min(least.get(key, math.inf), margin)
                if not narrowed:
                    covered.add(key)
    missing = [f"{timing} {kind}" for kind in DERATED_DELAYS for timing in ("early", "late")
               if (kind, timing) not in covered]
    if missing:
        raise FlowReportError(f"no derate on {', '.join(missing)} for the whole design")
    return round(min(least.values()), 3)


# ROUTE

def drc_report_count(text):
    """Violations listed in the detailed router's DRC report (empty when it found none)."""
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if count == 0 and text.strip():
        raise FlowReportError("the DRC report lists no violation in a form that can be read")
    return count


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowReportError(f"the route log gives no {what}")
    return int(counts[-1])


def route_figures(route_log, drc_report, antenna_report):
    """DRC violations and antenna nets that the flow's detailed route left."""
    drc = max(drc_report_count(drc_report),
              last_count(ROUTE_VIOLATIONS, route_log, "count of DRC violations"))
    antenna = last_count(ANTENNA_NETS, route_log, "count of antenna violations")
    if antenna == 0 and antenna_report.strip():
        raise FlowReportError("the antenna report lists nets that the route log does not count")
    return {"drc_violations": drc, "antenna_nets": antenna}


# FIGURES

def flow_figures(work, timing):
    work, timing = Path(work), Path(timing)
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    sessions = {corner: session_figures(read_text(timing / f"{corner}.log"), corner)
                for corner in CORNERS}
    derates = [derate_pct(read_text(timing / f"{corner}.session.sdc")) for corner in CORNERS]
    route = route_figures(read_text(logs / "5_2_route.log"),
                          read_text(reports / "5_route_drc.rpt"),
                          read_text(reports / "drt_antennas.log"))

    setup, setup_corner = worst(sessions, "setup_slack_ns")
    hold, hold_corner = worst(sessions, "hold_slack_ns")
    unrouted = max(int(values["unrouted_nets"]) for values in sessions.values())
    unannotated = max(int(values["unannotated_nets"]) for values in sessions.values())
    if unannotated:
        raise FlowReportError(f"{unannotated} connected nets have no parasitics in the final SPEF")

    figures = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": route["drc_violations"] + route["antenna_nets"] + unrouted,
        "derate_pct": min(derates),
    }
    for corner, values in sessions.items():
        figures[f"setup_slack_{corner}_ns"] = values["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = values["hold_slack_ns"]
    figures.update(route)
    figures["unrouted_nets"] = unrouted
    for name in ("cells", "die_width_um", "die_height_um"):
        if name in sessions[CORNERS[0]]:
            figures[name] = sessions[CORNERS[0]][name]
    return figures, {"setup": setup_corner, "hold": hold_corner}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sequencer's flow run.")
    parser.add_argument("--work", required=True, help="the flow's WORK_HOME")
    parser.add_argument("--timing", required=True, help="folder of the final timing sessions")
    args = parser.parse_args(argv)
    try:
        figures, corners = flow_figures(args.work, args.timing)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"# worst setup at {corners['setup']}, worst hold at {corners['hold']}")
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
