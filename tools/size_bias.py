#!/usr/bin/env python3
"""Sizing figures of nn_bias from the gm/ID tables in build/gmid/."""
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")
AVT_NMOS = 7e-3 * 1e-6  # V m
IREF = 5e-6

# mirror device and cascode, as typed into spice/nn_bias.sp
MIRROR_W, MIRROR_L = 2e-6, 8e-6
CASCODE_W, CASCODE_L = 12e-6, 4e-6
TABLE_L = 4.0


def table(corner):
    data = np.loadtxt(ROOT / f"build/gmid/nmos_{corner}_L{TABLE_L}.csv", delimiter=",", skiprows=1)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def point(corner, width, length):
    """V_GS, gm/ID and gm/gds at IREF, scaling the L = 4 um table by W/L."""
    vgs, density, gm_id, gm_gds = table(corner)
    target = IREF / (width * 1e6) * (length * 1e6) / TABLE_L
    gate = np.interp(np.log(target), np.log(density), vgs)
    return gate, np.interp(gate, vgs, gm_id), np.interp(gate, vgs, gm_gds)


def main():
    area = MIRROR_W * MIRROR_L
    sigma_vt = AVT_NMOS / np.sqrt(area)
    print(f"mirror  W = {MIRROR_W*1e6:.1f} um, L = {MIRROR_L*1e6:.1f} um, sigma V_T = {sigma_vt*1e3:.2f} mV")
    print(f"cascode W = {CASCODE_W*1e6:.1f} um, L = {CASCODE_L*1e6:.1f} um")
    print("corner      vgs_mirror  gm/ID  vdsat  sigma_I%  vgs_cascode  V_X(est)  cascode gm/gds")
    for corner in CORNERS:
        vgs_m, gm_id_m, _ = point(corner, MIRROR_W, MIRROR_L)
        vgs_c, _, gain_c = point(corner, CASCODE_W, CASCODE_L)
        vdsat = 2 / gm_id_m
        mismatch = 100 * gm_id_m * sigma_vt * np.sqrt(2)
        # V_X ignores the cascode's body effect and the mirror device leaving saturation
        print(f"{corner:10s}  {vgs_m:9.3f}  {gm_id_m:5.1f}  {vdsat:5.2f}  {mismatch:8.2f}  "
              f"{vgs_c:11.3f}  {vgs_m - vgs_c:8.2f}  {gain_c:13.0f}")
    print(f"supply current: {IREF*1e6:.0f} uA reference, no cascode bias branch; "
          f"with both sinks {3*IREF*1e6:.0f} uA of the 30 uA budget")


if __name__ == "__main__":
    main()
