#!/usr/bin/env python3
# Channel loss plot
# Reads the run of model/channel_check.py in build/channel_check/ (or the folder given),
# so run that check first.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from channel_check import read_table  # noqa: E402


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "channel_check"
    output = ROOT / "doc" / "img" / "channel_loss.png"

    # Read the sweep and both pulses
    print(f"reading {folder}")
    freq, real, imag = read_table(folder / "s21.txt", ["frequency", "s21_re", "s21_im"])
    time, from_fft, from_tran = read_table(folder / "pulses.txt", ["time", "from_fft", "from_tran"])
    gain = 20 * np.log10(np.abs(real + 1j * imag))
    band = freq <= 25e9
    marker = gain[np.argmin(np.abs(freq - 12.5e9))]

    # Draw the loss
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100)
    top.plot(freq[band] / 1e9, gain[band], color="tab:blue", linewidth=1.2)
    top.plot([12.5], [marker], "o", color="tab:red", markersize=4)
    top.annotate(f"{-marker:.1f} dB at 12.5 GHz", (12.5, marker), xytext=(14, marker + 6), fontsize=8)
    top.set_xlim(0, 25)
    top.set_xlabel("frequency (GHz)", fontsize=8)
    top.set_ylabel("|S21dd| (dB)", fontsize=8)
    top.grid(True, linewidth=0.3)

    # Draw the pulse
    window = (time > 1.1e-9) & (time < 2.2e-9)
    bottom.plot(time[window] * 1e9, from_fft[window] * 1e3, color="tab:blue", linewidth=1.2, label="FFT of S21dd")
    bottom.plot(time[window] * 1e9, from_tran[window] * 1e3, "--", color="tab:orange", linewidth=1.0,
                label="transient")
    bottom.set_xlabel("time (ns)", fontsize=8)
    bottom.set_ylabel("far end (mV)", fontsize=8)
    bottom.legend(fontsize=7)
    bottom.grid(True, linewidth=0.3)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)

    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    print(f"wrote {output} ({output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
