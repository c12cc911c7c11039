#!/usr/bin/env python3
"""Sizing of nn_core from the gm/ID tables in build/gmid (run tools/gmid.py first)."""
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/gmid"
CORNERS = ("tt", "slow_cold", "fast_hot")
KT4 = 4 * 1.380649e-23 * 300
GAMMA = 0.8
AVT = {"nmos": 7e-3, "pmos": 4.5e-3}

# chosen devices: kind, current, W, L (um)
DEVICES = {
    "pair": ("pmos", 10e-6, 128, 4),
    "mirror": ("nmos", 13e-6, 64, 24),
    "ncascode": ("nmos", 3e-6, 128, 16),
    "psource": ("pmos", 3e-6, 12, 8),
    "pcascode": ("pmos", 3e-6, 15, 2),
    "tail": ("pmos", 20e-6, 80, 8),
}


def table(kind, corner, length):
    data = np.loadtxt(TABLES / f"{kind}_{corner}_L{length}.csv", delimiter=",", skiprows=1)
    keep = np.argsort(data[:, 1])
    return data[keep]


def operating_point(kind, corner, current, width, length):
    # Beyond the longest table we scale the current density by L, which holds for long channels.
    table_length = min([0.5, 1.0, 2.0, 4.0], key=lambda x: abs(x - length))
    density = current / width * length / table_length
    data = table(kind, corner, table_length)
    vgs = np.interp(density, data[:, 1], data[:, 0])
    gm_id = np.interp(density, data[:, 1], data[:, 2])
    gain = np.interp(density, data[:, 1], data[:, 3])
    return vgs, gm_id, gain, table_length


def main():
    for corner in CORNERS:
        print(f"\n{corner}")
        print(f"{'device':10s} {'W um':>6s} {'L um':>6s} {'I uA':>6s} {'VGS V':>6s} {'gm/ID':>6s} {'gm uS':>6s} "
              f"{'gm/gds':>7s} {'(at L)':>6s}")
        point = {}
        for name, (kind, current, width, length) in DEVICES.items():
            vgs, gm_id, gain, table_length = operating_point(kind, corner, current, width, length)
            gm = gm_id * current
            point[name] = gm
            print(f"{name:10s} {width:6.0f} {length:6.0f} {current * 1e6:6.1f} {vgs:6.3f} {gm_id:6.1f} "
                  f"{gm * 1e6:6.1f} {gain:7.0f} {table_length:6.1f}")

        gm_total = point["pair"]
        offset = {}
        for name in ("pair", "mirror", "psource"):
            kind, _, width, length = DEVICES[name]
            sigma = AVT[kind] / np.sqrt(width * length)
            offset[name] = np.sqrt(2) * sigma * point[name] / gm_total
        raw = np.sqrt(sum(v ** 2 for v in offset.values()))

        noise = KT4 * GAMMA * 2 * (point["pair"] + point["mirror"] + point["psource"]) / gm_total ** 2
        pair_noise = KT4 * GAMMA * 2 * point["pair"] / gm_total ** 2

        print(f"Gm (frozen phase) {gm_total * 1e6:.1f} uS, in chopping about {0.875 * gm_total * 1e6:.1f} uS")
        print("raw offset sigma, input referred: " + ", ".join(f"{k} {v * 1e3:.2f} mV" for k, v in offset.items())
              + f", total {raw * 1e3:.2f} mV")
        print(f"thermal noise at the input {np.sqrt(noise) * 1e9:.1f} nV/rtHz "
              f"(pair alone {np.sqrt(pair_noise) * 1e9:.1f})")

    # The input chopper holds the old polarity for the half gap after C has switched.
    print("\nGm in chopping is 0.875 of the frozen figure (62.5 ns of the wrong sign in every 1 us).")


if __name__ == "__main__":
    main()
