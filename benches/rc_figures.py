#!/usr/bin/env python3
"""Figures of the core on its capacitance-only and its resistive extraction side by side, with the supply drop."""

import argparse
import datetime
import os
import re
import sys

import rails
import sim_log

# figures that each bench must print, compared with any other that it prints
REQUIRED = {
    "ac": ["gain_min_db", "gain_900_db", "s11_max_db", "balance_db", "balance_deg", "alpha_mag_900", "outp_v", "outn_v"],
    "noise": ["nf_db"],
    "psrr": ["gain_900_db", "supply_1mhz_db", "supply_10mhz_db", "psrr_min_db", "supply_band_db"],
    "rails": ["vdd_v"],
}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE = re.compile(r"(\w+)=(\S+)")


class Run:
    """What one signoff sim printed: figures or a fault for each bench and corner, its rows and its exit status."""

    def __init__(self, folder, benches, corners):
        self.folder = folder
        self.summaries = {}
        self.rows = []
        self.problems = []
        lines = sim_log.read_log(folder, self.problems)

        for line in lines:
            words = line.split(" ", 2)
            if len(words) == 3 and words[0] in benches and words[1].endswith(":") and words[1][:-1] in corners:
                self.summaries[words[0], words[1][:-1]] = words[2]
            elif line.startswith("row "):
                self.rows.append(line)

        self.status = sim_log.read_status(folder, self.problems)

    def figures(self, bench, corner):
        """Return ({figure: text}, fault), fault being empty where the run printed only figures."""
        summary = self.summaries.get((bench, corner))
        if summary is None:
            return {}, f"no result for {bench} at {corner}"
        figures = {}
        for word in summary.split(", "):
            match = FIGURE.fullmatch(word)
            if not match:
                return {}, summary
            figures[match[1]] = match[2]
        return figures, ""

    def failed_runs(self):
        return [key for key in self.summaries if self.figures(*key)[1]]


def number(text):
    return float(text) if text is not None and NUMBER.fullmatch(text) else None


def compare(runs, benches, corners):
    """Return the lines of the figure table and the number of failures in it."""
    lines = []
    failures = 0
    names = {}
    for bench in benches:
        seen = [name for run in runs for corner in corners for name in run.figures(bench, corner)[0]]
        names[bench] = list(dict.fromkeys(REQUIRED.get(bench, []) + seen))
        for run in runs:
            for corner in corners:
                fault = run.figures(bench, corner)[1]
                if fault:
                    failures += 1
                    lines.append(f"FAILED {bench} at {corner} in {run.folder}: {fault}")
        if not names[bench]:
            failures += 1
            lines.append(f"FAILED {bench}: no figure in either run")

    lines.append(f"{'figure':28} {'corner':8} {'capacitance only':>16} {'resistive':>12} {'difference':>12}")
    for bench in benches:
        for name in names[bench]:
            for corner in corners:
                values = [number(run.figures(bench, corner)[0].get(name)) for run in runs]
                cells = [f"{value:.5g}" if value is not None else "FAILED" for value in values]
                if None in values:
                    failures += 1
                    difference = "FAILED"
                else:
                    difference = f"{values[1] - values[0]:+.4g}"
                lines.append(f"{bench + '.' + name:28} {corner:8} {cells[0]:>16} {cells[1]:>12} {difference:>12}")
    return lines, failures


def drops(run, corners):
    """Return the lines of the supply-drop table of the resistive run and the number of failures in it."""
    lines = [f"{'corner':8} {'vss_rise_mv':>12}  {'worst VSS sub-node':30} {'vdd_fall_mv':>12}  worst VDD sub-node"]
    failures = 0
    for corner in corners:
        raw = os.path.join(run.folder, "spec", "rails", corner, "rails_op.raw")
        try:
            values = rails.read_raw(raw)
            rise, rise_node, fall, fall_node, _, _ = rails.worst_drop(values)
        except rails.RawError as e:
            failures += 1
            lines.append(f"{corner:8} FAILED: {e}" + f" ({raw})" * (raw not in str(e)))
            continue
        lines.append(f"{corner:8} {1000 * rise:12.4f}  {rise_node:30} {1000 * fall:12.4f}  {fall_node}")
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("capacitance", help="--out folder of the capacitance-only run, beside its .log and .status")
    parser.add_argument("resistive", help="--out folder of the resistive run, beside its .log and .status")
    parser.add_argument("output", help="table to write")
    parser.add_argument("--benches", required=True, help="benches, with spaces between them")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the first line")
    args = parser.parse_args()
    benches = args.benches.split()
    corners = args.corners.split(",")
    runs = [Run(args.capacitance, benches, corners), Run(args.resistive, benches, corners)]

    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    table, failures = compare(runs, benches, corners)
    lines = [f"# {args.command}, {today}. Sign-off stays on the capacitance-only extraction.", ""] + table

    table, count = drops(runs[1], corners)
    lines += ["", "supply drop inside the core on the resistive extraction, VSS above the VSS pin, VDD below the VDD pin"]
    lines += table
    failures += count

    # a missed row is a figure, not a failed run, so signoff's exit 1 needs one of the two
    lines.append("")
    for run, kind in zip(runs, ("capacitance only", "resistive")):
        lines += [f"{kind}: {row}" for row in run.rows]
        explained = any(", missed" in row for row in run.rows) or run.failed_runs()
        if run.status not in (None, 0, 1):
            run.problems.append(f"signoff sim exited {run.status}")
        elif run.status == 1 and not explained:
            run.problems.append("signoff sim exited 1 with no missed row or failed run to explain it")
        for problem in run.problems:
            failures += 1
            lines.append(f"FAILED {kind}: {problem}")

    lines.append(f"failures: {failures}")
    with open(args.output, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        print(f"rc_figures.py: {failures} failures, see {args.output}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
