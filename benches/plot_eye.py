#!/usr/bin/env python3
"""Far-end eye diagram"""

import argparse
import io
import sys
from pathlib import Path

import numpy as np
from matplotlib.collections import LineCollection
from matplotlib.figure import Figure
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.measure import eye_metrics, phase_eye, read_wrdata, resample, sample_phases  # noqa: E402


def parse(argv):
    parser = argparse.ArgumentParser(description="Plot the eye of a far-end waveform written by wrdata.")
    parser.add_argument("wrdata", type=Path, help="wrdata file with wr_singlescale and wr_vecnames")
    parser.add_argument("vector", help="differential far-end vector, for example v(rxp,rxn)")
    parser.add_argument("--ui", type=float, required=True, help="unit interval in seconds")
    parser.add_argument("--start", type=float, required=True, help="time of phase 0 of the first UI in seconds")
    parser.add_argument("--run", required=True, help="run named in the title, for example 'lane tt, transistors'")
    parser.add_argument("--count", type=int, help="UIs to fold (default: all that fit)")
    parser.add_argument("--phases", type=int, default=64, help="phases per UI (default 64)")
    parser.add_argument("--bits", type=Path, help="text file of the sent bits as 0 and 1")
    parser.add_argument("--output", type=Path, help="PNG to write (default: the wrdata name with .png)")
    return parser.parse_args(argv)


def read_bits(path):
    text = "".join(path.read_text().split())
    if not text or set(text) - {"0", "1"}:
        raise ValueError(f"{path} must hold only the characters 0 and 1")
    return np.array([int(char) for char in text], dtype=np.int8)


def draw(t, v, args, count, eye, bits, samples, note):
    ui_ps = args.ui * 1e12
    figure = Figure(figsize=(6, 4), dpi=100)
    axes = figure.add_subplot()

    # Fold two UIs around each bit
    offsets = np.linspace(-0.5, 1.5, 81)
    rows = np.arange(0, count)
    traces = resample(t, v, args.start + (rows[:, None] + offsets[None, :]) * args.ui) * 1e3
    segments = np.stack([np.broadcast_to(offsets * ui_ps, traces.shape), traces], axis=-1)
    axes.add_collection(LineCollection(segments, colors="tab:blue", linewidths=0.5, alpha=0.15))

    # Mark the eye height at the best phase
    x_best = eye.phase / args.phases * ui_ps
    low = samples[1:-1][bits == 0, eye.phase].max() * 1e3
    high = samples[1:-1][bits == 1, eye.phase].min() * 1e3
    axes.annotate("", xy=(x_best, high), xytext=(x_best, low),
                  arrowprops=dict(arrowstyle="<->", color="tab:red", lw=1.2))

    # Mark the open phases at the decision threshold
    if eye.width_ui > 0:
        x_first = eye.left_edge * ui_ps
        x_last = eye.right_edge * ui_ps
        axes.annotate("", xy=(x_last, 0), xytext=(x_first, 0),
                      arrowprops=dict(arrowstyle="<->", color="tab:green", lw=1.2))

    axes.text(0.02, 0.97, f"height {eye.height * 1e3:.1f} mV\nwidth {eye.width_ui:.3f} UI\n{note}",
              transform=axes.transAxes, va="top", fontsize=8,
              bbox=dict(facecolor="white", edgecolor="none", alpha=0.8))
    axes.set_xlim(-0.5 * ui_ps, 1.5 * ui_ps)
    axes.set_ylim(traces.min() * 1.1, traces.max() * 1.1)
    axes.set_xlabel("time from phase 0 (ps)")
    axes.set_ylabel(f"{args.vector} (mV)")
    axes.set_title(f"Far-end eye, {args.run}", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure


def save(figure, output):
    # Reduce to an octree palette, because hundreds of translucent traces make a
    # full-colour PNG several times larger, and median cut drops the thin markers
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.FASTOCTREE)
    image.save(output, optimize=True)


def plot(args):
    output = args.output or args.wrdata.with_suffix(".png")

    # Read and sample the waveform
    print(f"reading {args.vector} from {args.wrdata}")
    t, vectors = read_wrdata(args.wrdata, [args.vector])
    v = vectors[args.vector]
    count = args.count or int(np.floor((t[-1] - args.start) / args.ui)) - 2
    if count < 3:
        raise ValueError(f"only {count} UIs fit between {args.start:.4e} s and the end of the data")
    if args.start - args.ui < t[0]:
        raise ValueError(f"the guard UI before {args.start:.4e} s starts before the data")
    samples = sample_phases(t, v, args.ui, args.start - args.ui, count + 2, args.phases)
    print(f"sampled {count} UIs at {args.phases} phases")

    # Align each phase with the sent bits, or decide the bits at the phase of the largest mean swing
    if args.bits is None:
        reference = int(np.argmax(np.abs(samples[1:-1]).mean(axis=0)))
        bits = (samples[1:-1, reference] > 0).astype(np.int8)
        eye = eye_metrics(samples, bits)
        note = f"bits decided at phase {reference}"
    else:
        found = phase_eye(samples, read_bits(args.bits))
        eye = found.eye
        bits = read_bits(args.bits)[found.lag:found.lag + count]
        note = f"{found.errors} errors in {found.bits} bits at lag {found.lag}"
        if found.inverted:
            raise ValueError("the far end is inverted against the sent bits")
    print(note)

    # Measure and draw the eye
    print(f"eye height {eye.height * 1e3:.2f} mV at phase {eye.phase}, width {eye.width_ui:.3f} UI")
    save(draw(t, v, args, count, eye, bits, samples, note), output)
    print(f"wrote {output}")


def main(argv):
    args = parse(argv)
    try:
        plot(args)
    except ValueError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
