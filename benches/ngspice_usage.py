#!/usr/bin/env python3
"""CPU time and peak memory of the calling ngspice."""

import os
import sys
from pathlib import Path

# ngspice runs this through its shell command, so the simulator is the parent or the shell's parent
ANCESTORS = 4


def simulator(pid, proc=Path("/proc")):
    """Process id of the nearest ngspice among pid and its ancestors."""
    for _ in range(ANCESTORS):
        if pid <= 1:
            break
        if (proc / str(pid) / "comm").read_text().strip() == "ngspice":
            return pid
        pid = parent_of(pid, proc)
    raise RuntimeError("no ngspice among the calling processes")


def stat_fields(pid, proc=Path("/proc")):
    """Fields of /proc/PID/stat after the command name, which may hold spaces."""
    text = (proc / str(pid) / "stat").read_text()
    return text[text.rindex(")") + 2:].split()


def parent_of(pid, proc=Path("/proc")):
    return int(stat_fields(pid, proc)[1])


def usage(pid, proc=Path("/proc"), ticks=None):
    """CPU seconds (user and system) and peak resident size in MB of a process."""
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    fields = stat_fields(pid, proc)
    cpu = (int(fields[11]) + int(fields[12])) / ticks
    peak = [line.split() for line in (proc / str(pid) / "status").read_text().splitlines()
            if line.startswith("VmHWM:")]
    if len(peak) != 1 or len(peak[0]) != 3 or peak[0][2] != "kB":
        raise RuntimeError(f"no VmHWM line in kB in {proc / str(pid) / 'status'}")
    return cpu, int(peak[0][1]) / 1024


def main():
    cpu, peak = usage(simulator(os.getppid()))
    print(f"cpu_s = {cpu:.1f}")
    print(f"peak_mb = {peak:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError, IndexError) as problem:
        print(f"ngspice_usage: failed: {problem}", flush=True)
        sys.exit(1)
