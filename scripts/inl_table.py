#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# inl_table.py    worst static linearity per corner from mismatch runs
# ----------------------------------------------------------------------------
"""Reads every run.log of the mismatch bench under a folder and tabulates
INL, DNL, the DWA mode's static INL bound, smallest step and full scale per
corner, with numpy.

    inl_table.py FOLDER
"""

import pathlib
import re
import sys

import inl


def main(argv):
    if len(argv) != 2:
        print("usage: inl_table.py FOLDER", file=sys.stderr)
        return 2
    logs = sorted(pathlib.Path(argv[1]).glob("**/spec/mismatch/*/run.log"))
    if not logs:
        print(f"inl_table: no mismatch run under {argv[1]}; run make mismatch first", file=sys.stderr)
        return 2
    corners = {}
    for log in logs:
        corner = re.sub(r"_sample_\d+$", "", log.parent.name)
        try:
            figures = inl.linearity(*inl.read_currents(log.read_text()))
        except inl.BadRecord as error:
            print(f"inl_table: {log}: {error}", file=sys.stderr)
            return 2
        corners.setdefault(corner, []).append(figures)
    print(f"{'corner':<10} {'runs':>4} {'INL LSB':>8} {'DNL LSB':>8} {'DWA INL':>8} {'min step':>9} "
          f"{'FS min mA':>10} {'FS max mA':>10}")
    for corner, runs in corners.items():
        print(f"{corner:<10} {len(runs):>4} {max(r['inl_lsb'] for r in runs):>8.3f} "
              f"{max(r['dnl_lsb'] for r in runs):>8.3f} {max(r['dwa_static_inl_lsb'] for r in runs):>8.3f} "
              f"{min(r['min_step_lsb'] for r in runs):>9.3f} {min(r['fs_current_ma'] for r in runs):>10.4f} "
              f"{max(r['fs_current_ma'] for r in runs):>10.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
