#!/usr/bin/env python3
"""Third-order intercept and input 1 dB compression point of each gain mode, from the sweeps of make iip3."""

import argparse
import datetime
import re
import sys

import sim_log

REQUIRED = {
    "iip3": ["pin_dbm", "fundamental_db", "product_db", "iip3_dbm"],
    "compress": ["pin_dbm", "compression_db"],
}
RESULT = re.compile(r"(\w+) (\w+)((?: \w+=\S+)*): (.*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class Sweep:
    """What one signoff sim printed for a bench: a result line for each gain mode and power, and its rows."""

    def __init__(self, folder, bench):
        self.folder = folder
        self.bench = bench
        self.results = {}
        self.rows = []
        self.problems = []
        lines = sim_log.read_log(folder, self.problems)

        for line in lines:
            match = RESULT.fullmatch(line)
            if match and match[1] == bench:
                parameters = dict(word.split("=", 1) for word in match[3].split())
                try:
                    key = (float(parameters["gain_lo"]), float(parameters["pin_dbm"]))
                except (KeyError, ValueError):
                    self.problems.append(f"no gain_lo and pin_dbm in: {line}")
                    continue
                self.results[key] = line
            elif line.startswith("row "):
                self.rows.append(line)

        self.status = sim_log.read_status(folder, self.problems)

    def figures(self, mode, power):
        """Return ({figure: value}, fault), fault being empty where every required figure is a number."""
        line = self.results.get((mode, power))
        if line is None:
            return {}, f"no result for {self.bench} at gain_lo={mode:g} pin_dbm={power:g}"
        text = RESULT.fullmatch(line)[4]
        figures = {}
        for word in text.split(", "):
            name, _, value = word.partition("=")
            if NUMBER.fullmatch(value):
                figures[name] = float(value)
        missing = [name for name in REQUIRED[self.bench] if name not in figures]
        if missing:
            return {}, line
        return figures, ""

    def failed_runs(self):
        return [key for key in self.results if self.figures(*key)[1]]

    def judge_status(self):
        # a missed row is a figure, not a failed run, so signoff's exit 1 needs one of the two
        explained = any(", missed" in row for row in self.rows) or self.failed_runs()
        if self.status not in (None, 0, 1):
            self.problems.append(f"signoff sim exited {self.status}")
        elif self.status == 1 and not explained:
            self.problems.append("signoff sim exited 1 with no missed row or failed run to explain it")


def dbm(power):
    return f"{round(power, 2) + 0.0:g}"


def slope(points):
    powers = [point[0] for point in points]
    products = [point[2] for point in points]
    mean_power = sum(powers) / len(powers)
    mean_product = sum(products) / len(products)
    spread = sum((power - mean_power) ** 2 for power in powers)
    return sum((power - mean_power) * (product - mean_product) for power, product in zip(powers, products)) / spread


def intercept(points, tolerance=0.5):
    """Return (iip3, span, product slope) of [(pin, fundamental, product, iip3)] fitted with slopes 1 and 3, or None.

    The fit takes the longest run of neighbouring powers whose product rises by 3 dB a dB within
    tolerance, which leaves out a product still under the simulation's floor or already bent by
    higher orders.
    """
    points = sorted(points)
    best = []
    run = []
    for below, above in zip(points, points[1:]):
        if abs((above[2] - below[2]) / (above[0] - below[0]) - 3) <= tolerance:
            run = (run or [below]) + [above]
            if len(run) > len(best):
                best = run
        else:
            run = []
    if not best:
        return None
    figures = [point[3] for point in best]
    return sum(figures) / len(figures), (best[0][0], best[-1][0]), slope(best)


def compression_point(points, level=1.0):
    """Return (power, below, above) where [(pin, compression)] first reaches level, or (None, reason, None)."""
    points = sorted(points)
    if points[0][1] >= level:
        return None, f"compression {points[0][1]:.3g} dB already at the lowest power {dbm(points[0][0])} dBm", None
    for below, above in zip(points, points[1:]):
        if above[1] >= level:
            power = below[0] + (level - below[1]) * (above[0] - below[0]) / (above[1] - below[1])
            return power, below, above
    return None, f"compression stays below {level:g} dB up to {dbm(points[-1][0])} dBm", None


def summarize(iip3, compress, modes, iip3_powers, compress_powers):
    """Return the lines of the mode figures and the number of failures in them."""
    lines = []
    failures = 0
    for mode in modes:
        name = f"gain_lo={mode:g}"
        faults = []
        points = []
        for power in iip3_powers:
            figures, fault = iip3.figures(mode, power)
            if fault:
                faults.append(fault)
            else:
                points.append((figures["pin_dbm"], figures["fundamental_db"], figures["product_db"], figures["iip3_dbm"]))
        if faults:
            failures += 1
            lines += [f"FAILED {name} iip3: {fault}" for fault in faults]
        elif intercept(points) is None:
            failures += 1
            lines.append(f"FAILED {name} iip3: no two neighbouring powers whose product rises by 3 dB a dB")
        else:
            value, span, fitted = intercept(points)
            lines.append(f"{name}: iip3_dbm={value:.2f}, slopes 1 and 3 fitted over pin_dbm {dbm(span[0])} to "
                         f"{dbm(span[1])} (product slope there {fitted:.2f})")

        faults = []
        points = []
        for power in compress_powers:
            figures, fault = compress.figures(mode, power)
            if fault:
                faults.append(fault)
            else:
                points.append((figures["pin_dbm"], figures["compression_db"]))
        if faults:
            failures += 1
            lines += [f"FAILED {name} p1db: {fault}" for fault in faults]
            continue
        power, below, above = compression_point(points)
        if power is None:
            failures += 1
            lines.append(f"FAILED {name} p1db: {below}")
        else:
            lines.append(f"{name}: p1db_dbm={power:.2f}, between pin_dbm {dbm(below[0])} ({below[1]:.3g} dB) "
                         f"and {dbm(above[0])} ({above[1]:.3g} dB)")
    return lines, failures


def numbers(text):
    return [float(word) for word in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("iip3", help="--out folder of the iip3 sweep, beside its .log and .status")
    parser.add_argument("compress", help="--out folder of the compress sweep, beside its .log and .status")
    parser.add_argument("output", help="table to write")
    parser.add_argument("--modes", required=True, help="gain_lo values, with commas between them")
    parser.add_argument("--iip3-powers", required=True, help="pin_dbm of the iip3 sweep, with commas between them")
    parser.add_argument("--compress-powers", required=True, help="pin_dbm of the compress sweep, with commas")
    parser.add_argument("--command", required=True, help="the commands that made the runs, for the first line")
    args = parser.parse_args()
    modes = numbers(args.modes)
    iip3_powers = numbers(args.iip3_powers)
    compress_powers = numbers(args.compress_powers)
    sweeps = [Sweep(args.iip3, "iip3"), Sweep(args.compress, "compress")]

    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    lines = [f"# {args.command}, {today}"]
    for sweep, powers in zip(sweeps, (iip3_powers, compress_powers)):
        for mode in modes:
            for power in powers:
                lines.append(sweep.results.get((mode, power), f"{sweep.bench} gain_lo={mode:g} pin_dbm={power:g}: no result"))
    lines.append("")

    table, failures = summarize(*sweeps, modes, iip3_powers, compress_powers)
    lines += table
    for sweep in sweeps:
        lines += [f"{sweep.bench}: {row}" for row in sweep.rows]
        sweep.judge_status()
        for problem in sweep.problems:
            failures += 1
            lines.append(f"FAILED {sweep.bench}: {problem}")

    lines.append(f"failures: {failures}")
    with open(args.output, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        print(f"iip3_sweep.py: {failures} failures, see {args.output}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
