#!/usr/bin/env python3
#------------------------------------------------------------
# cpu_time.py   CPU time of one ngspice run, as a figure
#------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

# ngspice's rusage takes the analysis time from getrusage, so it is the
# CPU time of the run, summed over every resume of the transient. A reset
# starts the count again, so a deck that runs several analyses prints
# rusage after each, and the times are added.
PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"error: no {log}")
    times = [float(match[1]) for line in log.read_text(errors="replace").splitlines()
             if (match := PATTERN.match(line.strip()))]
    if not times:
        sys.exit(f"error: {log} holds no analysis time; the deck must end with rusage time")
    print(f"cpu_s = {sum(times):.1f}")


if __name__ == "__main__":
    main()
