#!/usr/bin/env python3
"""gm/ID tables of the sg13_hv devices from ngspice DC sweeps, written to build/gmid/."""
import argparse
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

CORNERS = {"tt": ("mos_tt", 27), "slow_cold": ("mos_ss", -40), "fast_hot": ("mos_ff", 100)}
LENGTHS = [0.5, 1.0, 2.0, 4.0]
WIDTH = 10.0
VDS = 0.6

DECK = """gm/ID sweep
.lib {models}/models/cornerMOShv.lib {section}
.temp {temp}
Vd d 0 {vd}
Vg g 0 0
XM1 d g 0 0 sg13_hv_{kind} w={w}u l={l}u ng=1
.control
save all @n.xm1.nsg13_hv_{kind}[gm] @n.xm1.nsg13_hv_{kind}[gds]
dc Vg 0 {vg} {step}
wrdata {out} -i(Vd) @n.xm1.nsg13_hv_{kind}[gm] @n.xm1.nsg13_hv_{kind}[gds]
.endc
.end
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {models}/osdi/psp103.osdi
osdi {models}/osdi/r3_cmc.osdi
"""


def sweep(kind, corner, length, folder):
    section, temp = CORNERS[corner]
    sign = 1 if kind == "nmos" else -1
    out = folder / f"{kind}_{corner}_{length}.dat"
    deck = folder / f"{kind}_{corner}_{length}.sp"
    deck.write_text(DECK.format(models=MODELS, section=section, temp=temp, vd=sign * VDS, vg=sign * 2.0,
                                step=sign * 0.01, kind=kind, w=WIDTH, l=length, out=out))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(out)
    vgs, current, gm, gds = np.abs(data[:, 0]), sign * data[:, 1], data[:, 3], data[:, 5]
    keep = current > 1e-12
    return np.column_stack([vgs[keep], current[keep] / WIDTH, gm[keep] / current[keep], gm[keep] / gds[keep]])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=ROOT / "build/gmid", type=Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(SPICEINIT.format(models=MODELS))
        for kind in ("nmos", "pmos"):
            for corner in CORNERS:
                for length in LENGTHS:
                    table = sweep(kind, corner, length, folder)
                    np.savetxt(args.out / f"{kind}_{corner}_L{length}.csv", table, delimiter=",",
                               header="vgs_v,id_per_um_a,gm_id_per_v,gm_gds", comments="")
    print(f"gm/ID tables in {args.out}")


if __name__ == "__main__":
    main()
