"""The loop model's 20 ms output spectrum at 50 mV in, from the parameters of one model run."""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from narrow_null import measure, model  # noqa: E402

RECORD = 20e-3
SAMPLE = 20e-9
CHOP = 500e3


def spectrum(time, value):
    """Amplitude spectrum in V (peak) with a four-term Blackman-Harris window."""
    count = len(value)
    n = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / count) + 0.14128 * np.cos(4 * np.pi * n / count)
              - 0.01168 * np.cos(6 * np.pi * n / count))
    amplitude = np.abs(np.fft.rfft((value - value.mean()) * window)) * 2 / window.sum()
    return np.fft.rfftfreq(count, time[1] - time[0]), amplitude


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model_parameters.json of a model run")
    parser.add_argument("png")
    parser.add_argument("--dir", default="build/spectrum")
    parser.add_argument("--plot-only", action="store_true", help="plot the model.dat already in --dir")
    args = parser.parse_args(argv)
    parameters = json.loads(Path(args.parameters).read_text())
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)

    start = 1e-3
    if args.plot_only:
        waves = measure.read_waveforms(folder / "model.dat")
    else:
        waves = model.run_model(parameters, folder, window=(start, start + RECORD), sample=SAMPLE)
    time, out = waves["time"], waves["vo"]
    keep = time < start + RECORD - SAMPLE / 2
    time, out = time[keep], out[keep]
    frequency, amplitude = spectrum(time, out)
    offset = (out.mean() / parameters["ratio"] - 0.05) * 1e6

    def tone(f):
        near = np.abs(frequency - f) < 4 / RECORD
        return float(amplitude[near].max())

    tones = {k: tone(k * CHOP) for k in (1, 2, 3, 5)}
    floor = float(np.median(amplitude[(frequency > 10e3) & (frequency < 400e3)]))
    for k, value in tones.items():
        print(f"tone_{k}_uv = {value * 1e6:.4g}")
    print(f"floor_v = {floor:.4g}")
    print(f"residual_offset_uv = {offset:.4g}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    shown = (frequency > 0) & (frequency <= 5e6)
    # The model holds no noise, so everything but the chop tone and its harmonics is numerical
    # residue far below any bin shown.
    shown_floor = 1e-12
    axis.semilogx(frequency[shown], 20 * np.log10(np.maximum(amplitude[shown], shown_floor)), lw=0.6)
    for k in (1, 2, 3):
        axis.annotate(f"{tones[k] * 1e6:.3g} uV", (k * CHOP, 20 * math.log10(tones[k])), xytext=(4, 0),
                      textcoords="offset points", fontsize=7)
    axis.annotate(f"no noise in the model: the rest lies below {20 * math.log10(shown_floor):.0f} dBV",
                  (60, 20 * math.log10(shown_floor)), xytext=(0, 5), textcoords="offset points", fontsize=7, color="grey")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT - SENSE_N (dBV, peak)")
    axis.set_title(f"Loop model, 50 mV in, {RECORD * 1e3:g} ms record at typical: "
                   f"residual offset {offset:.2f} uV at the input", fontsize=8)
    axis.set_ylim(20 * math.log10(shown_floor) - 10, -100)
    axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
