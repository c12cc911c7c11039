#!/usr/bin/env python3
"""Sizing of nn_filter from the gm/ID tables in build/gmid/."""
import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")

IPB = 5e-6
I_PAIR = 5e-6
I_OUT = 50e-6
I_SHIFT = 10e-6
I_START = 0.7e-6
V_SHIFT = 0.67
VDDA_MIN = 3.0
VI_MAX = 1.93
VI_MIN = 0.65

F0 = 80e3
Q = 0.7
R_FILTER = 200e3
C_LOAD = 5e-12
GBW = 7.5e6  # gm1 / Cc, the loaded loop crosses near 6 MHz

RPPD_SHEET = 260.0
RPPD_CONTACT = 35e-6
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18


def table(kind, corner, length):
    path = ROOT / f"build/gmid/{kind}_{corner}_L{length:.1f}.csv"
    return np.loadtxt(path, delimiter=",", skiprows=1)


def at_density(kind, corner, length, density):
    data = table(kind, corner, length)
    order = np.argsort(data[:, 1])
    log_density = np.log(data[order, 1])
    point = math.log(density)
    return [float(np.interp(point, log_density, data[order, column])) for column in (0, 2, 3)]


def width_for(kind, corner, length, current, gm_id):
    data = table(kind, corner, length)
    keep = data[:, 0] > 0.3
    index = np.argmin(np.abs(data[keep, 2] - gm_id))
    return current / data[keep][index, 1]


def device(name, kind, width, length, current):
    print(f"{name:6s} {kind} W={width:6.1f}u L={length:.1f}u  I={current * 1e6:5.1f} uA")
    for corner in CORNERS:
        vgs, gm_id, gain = at_density(kind, corner, length, current / width)
        print(f"         {corner:9s} V_GS={vgs:.3f} V  gm/ID={gm_id:5.1f}  gm={gm_id * current * 1e6:6.1f} uS"
              f"  gm/gds={gain:6.0f}")


def rppd_length(resistance, width=1.0, bends=0):
    weff = width + 0.006
    leff = (resistance - 2 * RPPD_CONTACT / (width * 1e-6)) * weff / RPPD_SHEET
    return (leff - (2 / 1.85 * weff + 0.18) * bends) / (bends + 1)


def cmim_side(capacitance):
    # 1.5 fF/um2 plus 40 aF/um of edge
    a, b, c = CMIM_AREA, 4 * CMIM_EDGE, -capacitance
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def main():
    print("bias and sources, PMOS at gm/ID about 10, L = 1 um")
    w_unit = width_for("pmos", "tt", 1.0, IPB, 10)
    w_unit = round(w_unit)
    device("MPB", "pmos", w_unit, 1.0, IPB)
    device("MPT", "pmos", 2 * w_unit, 1.0, 2 * I_PAIR)
    device("MPL", "pmos", 2 * w_unit, 1.0, I_SHIFT)
    device("MPO", "pmos", 10 * w_unit, 1.0, I_OUT)

    print("\nIPB pin held above VSS: NMOS cascode on two NMOS diodes, fed by a unit source")
    # XNS1 and XNIP both have their sources near 1 V, so their body effects largely cancel
    w_hold, w_stack = 10.0, 2.0
    i_stack = IPB + I_START
    device("NIP", "nmos", w_hold, 1.0, IPB)
    device("NS1", "nmos", w_stack, 2.0, i_stack)
    for corner in CORNERS:
        vgs_stack = at_density("nmos", corner, 2.0, i_stack / w_stack)[0]
        vgs_hold = at_density("nmos", corner, 1.0, IPB / w_hold)[0]
        pin = 2 * vgs_stack - vgs_hold
        vsg_unit = at_density("pmos", corner, 1.0, IPB / w_unit)[0]
        vbc = VDDA_MIN - vsg_unit - 0.3
        print(f"  {corner:9s} IPB pin {pin:.3f} V  VBC at 3.0 V {vbc:.3f} V  V_DS of NIP {vbc - pin:.3f} V")

    print("\ninput pair, PMOS in moderate inversion, L = 1 um")
    w_pair = 20.0
    device("MPP", "pmos", w_pair, 1.0, I_PAIR)
    gm1 = at_density("pmos", "tt", 1.0, I_PAIR / w_pair)[1] * I_PAIR

    print("\nmirror and output NMOS at equal density, L = 1 um")
    w_mirror = round(width_for("nmos", "tt", 1.0, I_PAIR, 11))
    device("MN1", "nmos", w_mirror, 1.0, I_PAIR)
    device("MNO", "nmos", 10 * w_mirror, 1.0, I_OUT)
    gm2 = at_density("nmos", "tt", 1.0, I_OUT / (10 * w_mirror))[1] * I_OUT

    print("\nheadroom at VDDA = 3.0 V, VI = 1.62 V")
    for corner in CORNERS:
        vsg = at_density("pmos", corner, 1.0, I_PAIR / w_pair)[0]
        print(f"  {corner:9s} V_SG(pair)={vsg:.3f} V  tail V_SD={VDDA_MIN - VI_MAX - vsg:.3f} V (at least 0.3)")
    vgs_mirror = at_density("nmos", "slow_cold", 1.0, I_PAIR / w_mirror)[0]
    vt_pmos = at_density("pmos", "slow_cold", 1.0, 1e-7)[0]
    print(f"  pair drain {vgs_mirror:.3f} V against gate {VI_MIN} V + |V_TP| {vt_pmos:.3f} V at slow_cold")

    print("\ncompensation")
    cc = gm1 / (2 * math.pi * GBW)
    print(f"  gm1={gm1 * 1e6:.1f} uS  Cc={cc * 1e12:.2f} pF for {GBW / 1e6:.1f} MHz")
    print(f"  gm2={gm2 * 1e6:.1f} uS  p2={gm2 / (2 * math.pi * (C_LOAD + 0.5e-12)) / 1e6:.1f} MHz"
          f"  Rz=1/gm2={1 / gm2 / 1e3:.2f} kOhm")

    print("\npassives")
    c2 = 1 / (2 * math.pi * F0 * R_FILTER * 2 * Q)
    c1 = 4 * Q * Q * c2
    f0 = 1 / (2 * math.pi * R_FILTER * math.sqrt(c1 * c2))
    q = math.sqrt(c1 * c2) / (2 * c2)
    print(f"  C1={c1 * 1e12:.2f} pF  C2={c2 * 1e12:.2f} pF  f0={f0 / 1e3:.1f} kHz  Q={q:.3f}")
    print("  C1=14 pF and C2=7 pF are used:"
          f" f0={1 / (2 * math.pi * R_FILTER * math.sqrt(98e-24)) / 1e3:.1f} kHz Q={math.sqrt(98) / 14:.3f}")
    for name, value in (("C1", 14e-12), ("C2", 7e-12), ("Cc", 1.3e-12)):
        print(f"  {name} cap_cmim side {cmim_side(value):.2f} um")
    print(f"  Rz 3 kOhm rppd W=1u: l={rppd_length(3e3):.2f} um")
    print(f"  R1, R2 200 kOhm rppd W=1u, 10 legs: l={rppd_length(R_FILTER, bends=9):.2f} um")
    print(f"  shift {V_SHIFT / I_SHIFT / 1e3:.0f} kOhm rppd W=1u, 2 legs:"
          f" l={rppd_length(V_SHIFT / I_SHIFT, bends=1):.2f} um")
    print(f"  cascode bias 60 kOhm rppd W=1u, 2 legs: l={rppd_length(60e3, bends=1):.2f} um")


if __name__ == "__main__":
    main()
