#!/usr/bin/env python3
"""Plot OUT of a chop testbench run."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1]))
from narrow_null.measure import read_waveforms  # noqa: E402


def main(data, image):
    waves = read_waveforms(data)
    time = waves["time"] * 1e6
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(6, 5))
    whole.plot(time, waves["vo"], linewidth=0.6)
    whole.set_ylabel("OUT - SENSE_N (V)")
    whole.set_title("chop testbench, 50 mV in, typical")
    last = time >= time[-1] - 10
    detail.plot(time[last], waves["vo"][last] * 1e3, linewidth=0.8)
    detail.set_xlabel("time (us)")
    detail.set_ylabel("OUT - SENSE_N (mV)")
    for axes in (whole, detail):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=90)
    print(f"plot of OUT in {image}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
