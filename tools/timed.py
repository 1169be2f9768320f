#!/usr/bin/env python3
"""Run a command and print its wall time and the CPU time of it and every process it waited for."""

import resource
import subprocess
import sys
import time


def main():
    if len(sys.argv) < 2:
        print("usage: timed.py COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    start = time.monotonic()
    status = subprocess.call(sys.argv[1:])
    wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime
    print(f"{' '.join(sys.argv[1:3])}: wall {wall / 60:.1f} min, CPU {cpu / 60:.1f} min over all processes")
    return status


if __name__ == "__main__":
    sys.exit(main())
