"""Raise the CPU priority of the ngspice run that calls this through its `shell` command."""

import os
import sys


def ngspice_ancestor():
    pid = os.getppid()
    while pid > 1:
        with open(f"/proc/{pid}/comm") as comm:
            if comm.read().strip() == "ngspice":
                return pid
        with open(f"/proc/{pid}/stat") as stat:
            pid = int(stat.read().rsplit(")", 1)[1].split()[1])
    return None


def main():
    pid = ngspice_ancestor()
    if pid is None:
        print("raise_priority: no ngspice above this process, priority unchanged")
        return 1
    try:
        os.setpriority(os.PRIO_PROCESS, pid, -10)
    except PermissionError:
        print("raise_priority: not permitted here, the run keeps its normal priority")
        return 0
    print(f"raise_priority: ngspice {pid} now runs at nice -10")
    return 0


if __name__ == "__main__":
    sys.exit(main())
