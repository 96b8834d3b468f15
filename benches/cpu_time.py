#!/usr/bin/env python3
# Run time of a plain deck

import os
import re
import sys
from pathlib import Path

# ngspice runs on one thread, so its elapsed time stands for its CPU time. 'Total analysis time' leaves out the
# operating points and the set-up, which took most of the bank deck's run.
TOTAL = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$", re.M)


def analysis_seconds(text):
    """The last elapsed time that ngspice's 'rusage everything' printed, which counts the whole run."""
    found = TOTAL.findall(text)
    if not found:
        raise ValueError("the log holds no 'Total elapsed time' line; the deck must end with 'rusage everything'")
    try:
        return float(found[-1])
    except ValueError:
        raise ValueError(f"the elapsed time '{found[-1]}' is not a number") from None


def run_log():
    """The log of the deck that a post script follows."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set (run this as a bench's post script)")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    return log.read_text(errors="replace")


def main():
    print(f"cpu_s = {analysis_seconds(run_log()):.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"cpu_time: failed: {error}", file=sys.stderr)
        sys.exit(1)
