"""Datasheet plot readers and checks"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfcinv

from benches import lane, model_bench
from benches.prbs import prbs7_bits
from scripts import plot_datasheet as plots

CASES = Path(__file__).resolve().parent / "cases"
LANE_LOG = CASES / "plot_lane_command.log"
TRIM_TRACE = CASES / "plot_trim_trace.txt"
SEARCH_TRACE = CASES / "plot_search_trace.txt"

PHASES = model_bench.PHASES
MAX_PNG_BYTES = 100_000
REVISION = "abc1234"


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new, 1))
    return path


# Bench logs


def test_figures_are_read_from_a_lane_log():
    print("lane log")
    figures = plots.read_figures(LANE_LOG, plots.LANE_FIGURES)
    assert figures == {"errors": 0, "bits": 128, "eye_height_mv": 88.4123, "eye_width_ui": 0.884,
                       "pre_code": 1, "main_code": 22, "post_code": 9}


@pytest.mark.parametrize("case", ["missing", "garbled", "not_printed", "printed_twice"])
def test_figures_refuse_a_bad_log(tmp_path, case):
    print(f"lane log: {case}")
    path = tmp_path / "missing.log"
    if case == "garbled":
        path = edited(tmp_path, LANE_LOG, "eye_height_mv = 88.4123", "eye_height_mv = 88.4.1")
    elif case == "not_printed":
        path = edited(tmp_path, LANE_LOG, "post_code = 9\n", "")
    elif case == "printed_twice":
        path = edited(tmp_path, LANE_LOG, "errors = 0\n", "errors = 0\nerrors = 3\n")
    with pytest.raises(plots.PlotError):
        plots.read_figures(path, plots.LANE_FIGURES)


def test_bench_folder_takes_the_run_with_wires_at_one(tmp_path):
    print("bench folders of a whole run and of --at wscale=1")
    place = tmp_path / "spec" / "lane"
    for name in ("tt", "ss_wscale_2.0", "ss_wscale_1.0", "ff_wscale_2"):
        (place / name).mkdir(parents=True)
    assert plots.bench_folder(tmp_path, "lane", "tt") == place / "tt"
    assert plots.bench_folder(tmp_path, "lane", "ss") == place / "ss_wscale_1.0"
    with pytest.raises(plots.PlotError):
        plots.bench_folder(tmp_path, "lane", "ff")
    with pytest.raises(plots.PlotError):
        plots.bench_folder(tmp_path, "model", "tt")
    (place / "tt_wscale_1").mkdir()
    with pytest.raises(plots.PlotError):
        plots.bench_folder(tmp_path, "lane", "tt")


# Model traces


def test_trim_trace_is_read():
    print("trim trace")
    trace = plots.read_trim_trace(TRIM_TRACE)
    assert trace.cycle.tolist() == list(range(1, 20))
    assert trace.state[0] == 0 and trace.state[-1] == plots.MISSION
    assert trace.swap.sum() == 6 and trace.swap[10] == 1
    assert trace.lock_clear[-1] == 67 and trace.lock_set[-1] == 61
    assert trace.trim[-1] == 64 and trace.trim[6] == 66


@pytest.mark.parametrize("case", ["missing", "garbled", "backwards", "skipped", "out_of_range", "header",
                                  "not_in_mission"])
def test_trim_trace_refuses_a_bad_trace(tmp_path, case):
    print(f"trim trace: {case}")
    path = tmp_path / "missing.txt"
    if case == "garbled":
        path = edited(tmp_path, TRIM_TRACE, "7 2 66 0 1 0 0", "7 2 6x 0 1 0 0")
    elif case == "backwards":
        path = edited(tmp_path, TRIM_TRACE, "7 2 66 0 1 0 0\n8 2 67 0 0 0 0", "8 2 67 0 0 0 0\n7 2 66 0 1 0 0")
    elif case == "skipped":
        path = edited(tmp_path, TRIM_TRACE, "7 2 66 0 1 0 0\n", "")
    elif case == "out_of_range":
        path = edited(tmp_path, TRIM_TRACE, "7 2 66 0 1 0 0", "7 2 128 0 1 0 0")
    elif case == "header":
        path = edited(tmp_path, TRIM_TRACE, "cycle state trim swap", "cycle state swap trim")
    elif case == "not_in_mission":
        path = edited(tmp_path, TRIM_TRACE, "19 4 64 0 1 67 61", "19 3 64 0 1 67 61")
    with pytest.raises(plots.PlotError):
        plots.read_trim_trace(path)


def test_search_trace_is_read():
    print("search trace")
    search = plots.read_search_trace(SEARCH_TRACE)
    assert search.pre.tolist() == [0, 0, 1, 2, 7]
    assert search.main.tolist() == [0, 20, 22, 20, 15]
    assert search.post.tolist() == [0, 8, 9, 8, 10]
    assert search.eye_mv.tolist() == [0.0, 84.25, 90.7268, 85.3, -12.5]


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "over_32_units", "code_too_wide"])
def test_search_trace_refuses_a_bad_trace(tmp_path, case):
    print(f"search trace: {case}")
    path = tmp_path / "missing.txt"
    if case == "garbled":
        path = edited(tmp_path, SEARCH_TRACE, "1 22 9 90.7268", "1 22 9 90.7x")
    elif case == "short":
        path = edited(tmp_path, SEARCH_TRACE, "1 22 9 90.7268", "1 22 90.7268")
    elif case == "over_32_units":
        path = edited(tmp_path, SEARCH_TRACE, "1 22 9 90.7268", "2 22 9 90.7268")
    elif case == "code_too_wide":
        path = edited(tmp_path, SEARCH_TRACE, "7 15 10", "8 15 10")
    with pytest.raises(plots.PlotError):
        plots.read_search_trace(path)


def full_search(peak=(1, 22, 9)):
    # Every valid setting in the model's order, the eye falling away from the peak
    rows = ["pre main post eye_mv"]
    for pre in range(8):
        for post in range(16):
            for main in range(32):
                if pre + main + post > model_bench.MAX_UNITS:
                    break
                distance = abs(pre - peak[0]) + abs(main - peak[1]) + abs(post - peak[2])
                rows.append(f"{pre} {main} {post} {90.0 - 2.5 * distance:.4f}")
    return rows


def codes(pre, main, post):
    return {"pre_code": pre, "main_code": main, "post_code": post}


def test_search_must_be_whole_and_peak_at_the_chosen_codes(tmp_path):
    print("search check: 2815 settings peaking at pre 1 main 22 post 9")
    path = tmp_path / "search_trace.txt"
    rows = full_search()
    path.write_text("\n".join(rows) + "\n")
    search = plots.read_search_trace(path)
    assert search.pre.size == 2815
    index = plots.check_search(search, codes(1, 22, 9))
    assert (search.pre[index], search.main[index], search.post[index]) == (1, 22, 9)

    # A chosen setting below the best, a missing setting and a repeated one all fail
    with pytest.raises(plots.PlotError):
        plots.check_search(search, codes(1, 21, 9))
    path.write_text("\n".join(rows[:100] + rows[101:]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.check_search(plots.read_search_trace(path), codes(1, 22, 9))
    path.write_text("\n".join(rows + [rows[5]]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.check_search(plots.read_search_trace(path), codes(1, 22, 9))


# Whole plots from run folders laid out as signoff leaves them


def lane_folder(run, corner, height_mv=100.0, width_ui=1.0):
    # A far end whose bits sit flat at +-50 mV between 10 ps ramps, so the inner eye is 100 mV
    folder = run / "spec" / "lane" / corner
    setting = folder / "s1"
    setting.mkdir(parents=True)
    sent = prbs7_bits(300)
    t = np.arange(0, lane.STOP_S + 0.5e-12, 1e-12)
    slot = np.floor(t / lane.UI).astype(int)
    levels = np.where(np.array(sent)[slot % len(sent)] == 1, 0.05, -0.05)
    previous = np.where(np.array(sent)[(slot - 1) % len(sent)] == 1, 0.05, -0.05)
    share = np.clip((t - slot * lane.UI) / 10e-12, 0, 1)
    far_end = previous + (levels - previous) * share
    rows = "\n".join(f"{time:.15e} {value:.9e}" for time, value in zip(t, far_end))
    (setting / "far_end.dat").write_text("time v(rxp,rxn)\n" + rows + "\n")
    (setting / "sent.txt").write_text("".join(str(bit) for bit in sent) + "\n")
    text = LANE_LOG.read_text().replace("eye_height_mv = 88.4123", f"eye_height_mv = {height_mv}")
    text = text.replace("eye_width_ui = 0.884", f"eye_width_ui = {width_ui}")
    (folder / "command.log").write_text(text)
    return folder


def test_eye_is_drawn_from_a_lane_run(tmp_path):
    print("eye from a synthetic lane run at tt")
    lane_folder(tmp_path / "run", "tt")
    assert plots.main(["--revision", REVISION, "--run", str(tmp_path / "run"), "--corners", "tt", "--only", "eyes",
                       "--output", str(tmp_path / "img")]) == 0
    image = tmp_path / "img" / "eye_tt.png"
    assert image.is_file() and image.stat().st_size < MAX_PNG_BYTES


@pytest.mark.parametrize("case", ["height_differs", "width_differs", "no_far_end", "no_sent_bits", "no_corner"])
def test_eye_refuses_a_bad_lane_run(tmp_path, case):
    print(f"eye: {case}")
    folder = lane_folder(tmp_path / "run", "tt", height_mv=50.0 if case == "height_differs" else 100.0,
                         width_ui=0.5 if case == "width_differs" else 1.0)
    if case == "no_far_end":
        (folder / "s1" / "far_end.dat").unlink()
    elif case == "no_sent_bits":
        (folder / "s1" / "sent.txt").unlink()
    corners = ["tt", "ss"] if case == "no_corner" else ["tt"]
    assert plots.main(["--revision", REVISION, "--run", str(tmp_path / "run"), "--corners", *corners, "--only", "eyes",
                       "--output", str(tmp_path / "img")]) == 1
    assert not (tmp_path / "img" / "eye_tt.png").exists()


def model_folder(run, corner, noise_mv, width_ui=None):
    # A triangle eye of 100 mV peak, open over the whole UI, with one row of samples a bit
    folder = run / "spec" / "model" / corner
    (folder / "model").mkdir(parents=True)
    bits = np.array(prbs7_bits(304))
    phase = (np.arange(PHASES) - PHASES // 2) / PHASES
    shape = 0.1 * (1 - 2 * np.abs(phase))
    samples = np.where(bits[:, None] == 1, 1.0, -1.0) * shape[None, :]
    rows = [f"{bit} " + " ".join(f"{value:.9e}" for value in row) for bit, row in zip(bits, samples)]
    (folder / "model" / "samples.txt").write_text("\n".join(rows) + "\n")
    if width_ui is None:
        ber = model_bench.ber_profile(samples.reshape(-1), bits, PHASES, noise_mv * 1e-3, 0.3e-12, model_bench.STEP)
        width_ui = model_bench.bathtub_width(ber, model_bench.TARGET_BER)
    figures = {"eye_height_mv": 97.5, "eye_width_ui": 0.975, "bathtub_width_ui": width_ui, "bits": 304,
               "rj_ps": 0.3, "noise_mv": noise_mv, "pre_code": 1, "main_code": 22, "post_code": 9, "trim_code": 64}
    log = "model: tt done in 115 s\n" + "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    (folder / "command.log").write_text(log)
    shutil.copy(TRIM_TRACE, folder / "model" / "trim_trace.txt")
    (folder / "model" / "search_trace.txt").write_text("\n".join(full_search()) + "\n")
    return folder


def test_bathtub_is_drawn_from_model_runs(tmp_path):
    print("bathtub from synthetic model runs at tt and ss")
    run = tmp_path / "run"
    model_folder(run, "tt", 2.0)
    model_folder(run, "ss", 4.0)
    curves = [plots.model_bathtub(run, corner) for corner in ("tt", "ss")]

    # The margin falls linearly to the eye's edges, so the width at 1e-12 is 1 - Q^-1(1e-12) * sigma / peak
    reach = math.sqrt(2) * erfcinv(2 * model_bench.TARGET_BER)
    for curve, noise in zip(curves, (2e-3, 4e-3)):
        sigma = math.hypot(noise, 0.3e-12 * 0.1 / (0.5 * lane.UI))
        assert curve["width"] == pytest.approx(1 - reach * sigma / 0.1, abs=1.5 / PHASES)
    assert curves[0]["width"] > curves[1]["width"] + 0.1

    assert plots.main(["--revision", REVISION, "--run", str(run), "--corners", "tt", "ss", "--only", "bathtub",
                       "--output", str(tmp_path / "img")]) == 0
    image = tmp_path / "img" / "bathtub.png"
    assert image.is_file() and image.stat().st_size < MAX_PNG_BYTES


@pytest.mark.parametrize("case", ["width_differs", "no_samples", "no_noise"])
def test_bathtub_refuses_a_bad_model_run(tmp_path, case):
    print(f"bathtub: {case}")
    run = tmp_path / "run"
    folder = model_folder(run, "tt", 2.0, width_ui=0.5 if case == "width_differs" else None)
    if case == "no_samples":
        (folder / "model" / "samples.txt").unlink()
    elif case == "no_noise":
        text = (folder / "command.log").read_text()
        (folder / "command.log").write_text(text.replace("noise_mv = 2\n", ""))
    with pytest.raises(plots.PlotError):
        plots.model_bathtub(run, "tt")


def test_training_is_drawn_from_a_model_run(tmp_path):
    print("training trace from a synthetic model run")
    run = tmp_path / "run"
    model_folder(run, "tt", 2.0)
    assert plots.main(["--revision", REVISION, "--run", str(run), "--only", "training",
                       "--output", str(tmp_path / "img")]) == 0
    image = tmp_path / "img" / "training_tt.png"
    assert image.is_file() and image.stat().st_size < MAX_PNG_BYTES


@pytest.mark.parametrize("case", ["trim_differs", "no_trim_trace", "no_search_trace", "chosen_not_best"])
def test_training_refuses_a_bad_model_run(tmp_path, case):
    print(f"training: {case}")
    run = tmp_path / "run"
    folder = model_folder(run, "tt", 2.0)
    log = folder / "command.log"
    if case == "trim_differs":
        log.write_text(log.read_text().replace("trim_code = 64", "trim_code = 67"))
    elif case == "no_trim_trace":
        (folder / "model" / "trim_trace.txt").unlink()
    elif case == "no_search_trace":
        (folder / "model" / "search_trace.txt").unlink()
    elif case == "chosen_not_best":
        log.write_text(log.read_text().replace("post_code = 9", "post_code = 8"))
    with pytest.raises(plots.PlotError):
        plots.model_training(run, "tt")


# Revision of the run in every plot


def test_every_title_names_the_revision(tmp_path):
    print("titles: the eye, the bathtub and the training trace carry the run's revision")
    run = tmp_path / "run"
    lane_folder(run, "tt")
    model_folder(run, "tt", 2.0)
    model_folder(run, "ss", 4.0)
    eye = plots.eye_title(plots.lane_eye(run, "tt"), "1f2e3d4")
    bathtub = plots.bathtub_title([plots.model_bathtub(run, corner) for corner in ("tt", "ss")], "1f2e3d4")
    training = plots.training_title(plots.model_training(run, "tt"), "1f2e3d4")
    for title in (eye, bathtub, training):
        assert title.endswith("revision 1f2e3d4")
    assert "spec/lane/tt/s1" in eye and "transistors" in eye
    assert "spec/model/CORNER for tt, ss" in bathtub and "from the model" in bathtub
    assert "spec/model/tt/model" in training and "in the model" in training


@pytest.mark.parametrize("revision", ["", "HEAD", "abc12", "abc1234-dirty", "ABC1234"])
def test_plots_refuse_a_missing_or_garbled_revision(tmp_path, revision):
    print(f"revision: '{revision}' is refused")
    lane_folder(tmp_path / "run", "tt")
    assert plots.main(["--revision", revision, "--run", str(tmp_path / "run"), "--corners", "tt",
                       "--only", "eyes", "--output", str(tmp_path / "img")]) == 1
    assert not (tmp_path / "img" / "eye_tt.png").exists()
    with pytest.raises(SystemExit):
        plots.main(["--run", str(tmp_path / "run"), "--corners", "tt", "--only", "eyes",
                    "--output", str(tmp_path / "img")])


def test_bench_folder_takes_doubled_wires_by_scale(tmp_path):
    print("bench folder: ss_wscale_2 is the doubled-wire run, ss the run at wires 1")
    for name in ("ss", "ss_wscale_2"):
        (tmp_path / "spec" / "lane" / name).mkdir(parents=True)
    assert plots.bench_folder(tmp_path, "lane", "ss").name == "ss"
    assert plots.bench_folder(tmp_path, "lane", "ss", wscale=2).name == "ss_wscale_2"
    with pytest.raises(plots.PlotError):
        plots.bench_folder(tmp_path, "lane", "tt", wscale=2)
