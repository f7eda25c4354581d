# Crosstalk bench time against its budget

import re
import sys
from pathlib import Path

BUDGET = 600
LINE = re.compile(r"^time: the crosstalk bench of (\S+) at (\S+) took (\d+) s$", re.M)


def main(folder):
    """Sum the run times that the crosstalk benches printed under signoff's spec folder."""
    logs = sorted(Path(folder).glob("xtalk_*/*/command.log"))
    if not logs:
        print(f"=== crosstalk benches: no run log under {folder}")
        return 1
    seconds, runs = 0, 0
    for log in logs:
        found = LINE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            print(f"=== crosstalk benches: {log} has no time line")
            return 1
        seconds += int(found[0][2])
        runs += 1
    print(f"=== crosstalk benches: {runs} runs took {seconds} s together, about {seconds / 2:.0f} s on two cores, "
          f"of a {BUDGET} s budget on two cores")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/obkeep/spec"))
