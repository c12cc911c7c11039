#!/usr/bin/env python3
"""Sizing figures of nn_level_shift from the gm/ID tables in build/gmid/."""
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"tt": (1.2, 3.3), "slow_cold": (1.08, 3.6), "fast_hot": (1.32, 3.6)}
LOAD = 200e-15

# sizes as typed into spice/nn_level_shift.sp (um)
INPUT_W, INPUT_L = 8.0, 0.5
LATCH_W, LATCH_L = 0.5, 2.0
INVERTER_NMOS_W, INVERTER_PMOS_W, INVERTER_L = 2.0, 1.0, 0.5


def table(kind, corner, length):
    data = np.loadtxt(ROOT / f"build/gmid/{kind}_{corner}_L{length}.csv", delimiter=",", skiprows=1)
    return data[:, 0], data[:, 1]


def current(kind, corner, length, width, gate):
    """Drain current at V_DS = 0.6 V. Above the table's 2 V the square root of the
    current is extended linearly from its last 0.4 V, which reads low in velocity saturation."""
    vgs, density = table(kind, corner, length)
    if gate <= vgs[-1]:
        return width * np.interp(gate, vgs, density)
    fit = vgs > vgs[-1] - 0.4
    slope, offset = np.polyfit(vgs[fit], np.sqrt(density[fit]), 1)
    return width * (slope * gate + offset) ** 2


def threshold(kind, corner, length):
    """Gate voltage at 100 nA per um of width, a constant-current V_T."""
    vgs, density = table(kind, corner, length)
    return np.interp(np.log(1e-7), np.log(density), vgs)


def main():
    print(f"input NMOS W/L = {INPUT_W}/{INPUT_L} um, latch PMOS W/L = {LATCH_W}/{LATCH_L} um, "
          f"inverters NMOS {INVERTER_NMOS_W} um, PMOS {INVERTER_PMOS_W} um at L = {INVERTER_L} um")
    print("corner     vddl  vdda  V_TN   I_in(uA)  I_latch(uA)  ratio  I_inv_n(uA)  I_inv_p(uA)  rise to half(ns)")
    for corner, (vddl, vdda) in CORNERS.items():
        drive = current("nmos", corner, INPUT_L, INPUT_W, vddl)
        # the latch table only reaches L = 2 um, the length used here
        fight = current("pmos", corner, LATCH_L, LATCH_W, vdda)
        pull_down = current("nmos", corner, INVERTER_L, INVERTER_NMOS_W, vdda)
        pull_up = current("pmos", corner, INVERTER_L, INVERTER_PMOS_W, vdda)
        edge = LOAD * vdda / 2 / pull_up
        print(f"{corner:9s}  {vddl:4.2f}  {vdda:4.1f}  {threshold('nmos', corner, INPUT_L):5.3f}  "
              f"{drive*1e6:8.1f}  {fight*1e6:11.1f}  {drive/fight:5.1f}  {pull_down*1e6:11.1f}  "
              f"{pull_up*1e6:11.1f}  {edge*1e9:8.2f}")
    print("ratio is the input NMOS current over the latch PMOS current it must overpower")
    print("the inverters' NMOS is the stronger one, so they switch below VDDA/2 and make up for the slow latch rise")


if __name__ == "__main__":
    main()
