#!/usr/bin/env python3
"""CPU time of a sign-off run, by bench and in total."""

import argparse
import pathlib
import re
import sys

BUDGET_MINUTES = 220
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def bench_seconds(out_folder):
    """Add up ngspice's analysis CPU time over every run folder, by configuration and bench.

    A deck's run folder holds one ngspice log (run.log). A command bench's folder holds one
    log for each deck that its script ran, so every log in the folder is added.
    """
    table = {}
    folders = sorted({log.parent for log in out_folder.glob("**/run.log")}
                     | {log.parent for log in out_folder.glob("**/command.log")})
    for folder in folders:
        parts = folder.relative_to(out_folder).parts
        if "spec" not in parts:
            continue
        where = parts.index("spec")
        if where + 2 >= len(parts):
            continue
        key = (parts[0], "/".join(parts[1:where]), parts[where + 1])
        times = [float(found[-1]) for found in
                 (ANALYSIS.findall(log.read_text(errors="replace")) for log in sorted(folder.glob("*.log")))
                 if found]
        runs, seconds, missing = table.get(key, (0, 0.0, 0))
        if times:
            table[key] = (runs + 1, seconds + sum(times), missing)
        else:
            table[key] = (runs + 1, seconds, missing + 1)
    return table


def signoff_seconds(times_folder):
    """Read the user and system seconds that /usr/bin/time wrote for each signoff run."""
    totals = {}
    for path in sorted(times_folder.glob("*.time")):
        fields = path.read_text().split()
        if len(fields) < 2:
            raise SystemExit(f"cpu_report: {path} holds no user and system time")
        totals[path.stem] = float(fields[-2]) + float(fields[-1])
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="signoff's out folders")
    parser.add_argument("--times", default="build/cpu", help="/usr/bin/time output, one file a configuration")
    args = parser.parse_args()

    # list each bench's ngspice time
    table = bench_seconds(pathlib.Path(args.runs))
    print("cpu_report: ngspice analysis time by bench (run logs)")
    print(f"{'configuration':<16} {'bench':<40} {'runs':>5} {'cpu s':>9} {'s a run':>8}")
    for (config, group, bench), (runs, seconds, missing) in sorted(table.items()):
        name = f"{group}/{bench}" if group else bench
        note = f"  ({missing} runs without a time line)" if missing else ""
        print(f"{config:<16} {name:<40} {runs:>5} {seconds:>9.0f} {seconds / runs:>8.0f}{note}")
    simulated = sum(seconds for _, seconds, _ in table.values())
    print(f"cpu_report: ngspice total {simulated:.0f} s ({simulated / 60:.1f} CPU-minutes)")

    # report the whole runs against the budget
    totals = signoff_seconds(pathlib.Path(args.times))
    if not totals:
        print("cpu_report: no signoff run times found", file=sys.stderr)
        return 1
    for config, seconds in totals.items():
        print(f"cpu_report: signoff run {config}: {seconds:.0f} s user and system")
    # judge the larger of the two totals, since each misses some of the other's time
    total = max(sum(totals.values()), simulated)
    verdict = "within" if total <= BUDGET_MINUTES * 60 else "OVER"
    print(f"cpu_report: total {total / 60:.1f} CPU-minutes, {verdict} the budget of {BUDGET_MINUTES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
