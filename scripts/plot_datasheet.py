#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import numpy as np  # noqa: E402
from matplotlib.figure import Figure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, model_bench, plot_eye  # noqa: E402
from benches.measure import phase_eye, read_wrdata, sample_phases  # noqa: E402

CORNERS = ("tt", "ss", "ff")
STATES = ("RESET", "SETTLE", "DCC", "TAPS", "MISSION")
MISSION = STATES.index("MISSION")
FAR_END = "v(rxp,rxn)"

LANE_FIGURES = ("errors", "bits", "eye_height_mv", "eye_width_ui", "pre_code", "main_code", "post_code")
MODEL_FIGURES = ("eye_height_mv", "eye_width_ui", "bathtub_width_ui", "bits", "rj_ps", "noise_mv",
                 "pre_code", "main_code", "post_code", "trim_code")

TRIM_HEADER = ("cycle", "state", "trim", "swap", "dcc_up", "lock_clear", "lock_set")
SEARCH_HEADER = ("pre", "main", "post", "eye_mv")

# Agreement asked of a figure recomputed here with the one the bench printed
EYE_TOLERANCE_MV = 0.01
WIDTH_TOLERANCE_UI = 1e-3
BATHTUB_TOLERANCE_UI = 2e-3
SEARCH_TOLERANCE_MV = 1e-3

# Lowest rate drawn, far below the target
BER_FLOOR = 1e-24


class PlotError(RuntimeError):
    pass


def revision_text(revision):
    """A git revision as given on the command line, refused unless it is a hash."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", revision or ""):
        raise PlotError(f"'{revision}' is not a git revision (7 to 40 hex digits)")
    return revision


@dataclass(frozen=True)
class TrimTrace:
    cycle: np.ndarray
    state: np.ndarray
    trim: np.ndarray
    swap: np.ndarray
    dcc_up: np.ndarray
    lock_clear: np.ndarray
    lock_set: np.ndarray


@dataclass(frozen=True)
class SearchTrace:
    pre: np.ndarray
    main: np.ndarray
    post: np.ndarray
    eye_mv: np.ndarray


# Readers


def read_figures(path, names):
    """Figures printed as NAME = VALUE in a bench's log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no log at {path}")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = re.match(r"^(\w+) = (.*)$", line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path} line {number} is garbled: {line.strip()}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path} line {number} holds a value that is not finite: {line.strip()}")
        if name in found and found[name] != value:
            raise PlotError(f"{path} prints {name} twice, {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} prints no " + ", ".join(missing))
    return found


def _integer_rows(path, header):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no trace at {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != header:
        raise PlotError(f"{path} does not start with the header '{' '.join(header)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise PlotError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        rows.append((number, fields))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def read_trim_trace(path):
    """Bring-up trace of the model, one WCK cycle a line."""
    rows = []
    for number, fields in _integer_rows(path, TRIM_HEADER):
        if not all(re.fullmatch(r"\d+", field) for field in fields):
            raise PlotError(f"{path} line {number} is garbled: {' '.join(fields)}")
        cycle, state, trim, swap, dcc_up, lock_clear, lock_set = (int(field) for field in fields)
        if rows and cycle != rows[-1][0] + 1:
            raise PlotError(f"{path} line {number} goes from cycle {rows[-1][0]} to {cycle}")
        if state >= len(STATES) or max(trim, lock_clear, lock_set) > 127 or swap > 1 or dcc_up > 1:
            raise PlotError(f"{path} line {number} holds a value out of range: {' '.join(fields)}")
        rows.append((cycle, state, trim, swap, dcc_up, lock_clear, lock_set))
    columns = np.array(rows, dtype=int).T
    trace = TrimTrace(*columns)
    if trace.state[-1] != MISSION:
        raise PlotError(f"{path} ends in {STATES[trace.state[-1]]}, not MISSION")
    return trace


def read_search_trace(path):
    """Eye height of every tap setting that the model's search judged."""
    rows = []
    for number, fields in _integer_rows(path, SEARCH_HEADER):
        if not all(re.fullmatch(r"\d+", field) for field in fields[:3]):
            raise PlotError(f"{path} line {number} is garbled: {' '.join(fields)}")
        pre, main, post = (int(field) for field in fields[:3])
        try:
            eye = float(fields[3])
        except ValueError:
            raise PlotError(f"{path} line {number} is garbled: {' '.join(fields)}") from None
        codes = {"pre": pre, "main": main, "post": post}
        if (not math.isfinite(eye) or sum(codes.values()) > model_bench.MAX_UNITS
                or any(codes[tap] >= 2 ** model_bench.TAP_BITS[tap] for tap in model_bench.TAPS)):
            raise PlotError(f"{path} line {number} holds a value out of range: {' '.join(fields)}")
        rows.append((pre, main, post, eye))
    data = np.array(rows)
    return SearchTrace(data[:, 0].astype(int), data[:, 1].astype(int), data[:, 2].astype(int), data[:, 3])


# Checks against the benches' own figures


def bench_folder(run, bench, corner, wscale=1):
    """Folder of a bench at a corner and wire scale (tt in a whole run, tt_wscale_1.0 from --at wscale=1)."""
    place = Path(run) / "spec" / bench
    found = []
    for folder in sorted(place.glob(f"{corner}*")):
        if not folder.is_dir():
            continue
        if folder.name == corner and wscale == 1:
            found.append(folder)
            continue
        match = re.fullmatch(rf"{re.escape(corner)}_wscale_([0-9.]+)", folder.name)
        if match and re.fullmatch(r"\d+(\.\d*)?", match.group(1)) and float(match.group(1)) == wscale:
            found.append(folder)
    if not found:
        raise PlotError(f"no {bench} run at {corner} with wires at {wscale:g} in {place} "
                        f"(run: signoff sim signoff/bastap.toml {bench} --corner {corner})")
    if len(found) > 1:
        raise PlotError(f"{len(found)} {bench} runs at {corner} in {place}: " + ", ".join(f.name for f in found))
    return found[0]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def codes_text(figures):
    return f"pre {int(figures['pre_code'])} main {int(figures['main_code'])} post {int(figures['post_code'])}"


def check_search(search, figures):
    """The search must cover every setting once and peak at the chosen codes."""
    settings = set(zip(search.pre.tolist(), search.main.tolist(), search.post.tolist()))
    if len(settings) != search.pre.size:
        raise PlotError(f"the search trace repeats {search.pre.size - len(settings)} settings")
    every = {(pre, main, post)
             for pre in range(2 ** model_bench.TAP_BITS["pre"])
             for main in range(2 ** model_bench.TAP_BITS["main"])
             for post in range(2 ** model_bench.TAP_BITS["post"])
             if pre + main + post <= model_bench.MAX_UNITS}
    if settings != every:
        raise PlotError(f"the search trace holds {len(settings)} settings, not the {len(every)} valid ones")
    chosen = (int(figures["pre_code"]), int(figures["main_code"]), int(figures["post_code"]))
    index = [k for k, setting in enumerate(zip(search.pre, search.main, search.post)) if setting == chosen]
    if search.eye_mv[index[0]] < search.eye_mv.max() - SEARCH_TOLERANCE_MV:
        raise PlotError(f"the chosen setting {chosen} has {search.eye_mv[index[0]]:.4f} mV in the search, "
                        f"below its best of {search.eye_mv.max():.4f} mV")
    return index[0]


def lane_eye(run, corner):
    """Chosen setting of the lane at one corner, its eye checked against the lane's log."""
    folder = bench_folder(run, "lane", corner)
    figures = read_figures(folder / "command.log", LANE_FIGURES)
    setting = folder / "s1"
    far_end, sent_path = setting / "far_end.dat", setting / "sent.txt"
    for path in (far_end, sent_path):
        if not path.is_file():
            raise PlotError(f"the lane at {corner} left no {path}")

    # Measure the compared window as the lane does
    start = np.floor((lane.STOP_S - lane.TAIL_S) / lane.UI) * lane.UI - lane.COMPARED_BITS * lane.UI
    try:
        t, waves = read_wrdata(far_end, [FAR_END])
        sent = plot_eye.read_bits(sent_path)
        samples = sample_phases(t, waves[FAR_END], lane.UI, start - lane.UI, lane.COMPARED_BITS + 2, lane.PHASES)
        found = phase_eye(samples, sent, min_bits=32)
    except ValueError as error:
        raise PlotError(f"the lane at {corner}: {error}") from None
    measured = (found.eye.height * 1e3, found.eye.width_ui, found.errors, found.bits)
    printed = tuple(figures[name] for name in ("eye_height_mv", "eye_width_ui", "errors", "bits"))
    if (abs(measured[0] - printed[0]) > EYE_TOLERANCE_MV or abs(measured[1] - printed[1]) > WIDTH_TOLERANCE_UI
            or measured[2:] != printed[2:]):
        raise PlotError(f"{far_end} gives {measured[0]:.3f} mV, {measured[1]:.4f} UI and {measured[2]} errors in "
                        f"{measured[3]} bits, the lane printed {printed[0]:.3f} mV, {printed[1]:.4f} UI and "
                        f"{printed[2]:.0f} errors in {printed[3]:.0f} bits")
    return {"corner": corner, "folder": folder, "figures": figures, "start": start,
            "far_end": far_end, "sent": sent_path}


def model_bathtub(run, corner):
    """Rate against phase from the model's samples, checked against the bench's bathtub width."""
    folder = bench_folder(run, "model", corner)
    figures = read_figures(folder / "command.log", MODEL_FIGURES)
    try:
        bits, samples = model_bench.read_samples(folder / "model" / "samples.txt", model_bench.PHASES)
        ber = model_bench.ber_profile(samples.reshape(-1), bits, model_bench.PHASES, figures["noise_mv"] * 1e-3,
                                      figures["rj_ps"] * 1e-12, model_bench.STEP)
        width = float(model_bench.bathtub_width(ber, model_bench.TARGET_BER))
    except (model_bench.ModelError, ValueError) as error:
        raise PlotError(f"the model at {corner}: {error}") from None
    if bits.size != figures["bits"] or abs(width - figures["bathtub_width_ui"]) > BATHTUB_TOLERANCE_UI:
        raise PlotError(f"the samples of {folder} give {width:.4f} UI over {bits.size} bits, the bench printed "
                        f"{figures['bathtub_width_ui']:.4f} UI over {figures['bits']:.0f}")
    return {"corner": corner, "folder": folder, "figures": figures, "ber": ber, "width": width}


def model_training(run, corner):
    folder = bench_folder(run, "model", corner)
    figures = read_figures(folder / "command.log", MODEL_FIGURES)
    trim = read_trim_trace(folder / "model" / "trim_trace.txt")
    search = read_search_trace(folder / "model" / "search_trace.txt")
    if trim.trim[-1] != figures["trim_code"]:
        raise PlotError(f"the trim trace ends at code {trim.trim[-1]}, the model printed {figures['trim_code']:.0f}")
    chosen = check_search(search, figures)
    return {"corner": corner, "folder": folder, "figures": figures, "trim": trim, "search": search,
            "chosen": chosen}


# Plots


def eye_title(found, revision):
    figures = found["figures"]
    return (f"{found['corner']}, {codes_text(figures)}, transistors\n"
            f"{figures['eye_height_mv']:.1f} mV, {figures['eye_width_ui']:.3f} UI, "
            f"{figures['errors']:.0f} errors in {figures['bits']:.0f} bits\n"
            f"run {shown(found['folder'])}/s1, revision {revision}")


def bathtub_title(curves, revision):
    rj = {f"{curve['figures']['rj_ps']:g}" for curve in curves}
    bits = {f"{curve['figures']['bits']:.0f}" for curve in curves}
    parents = {curve["folder"].parent for curve in curves}
    if len(curves) > 1 and len(parents) == 1:
        folders = f"{shown(parents.pop())}/CORNER for " + ", ".join(curve["corner"] for curve in curves)
    else:
        folders = ", ".join(shown(curve["folder"]) for curve in curves)
    return (f"Bathtub estimate from the model, {' or '.join(sorted(rj))} ps rms random jitter, "
            f"{' or '.join(sorted(bits))} bits\nrun {folders}, revision {revision}")


def training_title(found, revision):
    return (f"Training in the model at {found['corner']}: duty loop in bring-up, then tap search\n"
            f"run {shown(found['folder'])}/model, revision {revision}")


def draw_eye(found, output, revision):
    title = eye_title(found, revision)
    status = plot_eye.main([str(found["far_end"]), FAR_END, "--ui", str(lane.UI),
                            "--start", repr(float(found["start"])), "--count", str(lane.COMPARED_BITS),
                            "--phases", str(lane.PHASES), "--bits", str(found["sent"]), "--run", title,
                            "--output", str(output)])
    if status != 0:
        raise PlotError(f"the eye at {found['corner']} could not be drawn")


def draw_bathtub(curves, output, revision):
    figure = Figure(figsize=(6, 4), dpi=100)
    axes = figure.add_subplot()
    phases = (np.arange(model_bench.PHASES) - model_bench.PHASES // 2) / model_bench.PHASES
    colors = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    for curve in curves:
        figures = curve["figures"]
        axes.semilogy(phases, np.maximum(curve["ber"], BER_FLOOR), color=colors.get(curve["corner"]), lw=1.2,
                      label=f"{curve['corner']}, {codes_text(figures)}: {curve['width']:.3f} UI, "
                            f"noise {figures['noise_mv']:.3f} mV rms")

    # Mark the target rate
    axes.axhline(model_bench.TARGET_BER, color="black", lw=0.8, ls="--")
    axes.text(0, model_bench.TARGET_BER * 3, f"{model_bench.TARGET_BER:.0e}", fontsize=8, ha="center")

    axes.set_title(bathtub_title(curves, revision), fontsize=8)
    axes.set_ylim(BER_FLOOR, 1)
    axes.set_xlim(phases[0], phases[-1])
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel(f"estimated bit error rate (floor {BER_FLOOR:.0e})")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    plot_eye.save(figure, output)


def draw_training(found, output, revision):
    figures, trim, search = found["figures"], found["trim"], found["search"]
    figure = Figure(figsize=(6, 6.4), dpi=100)
    top, bottom = figure.subplots(2, 1, height_ratios=(1, 1.1))

    # Shade the SWAP-set lock and mark each step of bring-up
    swapped = trim.cycle[trim.swap == 1]
    if swapped.size:
        top.axvspan(swapped[0], swapped[-1], color="tab:orange", alpha=0.15, lw=0, label="SWAP set")
    changes = np.flatnonzero(np.diff(trim.state)) + 1
    for index in changes:
        top.axvline(trim.cycle[index], color="grey", lw=0.6, ls=":")
        top.text(trim.cycle[index], 1.01, STATES[trim.state[index]], transform=top.get_xaxis_transform(),
                 fontsize=6, rotation=30, ha="left", va="bottom")
    top.step(trim.cycle, trim.trim, where="post", color="tab:blue", lw=1.0, label="trim code")

    # Label both lock codes where each lock ends, and the applied mean
    last = trim.cycle[-1]
    span = max(trim.trim.max() - trim.trim.min(), 1)
    for codes, text, below in ((trim.lock_clear, "lock with SWAP clear", False),
                               (trim.lock_set, "lock with SWAP set", True)):
        ends = np.flatnonzero(codes != codes[0])
        if ends.size:
            value = codes[ends[0]]
            top.plot(trim.cycle[ends[0]], value, "o", color="black", ms=3)
            top.annotate(f"{text}: {value}", (trim.cycle[ends[0]], value), fontsize=7, ha="right",
                         xytext=(-4, -10 if below else 4), textcoords="offset points")
    top.annotate(f"applied mean: {trim.trim[-1]}", (last, trim.trim[-1]), fontsize=7, ha="right",
                 xytext=(0, 4), textcoords="offset points")
    top.set_ylim(trim.trim.min() - 0.15 * span, trim.trim.max() + 0.15 * span)
    top.set_xlim(0, last)
    top.set_xlabel("WCK cycle from the start of bring-up", fontsize=8)
    top.set_ylabel("trim code", fontsize=8)
    top.tick_params(labelsize=7)
    top.legend(fontsize=7, loc="lower left")
    top.grid(alpha=0.3)

    # Map the search at the chosen pre code
    pre = search.pre[found["chosen"]]
    grid = np.full((2 ** model_bench.TAP_BITS["post"], 2 ** model_bench.TAP_BITS["main"]), np.nan)
    here = search.pre == pre
    grid[search.post[here], search.main[here]] = search.eye_mv[here]
    image = bottom.imshow(np.clip(grid, 0, None), origin="lower", aspect="auto", cmap="viridis",
                          extent=(-0.5, grid.shape[1] - 0.5, -0.5, grid.shape[0] - 0.5))
    bottom.plot(search.main[found["chosen"]], search.post[found["chosen"]], "x", color="red", ms=8, mew=2)
    bottom.annotate(f"chosen, {search.eye_mv[found['chosen']]:.1f} mV", (search.main[found["chosen"]],
                    search.post[found["chosen"]]), xytext=(6, 6), textcoords="offset points", fontsize=7,
                    color="red")
    colorbar = figure.colorbar(image, ax=bottom)
    colorbar.set_label("eye height in the search (mV, closed at 0)", fontsize=7)
    colorbar.ax.tick_params(labelsize=7)
    bottom.set_title(f"Tap search at pre {pre}, best of {search.pre.size} settings", fontsize=8)
    bottom.set_xlabel("main code", fontsize=8)
    bottom.set_ylabel("post code", fontsize=8)
    bottom.tick_params(labelsize=7)

    figure.suptitle(training_title(found, revision), fontsize=8)
    figure.tight_layout()
    plot_eye.save(figure, output)


def parse(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run.")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "bastap",
                        help="signoff run folder, the one that holds spec/ (default build/signoff/bastap)")
    parser.add_argument("--revision", required=True,
                        help="git revision that the run was made on, written into every plot")
    parser.add_argument("--lane-run", type=Path, help="run folder of the lane, if not --run")
    parser.add_argument("--model-run", type=Path, help="run folder of the model bench, if not --run")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS),
                        help="corners of the eyes and the bathtub (default tt ss ff)")
    parser.add_argument("--training-corner", choices=CORNERS, default="tt", help="corner of the training trace")
    parser.add_argument("--only", nargs="+", choices=("eyes", "bathtub", "training"),
                        default=["eyes", "bathtub", "training"], help="plots to draw (default all)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "img", help="folder of the PNGs")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    lane_run = args.lane_run or args.run
    model_run = args.model_run or args.run
    try:
        revision = revision_text(args.revision)

        # Read and check every input before drawing anything
        eyes, curves, training = [], [], None
        if "eyes" in args.only:
            for corner in args.corners:
                print(f"plot_datasheet: reading the lane at {corner} in {lane_run}", flush=True)
                eyes.append(lane_eye(lane_run, corner))
        if "bathtub" in args.only:
            for corner in args.corners:
                print(f"plot_datasheet: reading the model at {corner} in {model_run}", flush=True)
                curves.append(model_bathtub(model_run, corner))
        if "training" in args.only:
            print(f"plot_datasheet: reading the training traces at {args.training_corner} in {model_run}",
                  flush=True)
            training = model_training(model_run, args.training_corner)

        # Draw
        args.output.mkdir(parents=True, exist_ok=True)
        for found in eyes:
            draw_eye(found, args.output / f"eye_{found['corner']}.png", revision)
        if curves:
            draw_bathtub(curves, args.output / "bathtub.png", revision)
            print(f"plot_datasheet: wrote {args.output / 'bathtub.png'}", flush=True)
        if training:
            path = args.output / f"training_{training['corner']}.png"
            draw_training(training, path, revision)
            print(f"plot_datasheet: wrote {path}", flush=True)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
