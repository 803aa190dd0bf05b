"""Through-path loss after each select edge of the mode bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import raw, rf  # noqa: E402

TX_TONE = 1.8e9
ANT_TONE = 1.825e9
WINDOW = 40e-9
EDGES = {"rx": 10e-9, "tx": 1.06e-6}


def loss(run, source, output, frequency, start):
    stop = start + WINDOW
    incident = rf.tone(run.scale, run[source], frequency, start, stop) / 2
    delivered = rf.tone(run.scale, run[output], frequency, start, stop)
    return rf.db20(incident) - rf.db20(delivered)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = raw.read(folder / "mode.raw")

    # Measure 1 us after each edge
    losses = {
        "rx": loss(run, "v(anttone)", "v(rx)", ANT_TONE, EDGES["rx"] + 1e-6),
        "tx": loss(run, "v(txtone)", "v(ant)", TX_TONE, EDGES["tx"] + 1e-6),
    }
    for state, value in losses.items():
        print(f"mode post: {state} state loss {value:.3f} dB", file=sys.stderr)
        print(f"loss_{state}_db = {value:.4f}")
    state, value = rf.worst(losses)
    print(f"loss_max_db = {value:.4f}")


if __name__ == "__main__":
    main()
