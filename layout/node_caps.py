#!/usr/bin/env python3
"""Node capacitance check of the extracted ring"""

import argparse
import re
import sys
from collections import defaultdict

GROUPS = {
    "ring nodes": [f"n{index}" for index in range(8)],
    "oa/ob": [f"oa{index}" for index in range(4)] + [f"ob{index}" for index in range(4)],
    "x/y": [f"x{index}" for index in range(4)] + [f"y{index}" for index in range(4)],
    "phases": [f"ph{index}" for index in range(8)],
}
LIMIT_F = 1e-15
SUFFIX = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CheckError(RuntimeError):
    """An extracted netlist that the check cannot read."""


def farads(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpanum]?)f?", text.lower())
    if not match:
        raise CheckError(f"not a capacitance: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def node_capacitances(text):
    """Wiring capacitance on each net, coupling included, from the C lines of a netlist."""
    totals = defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or not fields[0][0] in "cC":
            continue
        if len(fields) != 4:
            raise CheckError(f"line {number}: a capacitor needs two nets and a value: {line}")
        try:
            value = farads(fields[3])
        except CheckError as error:
            raise CheckError(f"line {number}: {error}") from None
        for net in fields[1:3]:
            totals[net] += value
    return totals


def spreads(totals):
    """Largest difference within each group, with the nodes that set it."""
    result = {}
    for group, nodes in GROUPS.items():
        missing = [node for node in nodes if node not in totals]
        if missing:
            raise CheckError(f"{group}: no capacitance on " + ", ".join(missing))
        low = min(nodes, key=lambda node: totals[node])
        high = max(nodes, key=lambda node: totals[node])
        result[group] = (totals[high] - totals[low], low, high)
    return result


def main():
    parser = argparse.ArgumentParser(description="Check that the extracted ring's alike nodes carry alike capacitance")
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/ring.spice")
    options = parser.parse_args()
    print(f"node_caps: reading {options.netlist}", flush=True)
    try:
        with open(options.netlist) as handle:
            totals = node_capacitances(handle.read())
        found = spreads(totals)
    except (OSError, CheckError) as error:
        print(f"node_caps: FAIL: {error}")
        return 1
    failed = False
    for group, (spread, low, high) in found.items():
        nodes = GROUPS[group]
        print(f"node_caps: {group}: " + ", ".join(f"{node} {totals[node] * 1e15:.2f}" for node in nodes) + " fF")
        verdict = "ok" if spread <= LIMIT_F else "FAIL"
        print(f"node_caps: {group}: spread {spread * 1e15:.3f} fF ({low} to {high}), {verdict}", flush=True)
        failed |= spread > LIMIT_F
    print("node_caps: FAIL" if failed else "node_caps: every group within 1 fF")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
