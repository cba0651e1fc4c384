#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_by_bench.py  core-seconds of each bench in a sign-off run
# ----------------------------------------------------------------------------
"""Core-seconds by bench from a sign-off run folder (build/signoff/NAME/spec).

A command bench that prints cpu_s (the CPU time of its children) is counted by
that figure. Every other run is one single-thread ngspice process, counted by
the time from its deck or command line to the last write of its log, which
bounds its CPU from above on a loaded machine. ngspice's own analysis time is
wall-clock time on this build, so it is not used.
"""
import os
import re
import sys

COMMAND_CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)


def run_seconds(folder):
    """Seconds of one run folder and how they were taken."""
    for log_name, start_name in (("run.log", "run.sp"), ("command.log", "command.log.cmd")):
        log = os.path.join(folder, log_name)
        if not os.path.isfile(log):
            continue
        text = open(log, errors="replace").read()
        cpu = COMMAND_CPU.findall(text)
        if cpu:
            return float(cpu[-1]), "cpu_s"
        start = os.path.join(folder, start_name)
        if not os.path.isfile(start):
            start = os.path.join(folder, log_name + ".cmd")
        if not os.path.isfile(start):
            raise ValueError(f"{folder}: no start file beside {log_name}")
        return max(0.0, os.path.getmtime(log) - os.path.getmtime(start)), "wall"
    raise ValueError(f"{folder}: no run.log or command.log")


def by_bench(spec):
    if not os.path.isdir(spec):
        raise ValueError(f"{spec}: no such run folder")
    table = {}
    for bench in sorted(os.listdir(spec)):
        bench_dir = os.path.join(spec, bench)
        if not os.path.isdir(bench_dir):
            continue
        runs = [os.path.join(bench_dir, name) for name in sorted(os.listdir(bench_dir))
                if os.path.isdir(os.path.join(bench_dir, name))]
        if not runs:
            continue
        total, kinds = 0.0, set()
        for run in runs:
            seconds, kind = run_seconds(run)
            total += seconds
            kinds.add(kind)
        table[bench] = (len(runs), total, "+".join(sorted(kinds)))
    if not table:
        raise ValueError(f"{spec}: no bench runs")
    return table


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: cpu_by_bench.py build/signoff/NAME/spec")
    table = by_bench(argv[1])
    print(f"{'bench':<16} {'runs':>5} {'core-s':>9}  taken from")
    for bench, (runs, seconds, kind) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"{bench:<16} {runs:>5} {seconds:>9.0f}  {kind}")
    print(f"{'total':<16} {sum(r for r, _, _ in table.values()):>5} "
          f"{sum(s for _, s, _ in table.values()):>9.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_by_bench.py: {error}")
