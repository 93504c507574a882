# Datasheet curves from the track bench's run folders.
# Usage: build/venv/bin/python doc/plots.py RUN_FOLDER LABEL
# RUN_FOLDER holds spec/track/CORNER/post.log (for example build/corners from `make corners`),
# LABEL names the run in the plot titles.
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LINE = re.compile(r"dV\s+([+-][0-9.]+) mV\s+decision\s+(\S+)(?: ps)?\s+sign")


def decisions(path):
    points = []
    with open(path) as log:
        for line in log:
            match = LINE.match(line)
            if not match:
                continue
            millivolts, decision = float(match.group(1)), match.group(2)
            if decision != "none" and millivolts != 0.0:
                points.append((millivolts, float(decision)))
    if not points:
        raise SystemExit(f"{path}: no decision times")
    return points


def main():
    run, label = sys.argv[1], sys.argv[2]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        path = os.path.join(run, "spec", "track", corner, "post.log")
        points = decisions(path)
        for polarity, marker in ((1, "o"), (-1, "s")):
            chosen = sorted((abs(mv), ps) for mv, ps in points if mv * polarity > 0)
            axes.semilogx([p[0] for p in chosen], [p[1] / 1000 for p in chosen], marker=marker,
                          markersize=4, linewidth=1,
                          label=f"{corner} {'+' if polarity > 0 else '-'}")
    axes.set_xlabel("|V_FB - V_REF| (mV)")
    axes.set_ylabel("CLK to decision (ns)")
    axes.set_title(f"Decision time, comparator and detector extracted ({label})", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig("doc/decision_time.png")


main()
