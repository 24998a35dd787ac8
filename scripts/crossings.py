#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    crossing-corner table from block bench runs
# ----------------------------------------------------------------------------
"""Reads the run logs that make crossings leaves and writes the table of
figures at every crossing corner as Markdown.

    crossings.py FOLDER RUN
"""

import pathlib
import re
import sys

# Figures shown for each bench, with the limit that the design holds them to
FIGURES = {
    "headroom": [
        ("sink_margin_mv", ">=", 0),
        ("cascode_margin_mv", ">=", 0),
        ("switch_margin_mv", ">=", 0),
    ],
    "slice": [
        ("skew_ps", "<=", 20),
        ("pair_current_min_pct", ">=", 50),
        ("cs_dip_mv", "<=", 75),
        ("cascode_edge_margin_mv", ">=", 0),
        ("clk_to_crossing_ns", None, None),
    ],
    "array_block": [
        ("full_scale_ma", "range", (0.9792, 1.0608)),
    ],
    "bias_block": [
        ("vbn_startup_overshoot_mv", None, None),
        ("vbn_up_settle_us", None, None),
        ("bias_current_ua", "<=", 20),
    ],
    "latch_block": [
        ("wrong_captures", "<=", 0),
        ("clk_to_cross_rise_ns", "<=", 0.6),
        ("clk_to_cross_fall_ns", "<=", 0.6),
        ("msb_minus_lsb_rise_ps", None, None),
        ("latch_rest_current_ua", None, None),
    ],
    "driver_block": [
        ("partner_below_avdd_at_fall_mv", "<=", 75),
        ("pair_current_min_pct", ">=", 50),
        ("idle_current_ua", None, None),
    ],
    "tree_block": [
        ("skew_all_ps", "<=", 10),
        ("clk_to_ck_ns", None, None),
    ],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")


class BadRun(Exception):
    pass


def read_figures(text):
    """Every 'name = number' line of an ngspice log; a later value wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def verdict(value, rule, limit):
    if rule is None:
        return ""
    if rule == ">=":
        return "" if value >= limit else " (miss)"
    if rule == "<=":
        return "" if value <= limit else " (miss)"
    low, high = limit
    return "" if low <= value <= high else " (miss)"


def limit_text(rule, limit):
    if rule is None:
        return "none"
    if rule == "range":
        return f"{limit[0]} to {limit[1]}"
    return f"{'at least' if rule == '>=' else 'at most'} {limit}"


def bench_table(bench, folder):
    runs = sorted(folder.glob(f"spec/{bench}/*/run.log"))
    if not runs:
        raise BadRun(f"no run of {bench} under {folder}")
    figures = FIGURES[bench]
    lines = ["| Corner | " + " | ".join(name for name, _, _ in figures) + " |",
             "|---" * (len(figures) + 1) + "|"]
    misses = 0
    for log in runs:
        values = read_figures(log.read_text(errors="replace"))
        cells = []
        for name, rule, limit in figures:
            if name not in values:
                cells.append("no value (miss)")
                misses += 1
                continue
            mark = verdict(values[name], rule, limit)
            misses += bool(mark)
            cells.append(f"{values[name]:.4g}{mark}")
        lines.append(f"| {log.parent.name} | " + " | ".join(cells) + " |")
    limits = ", ".join(f"{name} {limit_text(rule, limit)}" for name, rule, limit in figures)
    return lines, limits, misses


def netlists(log):
    """signoff's own line naming the blocks that stayed schematic in the run."""
    if not log.is_file():
        raise BadRun(f"no log {log}")
    found = [line.strip() for line in log.read_text(errors="replace").splitlines() if "Schematic of" in line
             or "Extracted netlists" in line]
    if not found:
        raise BadRun(f"{log} does not say which netlists were simulated")
    return found[-1].removeprefix("Not a sign-off. ").split("; runs in")[0]


def main(argv):
    if len(argv) != 3:
        print("usage: crossings.py FOLDER RUN", file=sys.stderr)
        return 2
    root = pathlib.Path(argv[1])
    out = ["# lodrivesegdac crossing corners", "",
           "Written by scripts/crossings.py from the run logs of make crossings, so it is not edited by hand. "
           "A corner name with dvdd, vdd or temp after it is that corner with those values set by a crossing row. "
           "The netlists line of each bench is signoff's own statement of the blocks that stayed schematic.", "",
           f"Run: {argv[2]}.", ""]
    total = 0
    for bench in FIGURES:
        folder = root / f"crossings.sim.{bench}"
        try:
            lines, limits, misses = bench_table(bench, folder)
            simulated = netlists(root / f"crossings.{bench}.log")
        except BadRun as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 2
        total += misses
        out += [f"## {bench}", "", f"Netlists: {simulated}.", "", f"Limits: {limits}.", ""] + lines + [""]
    out.append(f"Figures outside their limit or missing: {total}.")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
