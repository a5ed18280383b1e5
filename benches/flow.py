#!/usr/bin/env python3
"""bastap logic flow bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.cores import core_slots  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
LAUNCH_FILE = ROOT / "flow" / "launch_delay.txt"

DESIGN = "bastap_logic"
PLATFORM = "asap7"
WORD_BITS = 32
ROUTE_THREADS = 4

# Library corners of the kit, by the flow's names for their lists
LIBRARIES = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}

# The word source's bridge, 15 ps edge and 1.5 kOhm take D to the rank 0 pin 16 to 17 ps after its
# launch (the lane's rank 0 hold margin less the launch delay at ff, tt and ss). The flow's
# clock-to-output already drives the word wire, so the lane launches this much earlier.
WORD_SOURCE_DELAY_PS = 16

# Lane corner: library corner and the word bit that it takes
# ss threatens rank 0's setup side, so it takes the latest data bit at the slow library, and ff the
# hold side, so it takes the earliest data bit at the fast library. tt takes the midpoint of the
# earliest and latest data bits at the typical library.
LANE_CORNERS = {"ss": ("slow", "latest"), "tt": ("typical", "midpoint"), "ff": ("fast", "earliest")}

# Rank 0 passes word[15:0] while WCK is low, so only they must settle before WCK falls. The lane
# launches every bit at one delay, so its latest bit is taken from this half alone.
LOW_HALF = range(16)


class FlowError(RuntimeError):
    pass


def flow_command(work, *targets, threads=1):
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={threads}", *targets]


def flow_folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: Path(work) / name / tail for name in ("results", "reports", "logs")}


def library_files(work):
    """The kit's Liberty files of each library corner, as the flow lists them."""
    names = [f"print-{variable}" for variable in LIBRARIES.values()]
    result = subprocess.run(flow_command(work, "-s", *names), capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow could not list its libraries (exit {result.returncode})\n{result.stderr[-2000:]}")
    listed = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.M))
    files = {}
    for corner, variable in LIBRARIES.items():
        paths = listed.get(variable, "").split()
        if not paths or not all(Path(path).is_file() for path in paths):
            raise FlowError(f"the flow lists no readable Liberty files for {corner} ({variable})")
        files[corner] = paths
    return files


def route_violations(reports, logs):
    """Detailed-route DRC markers and antenna violations of a finished flow."""
    drc = Path(reports) / "5_route_drc.rpt"
    log = Path(logs) / "5_2_route.log"
    antennas = Path(reports) / "drt_antennas.log"
    for path in (drc, log, antennas):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    markers = len(re.findall(r"^\s*violation type:", drc.read_text(errors="replace"), re.M))
    text = log.read_text(errors="replace")
    counted = re.findall(r"Number of violations = (\d+)\.", text)
    if not counted:
        raise FlowError(f"{log} reports no count of violations")
    if int(counted[-1]) != markers:
        raise FlowError(f"{log} ends with {counted[-1]} violations and {drc} holds {markers} markers")

    # Take the antenna counts of the last check, which lists its violations in drt_antennas.log
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError(f"{log} reports no antenna count")
    return {"drc_markers": markers, "antenna_nets": int(nets[-1]), "antenna_pins": int(pins[-1])}


# Lines of flow/sta.tcl: slacks and power, worst paths, and each word bit's clock-to-output over
# every path and over the paths from the PRBS generators
FIGURE_LINE = re.compile(r"(setup_slack_ns|hold_slack_ns|power_uw) = (\S+)")
PATH_LINE = re.compile(r"(setup|hold)_(startpoint|endpoint) = (\S+)")
OUTPUT_LINE = re.compile(r"(clock_to_output|data_clock_to_output) (max|min) word\[(\d+)\] = (\S+)")
START_LINE = re.compile(r"data_startpoint (max|min) word\[(\d+)\] = (\S+)")
PATHS = ("setup_startpoint", "setup_endpoint", "hold_startpoint", "hold_endpoint")
KEYS = ("setup_slack_ns", "hold_slack_ns", "power_uw", *PATHS, "clock_to_output", "data_clock_to_output",
        "data_startpoint")


def finite(text, line):
    try:
        number = float(text)
    except ValueError:
        raise FlowError(f"the timing report line '{line}' holds no number") from None
    if number != number or abs(number) == float("inf"):
        raise FlowError(f"the timing report line '{line}' holds no finite number")
    return number


def parse_sta(text):
    """Slacks, power, worst paths and each word bit's clock-to-output from the output of flow/sta.tcl."""
    figures = {}
    paths = {}
    outputs = {"clock_to_output": {"max": {}, "min": {}}, "data_clock_to_output": {"max": {}, "min": {}}}
    starts = {"max": {}, "min": {}}
    seen = set()
    for line in text.splitlines():
        line = line.strip()
        words = line.split()
        if not words or words[0] not in KEYS:
            continue

        # Refuse a figure line that is garbled or given twice
        key = line.split(" = ")[0]
        if key in seen:
            raise FlowError(f"the timing report repeats '{key}'")
        seen.add(key)
        match = FIGURE_LINE.fullmatch(line)
        if match:
            figures[match.group(1)] = finite(match.group(2), line)
            continue
        match = PATH_LINE.fullmatch(line)
        if match:
            paths[f"{match.group(1)}_{match.group(2)}"] = match.group(3)
            continue
        match = OUTPUT_LINE.fullmatch(line)
        if match:
            outputs[match.group(1)][match.group(2)][int(match.group(3))] = finite(match.group(4), line)
            continue
        match = START_LINE.fullmatch(line)
        if match:
            starts[match.group(1)][int(match.group(2))] = match.group(3)
            continue
        raise FlowError(f"the timing report line '{line}' is garbled")

    # Check that every figure and every word bit is there
    missing = [name for name in ("setup_slack_ns", "hold_slack_ns", "power_uw") if name not in figures]
    missing += [name for name in PATHS if name not in paths]
    if missing:
        raise FlowError("the timing report has no " + ", ".join(missing))
    bits = list(range(WORD_BITS))
    for kind, delays in outputs.items():
        for delay, values in delays.items():
            if sorted(values) != bits:
                raise FlowError(f"the timing report gives the {delay} {kind} of {len(values)} word bits, "
                                f"not of word[0] to word[{WORD_BITS - 1}]")
        for bit in bits:
            if delays["min"][bit] > delays["max"][bit]:
                raise FlowError(f"word[{bit}] has a min {kind} above its max")
    for bit in bits:
        if (outputs["data_clock_to_output"]["max"][bit] > outputs["clock_to_output"]["max"][bit] + 1e-6
                or outputs["data_clock_to_output"]["min"][bit] < outputs["clock_to_output"]["min"][bit] - 1e-6):
            raise FlowError(f"word[{bit}] has a data clock-to-output outside that of all its paths")
    for delay, names in starts.items():
        if sorted(names) != bits:
            raise FlowError(f"the timing report names the {delay} data startpoint of {len(names)} word bits")
    figures["paths"] = paths
    figures["outputs"] = outputs["clock_to_output"]
    figures["data_outputs"] = outputs["data_clock_to_output"]
    figures["data_starts"] = starts
    return figures


def run_sta(work, corner, libraries):
    folders = flow_folders(work)
    log = Path(work) / f"sta_{corner}.log"
    environment = dict(os.environ, FLOW_RESULTS=str(folders["results"]), FLOW_SDC=str(CONSTRAINTS),
                       STA_LIBS=" ".join(libraries))
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                                cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^(Error|\[ERROR)", text, re.M):
        tail = "\n".join(text.splitlines()[-10:])
        raise FlowError(f"timing at the {corner} library failed (exit {result.returncode}); see {log}\n{tail}")
    return parse_sta(text)


def data_extremes(outputs):
    """The latest data bit of the low half and the earliest data bit of the word, as (bit, ns)."""
    latest = max(((bit, outputs["max"][bit]) for bit in LOW_HALF), key=lambda item: item[1])
    earliest = min(outputs["min"].items(), key=lambda item: item[1])
    return latest, earliest


def launch_delays(timing):
    """The lane's launch delay at each of its corners, in ps, from the data bits' clock-to-output."""
    delays = {}
    for lane_corner, (library, bit) in LANE_CORNERS.items():
        (_, latest), (_, earliest) = data_extremes(timing[library]["data_outputs"])
        latest *= 1e3
        earliest *= 1e3
        flow_ps = {"latest": latest, "earliest": earliest, "midpoint": (latest + earliest) / 2}[bit]
        delays[lane_corner] = round(flow_ps - WORD_SOURCE_DELAY_PS)
        if delays[lane_corner] <= 0:
            raise FlowError(f"the {lane_corner} launch delay comes out at {delays[lane_corner]} ps")
    return delays


def launch_text(delays, timing, label):
    lines = [
        "# Logic launch delay of D[31:0] for the lane, in ps",
        f"# Generated by benches/flow.py from {label}. Do not edit.",
        "# Each is the clock-to-output of the paths from the PRBS7 and PRBS31 generators to the word, at the",
        f"# kit's library corner, less the word source's own {WORD_SOURCE_DELAY_PS} ps. The latest bit is taken "
        "over word[15:0],",
        "# which rank 0 passes while WCK is low, and the earliest over word[31:0].",
    ]
    for lane_corner, (library, bit) in LANE_CORNERS.items():
        outputs = timing[library]["data_outputs"]
        starts = timing[library]["data_starts"]
        (late_bit, latest), (early_bit, earliest) = data_extremes(outputs)
        high_bit = max(range(len(LOW_HALF), WORD_BITS), key=lambda index: outputs["max"][index])
        lines.append(f"# {lane_corner}: {bit} data bit at the {library} library, "
                     f"earliest {earliest * 1e3:.1f} ps (word[{early_bit}] from {starts['min'][early_bit]}), "
                     f"latest {latest * 1e3:.1f} ps (word[{late_bit}] from {starts['max'][late_bit]}), "
                     f"word[31:16] latest {outputs['max'][high_bit] * 1e3:.1f} ps")
    lines += [f"{lane_corner} {delays[lane_corner]}" for lane_corner in LANE_CORNERS]
    return "\n".join(lines) + "\n"


def read_launch(path=LAUNCH_FILE):
    """The lane's launch delays in ps by corner, from a file written by this bench."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"there is no launch delay file {path} (make launch writes it from a flow run)")
    delays = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+) (\d+)", line.strip())
        if not match:
            raise FlowError(f"{path} line {number} is not 'corner delay_ps': {line!r}")
        if match.group(1) in delays:
            raise FlowError(f"{path} line {number} repeats corner {match.group(1)}")
        delays[match.group(1)] = int(match.group(2))
    missing = [corner for corner in LANE_CORNERS if corner not in delays]
    if missing:
        raise FlowError(f"{path} gives no launch delay for " + ", ".join(missing))
    return delays


def launch_delay(process, path=LAUNCH_FILE):
    """The lane's launch delay in ps at one process corner."""
    delays = read_launch(path)
    if process not in delays:
        raise FlowError(f"no launch delay is known for process '{process}'")
    return delays[process]


def slack_figures(timing):
    """Setup and hold slack at every library corner, under the names that the rows judge."""
    return {
        "setup_slack_ns": timing["slow"]["setup_slack_ns"],
        "hold_slack_ns": timing["fast"]["hold_slack_ns"],
        "fast_setup_slack_ns": timing["fast"]["setup_slack_ns"],
        "slow_hold_slack_ns": timing["slow"]["hold_slack_ns"],
        "typical_setup_slack_ns": timing["typical"]["setup_slack_ns"],
        "typical_hold_slack_ns": timing["typical"]["hold_slack_ns"],
    }


def run_flow(work):
    folders = flow_folders(work)
    log = Path(work) / "flow.log"

    # Route on as many free cores as there are, up to four, and the steps before on one
    # The detailed router's result does not follow its thread count: the routed DEF of a run
    # with four threads was the same, byte for byte, as that of a run with one.
    steps = [(folders["results"] / "5_1_grt.odb", 1), (folders["logs"] / "6_report.log", ROUTE_THREADS)]
    with open(log, "w") as output:
        for target, most in steps:
            with core_slots(most=most) as threads:
                print(f"flow: running the stock flow to {target.name} with {threads} "
                      f"thread{'s' if threads > 1 else ''}", flush=True)
                output.flush()
                result = subprocess.run(flow_command(work, str(target), threads=threads), stdout=output,
                                        stderr=subprocess.STDOUT)
            if result.returncode != 0:
                tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
                raise FlowError(f"the flow failed (exit {result.returncode}); see {log}\n{tail}")
    for name in ("6_final.odb", "6_final.spef"):
        if not (folders["results"] / name).is_file():
            raise FlowError(f"the flow finished without {folders['results'] / name}")
    return folders


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic through the stock OpenROAD flow")
    parser.add_argument("--work", help="flow folder (default: $SIGNOFF_DIR/orfs, else build/flow)")
    parser.add_argument("--launch", metavar="FILE", help="write the lane's launch delays into FILE")
    args = parser.parse_args(argv)

    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME must name the stock flow's folder")
    work = Path(args.work or (Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR")
                              else ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folders = run_flow(work)
    violations = route_violations(folders["reports"], folders["logs"])

    # Time the routed logic at each library corner, one corner a session
    timing = {}
    for corner, libraries in library_files(work).items():
        print(f"flow: timing at the {corner} library", flush=True)
        timing[corner] = run_sta(work, corner, libraries)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    delays = launch_delays(timing)
    label = f"the flow run in {work}"
    (work / "launch_delay.txt").write_text(launch_text(delays, timing, label))
    if args.launch:
        Path(args.launch).write_text(launch_text(delays, timing, f"the flow run in {work.relative_to(ROOT) if work.is_relative_to(ROOT) else work} (make launch)"))

    figures = {
        "route_violations": violations["drc_markers"] + violations["antenna_nets"] + violations["antenna_pins"],
        "drc_markers": violations["drc_markers"],
        "antenna_violations": violations["antenna_nets"] + violations["antenna_pins"],
        **slack_figures(timing),
        "logic_power_uw": timing["typical"]["power_uw"],
    }
    for corner in LIBRARIES:
        outputs = timing[corner]["outputs"]
        figures[f"word_output_latest_{corner}_ns"] = max(outputs["max"].values())
        figures[f"word_output_earliest_{corner}_ns"] = min(outputs["min"].values())
        (_, latest), (_, earliest) = data_extremes(timing[corner]["data_outputs"])
        figures[f"word_data_latest_{corner}_ns"] = latest
        figures[f"word_data_earliest_{corner}_ns"] = earliest
    for lane_corner, delay in delays.items():
        figures[f"launch_{lane_corner}_ps"] = delay
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # Name the worst paths at each library corner
    for corner in LIBRARIES:
        paths = timing[corner]["paths"]
        for check in ("setup", "hold"):
            print(f"flow: worst {check} at the {corner} library from {paths[check + '_startpoint']} "
                  f"to {paths[check + '_endpoint']}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
