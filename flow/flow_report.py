#!/usr/bin/env python3
"""Reads the flow's reports and prints the flow bench's figures:

    setup_slack_ns = X    worst setup slack (recovery included) over the slow and fast corners
    hold_slack_ns = Y     worst hold slack (removal included) over the same
    drc_violations = N    detailed routing's violations plus the KLayout deck's, on the routed design

with each corner's slacks and each DRC count beside them. A report that is missing, or that holds no figure,
more than one, or one that is not a number, ends the run with exit 1 and none of the three figures printed.

Usage: flow_report.py --sta STA_SLOW.log STA_FAST.log --route-log 5_2_route.log \
           --route-rpt 5_route_drc.rpt --klayout 6_drc.lyrdb
"""
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ET


class ReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ReportError("missing report: " + path)
    with open(path, errors="replace") as f:
        return f.read()


def one(pattern, text, path, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError("%s: %d lines of %s, expected 1" % (path, len(found), what))
    return found[0]


def slack(text, path, name):
    value = float(one(r"^%s = (\S+)$" % name, text, path, name))
    # OpenSTA gives 1e30 where no path is timed: that is no figure
    if not math.isfinite(value) or abs(value) > 1e5:
        raise ReportError("%s: %s = %g is no timed path" % (path, name, value))
    return value


def sta(path):
    text = read(path)
    corner = one(r"^corner = (\w+)$", text, path, "corner")
    return corner, slack(text, path, "setup_slack"), slack(text, path, "hold_slack")


def route_violations(log, rpt):
    """The last 'Number of violations' of detailed routing, checked against the violations its report lists."""
    text = read(log)
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError(log + ": detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError(log + ": no 'Number of violations' line")
    n = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", read(rpt), re.M))
    if listed != n:
        raise ReportError("%s lists %d violations, %s says %d" % (rpt, listed, log, n))
    return n


def klayout_violations(path):
    read(path)
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise ReportError("%s: %s" % (path, e))
    if root.tag != "report-database" or root.findtext("top-cell") != "laufold_seq":
        raise ReportError(path + ": not a KLayout report of laufold_seq")
    categories = root.findall("categories/category")
    items = root.find("items")
    if not categories or items is None:
        raise ReportError(path + ": no rule categories or no item list: the deck did not run")
    return len(items.findall("item"))


def main(argv):
    p = argparse.ArgumentParser()
    p.add_argument("--sta", nargs=2, required=True)
    p.add_argument("--route-log", required=True)
    p.add_argument("--route-rpt", required=True)
    p.add_argument("--klayout", required=True)
    a = p.parse_args(argv)
    try:
        corners = dict((c, (s, h)) for c, s, h in map(sta, a.sta))
        if sorted(corners) != ["fast", "slow"]:
            raise ReportError("timing reports of corners %s, expected slow and fast" % sorted(corners))
        drt = route_violations(a.route_log, a.route_rpt)
        kl = klayout_violations(a.klayout)
    except ReportError as e:
        print("flow_report.py: " + str(e))
        return 1
    for c in ("slow", "fast"):
        print("setup_slack_%s_ns = %.4f" % (c, corners[c][0]))
        print("hold_slack_%s_ns = %.4f" % (c, corners[c][1]))
    print("drc_route_violations = %d" % drt)
    print("drc_klayout_violations = %d" % kl)
    print("setup_slack_ns = %.4f" % min(s for s, _ in corners.values()))
    print("hold_slack_ns = %.4f" % min(h for _, h in corners.values()))
    print("drc_violations = %d" % (drt + kl))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
