#!/usr/bin/env python3
"""CPU time of every process that works in a sign-off run folder, summed by bench or check.

Run from the project's root as `cpu_by_bench.py watch FILE PID` beside `signoff run`: it samples /proc every second and writes
the last CPU time seen for each process, with the folder it worked in, until PID ends. `cpu_by_bench.py report FILE`
then prints CPU-minutes by bench. A process that ends between two samples loses up to one second,
and one that lives less than a second may not be seen at all, so the figures are a little low.
"""

import json
import os
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")
MARK = os.path.join(os.getcwd(), "build", "signoff") + os.sep


def processes():
    """(pid, start tick, CPU seconds, working folder) of every process that can be read."""
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
            folder = os.readlink(f"/proc/{entry}/cwd")
        except OSError:
            continue
        # utime, stime and starttime are fields 14, 15 and 22 of stat; fields[0] is field 3
        yield int(entry), int(fields[19]), (int(fields[11]) + int(fields[12])) / TICKS, folder


def key(folder):
    """config/bench for a spec run, config/check for the others, or None outside sign-off."""
    if not (folder + os.sep).startswith(MARK):
        return None
    parts = (folder + os.sep)[len(MARK):].strip(os.sep).split(os.sep)
    if len(parts) >= 3 and parts[1] == "spec":
        return f"{parts[0]}/{parts[2]}"
    return "/".join(parts[:2]) if parts and parts[0] else None


def watch(path, parent):
    seen = {}
    while True:
        for pid, start, cpu, folder in processes():
            name = key(folder)
            if name:
                seen[f"{pid}:{start}"] = (name, cpu)
        with open(path + ".tmp", "w") as handle:
            json.dump(seen, handle)
        os.replace(path + ".tmp", path)
        if not os.path.exists(f"/proc/{parent}"):
            return 0
        time.sleep(1)


def report(path):
    with open(path) as handle:
        seen = json.load(handle)
    totals = {}
    for name, cpu in seen.values():
        totals[name] = totals.get(name, 0.0) + cpu
    for name, cpu in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"{cpu / 60:8.1f} CPU-minutes  {name}")
    print(f"{sum(totals.values()) / 60:8.1f} CPU-minutes  in all, sampled in build/signoff")
    return 0


def main(argv):
    if len(argv) == 3 and argv[0] == "watch":
        return watch(argv[1], int(argv[2]))
    if len(argv) == 2 and argv[0] == "report":
        return report(argv[1])
    print("usage: cpu_by_bench.py watch FILE PARENT_PID | report FILE", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
