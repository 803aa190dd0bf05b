"""S-parameter figures of the sp bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import rf, sparams  # noqa: E402

PORTS = ["ant", "tx", "rx"]
ANT, TX, RX = range(3)
BAND = (0.9e9, 1.8e9)


def least_return_loss(network):
    grid = network.f
    inside = grid[(grid >= BAND[0]) & (grid <= BAND[1])]
    points = np.unique(np.concatenate(([BAND[0], BAND[1]], inside)))
    return min(rf.return_loss_db(sparams.at(network, ANT, ANT, f)) for f in points)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    networks = {}

    # Read both modes
    for mode in ("tx", "rx"):
        print(f"sp post: reading the {mode} mode runs", file=sys.stderr)
        runs = sparams.read_runs(str(folder / f"sp_{mode}_{{port}}.raw"), PORTS)
        networks[mode] = sparams.network(runs, PORTS, name=f"riesel_guard_{mode}")
        networks[mode].write_touchstone(str(folder / f"riesel_guard_{mode}"))

    # Print the figures
    tx, rx = networks["tx"], networks["rx"]
    print(f"tx_il_1g8_db = {rf.loss_db(sparams.at(tx, ANT, TX, 1.8e9)):.4f}")
    print(f"iso_ant_rx_1g8_db = {rf.loss_db(sparams.at(tx, RX, ANT, 1.8e9)):.4f}")
    print(f"rx_il_1g8_db = {rf.loss_db(sparams.at(rx, RX, ANT, 1.8e9)):.4f}")
    print(f"tx_il_0g9_db = {rf.loss_db(sparams.at(tx, ANT, TX, 0.9e9)):.4f}")
    print(f"rx_il_0g9_db = {rf.loss_db(sparams.at(rx, RX, ANT, 0.9e9)):.4f}")
    return_losses = {mode: least_return_loss(networks[mode]) for mode in networks}
    for mode, value in return_losses.items():
        print(f"ant_rl_{mode}_db = {value:.4f}")
    worst = rf.worst(return_losses, highest=False)
    print(f"ant_rl_min_db = {worst[1]:.4f}")
    print(f"sp post: least return loss in {worst[0]} mode", file=sys.stderr)


if __name__ == "__main__":
    main()
