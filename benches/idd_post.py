"""Supply current of the idd bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import raw, rf  # noqa: E402

# Last microsecond of each 12 us state
WINDOWS = {"tx": (11e-6, 12e-6), "rx": (23e-6, 24e-6), "iso": (35e-6, 36e-6)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = raw.read(folder / "idd.raw")
    currents = {}
    for mode, (start, stop) in WINDOWS.items():
        # The source's branch current is negative while it delivers
        currents[mode] = -1e6 * rf.mean(run.scale, run["i(vdd)"], start, stop)
        print(f"idd_{mode}_ua = {currents[mode]:.5f}")
    mode, value = rf.worst({mode: abs(current) for mode, current in currents.items()})
    print(f"idd post: worst in {mode} mode", file=sys.stderr)
    print(f"idd_ua = {value:.5f}")


if __name__ == "__main__":
    main()
