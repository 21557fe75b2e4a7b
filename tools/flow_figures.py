"""Figures of the routed sequencer from the flow's reports: worst slack over the corners, routing violations."""

import argparse
import math
import re
import sys
from pathlib import Path

# Beyond this OpenSTA has timed no path (it reports 1e30 s).
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines where one was expected")
    return found[0]


def slack(value, what):
    try:
        number = float(value)
    except ValueError:
        raise FlowError(f"{what}: '{value}' is no number") from None
    if not math.isfinite(number) or abs(number) >= NO_PATH_NS:
        raise FlowError(f"{what}: {value}, so no path was timed")
    return number


def unannotated(text):
    """Driver pins without parasitics, from report_parasitic_annotation -report_unannotated."""
    lines = text.splitlines()
    pins = []
    for index, line in enumerate(lines):
        match = re.fullmatch(r"Found (\d+) (partially )?unannotated drivers\.", line.strip())
        if not match:
            continue
        count = int(match.group(1))
        listed = [name.strip() for name in lines[index + 1 : index + 1 + count]]
        if len(listed) != count or any(not name or " " in name for name in listed):
            raise FlowError(f"the annotation report lists fewer than {count} pins")
        if match.group(2):
            if count:
                raise FlowError(f"partially annotated drivers: {' '.join(listed)}")
        else:
            pins += listed
    if len(re.findall(r"^Found \d+ (?:partially )?unannotated drivers\.", text, re.MULTILINE)) != 2:
        raise FlowError("no parasitic annotation report")
    return pins


def corner_slack(text, corner):
    """(setup, hold) worst slack in ns from one corner's timing log."""
    named = single(r"^corner: (\S+)$", text, "corner")
    if named != corner:
        raise FlowError(f"the log of corner {corner} is for {named}")
    floating = single(r"^floating_outputs: ?(.*)$", text, f"{corner} floating outputs").split()
    missing = [pin for pin in unannotated(text) if pin not in floating]
    if missing:
        raise FlowError(f"{corner}: no parasitics on {' '.join(missing)}")
    setup = slack(single(r"^setup_slack_ns: (\S+)$", text, f"{corner} setup"), f"{corner} setup")
    hold = slack(single(r"^hold_slack_ns: (\S+)$", text, f"{corner} hold"), f"{corner} hold")
    return setup, hold


def drc_count(text):
    """Violations in the detailed router's final report; an empty report is a clean one."""
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if text.strip() and not count:
        raise FlowError("the router's DRC report holds no violation entry")
    return count


def route_counts(text):
    """(violations, antenna nets, antenna pins) that the detailed routing step logged last."""
    routed = re.findall(r"Number of violations = (\d+)\.", text)
    if not routed:
        raise FlowError("the routing log gives no count of violations")
    tail = text[text.rfind("Number of violations = ") :]
    nets = re.findall(r"Found (\d+) net violations\.", tail)
    pins = re.findall(r"Found (\d+) pin violations\.", tail)
    if not nets or not pins:
        raise FlowError("the routing log gives no antenna check after routing")
    return int(routed[-1]), int(nets[-1]), int(pins[-1])


def figures(timing, drc_report, route_log, antenna_report):
    slacks = [value for corner, path in timing.items() for value in corner_slack(read(path), corner)]
    if not slacks:
        raise FlowError("no corner was timed")
    drc = drc_count(read(drc_report))
    logged, antenna_nets, antenna_pins = route_counts(read(route_log))
    read(antenna_report)
    if logged != drc:
        raise FlowError(f"the router logged {logged} violations and reported {drc}")
    return min(slacks), drc + max(antenna_nets, antenna_pins)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the log of the detailed routing step")
    parser.add_argument("--antenna", required=True, help="check_antennas' report after routing")
    parser.add_argument("timing", nargs="+", help="CORNER=LOG, one for each corner")
    args = parser.parse_args(argv)
    try:
        timing = {}
        for item in args.timing:
            corner, _, path = item.partition("=")
            if not corner or not path or corner in timing:
                raise FlowError(f"'{item}': each corner once, as CORNER=LOG")
            timing[corner] = path
        worst, violations = figures(timing, args.drc, args.route_log, args.antenna)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"slack_ns = {worst:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
