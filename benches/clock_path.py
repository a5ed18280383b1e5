#!/usr/bin/env python3
"""bastap clock path bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.cores import CoreError, run_simulation  # noqa: E402
from benches import clock_measure as cm  # noqa: E402
from benches import duty_measure as dm  # noqa: E402
from benches import measure  # noqa: E402

PERIOD = 80e-12
RAMP = 16.667e-12  # 0 to 100 %, so 10 ps from 20 to 80 %
FIRST_RISE = 20e-12
PERIODS = 20
WAIT = 12
SHIFTED_PERIOD = 14
SHIFT = 2e-12
DUTY_SHIFT = 2e-12
NOMINAL = 64
CODES = (0, 64, 127)
STEP = 0.5e-12
RUN_CPU_S = 300
WORKERS = 3

LEVELS = ["spice/clkgen.sp", "spice/ffe_delay.sp", "spice/duty_detector.sp",
          "spice/serializer.sp", "spice/bastap.sp"]
CLKGEN = "xclk ckp ckn trim6 trim5 trim4 trim3 trim2 trim1 trim0 ck ckb c2 c4 c8 wck vdd 0 clkgen"
FFE_DELAY = "xdly e o ck ckb swap pre preb main mainb post postb dy dyb vdd 0 ffe_delay"

# The swing check leaves out the supplies, the bench's pad inputs and the static SWAP pair
SKIPPED = {"vdd", "vss", "ckp", "ckn", "swap", "swapb"}


class BenchError(RuntimeError):
    pass


def corner_from_environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("the clock path bench runs under signoff, which sets " + ", ".join(missing)
                         + " (run: signoff sim signoff/bastap.toml clock_path --corner tt)")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names {os.environ[name]}, which does not exist")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "wscale": float(os.environ.get("SIGNOFF_WSCALE", "1")),
    }


def element_nets(line):
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0].lower()
    if kind in "nm":
        return words[1:5]
    if kind in "rcl":
        return words[1:3]
    if kind == "x":
        return words[1:-1]
    raise BenchError(f"cannot read the nets of '{line}'")


def resolve(subckts, path, net):
    """Top-level name of a net of the innermost instance of path, a list of instance lines."""
    net = net.lower()
    for depth in range(len(path), 0, -1):
        line = path[depth - 1]
        words = [word for word in line.split() if "=" not in word]
        cell = words[-1].lower()
        ports = [port.lower() for port in subckts[cell]["ports"]]
        if net not in ports:
            prefix = ".".join(words[0].lower() for words in (l.split() for l in path[:depth]))
            return f"{prefix}.{net}"
        net = words[1:-1][ports.index(net)].lower()
    return net


def clock_nodes(subckts):
    """Top-level names of the nets of ckbuf, dcc_trim's clock ports and ck_delay."""
    for cell in ("clkgen", "ffe_delay", "ckbuf", "dcc_trim", "ck_delay"):
        if cell not in subckts:
            raise BenchError(f"no subcircuit {cell} in the netlist and levels")

    def instance(cell, inside):
        lines = [line for line in subckts[inside]["body"]
                 if line.lower().startswith("x") and
                 [word for word in line.split() if "=" not in word][-1].lower() == cell]
        if len(lines) != 1:
            raise BenchError(f"{inside} has {len(lines)} instances of {cell}, one is expected")
        return lines[0]

    nodes = {}
    for cell, inside, top, own in (("ckbuf", "clkgen", CLKGEN, None), ("dcc_trim", "clkgen", CLKGEN, ["sp1", "sp2", "sn1", "sn2"]),
                                   ("ck_delay", "ffe_delay", FFE_DELAY, None)):
        path = [top, instance(cell, inside)]
        nets = set()
        for line in subckts[cell]["body"]:
            nets.update(net.lower() for net in element_nets(line))
        nets.update(port.lower() for port in subckts[cell]["ports"])
        for net in sorted(own if own is not None else nets):
            if net in SKIPPED or net == "0":
                continue
            nodes.setdefault(resolve(subckts, path, net), f"{cell}.{net}")
    return nodes


def edge_times(count, shifted=None, fall_shift=0.0):
    """Start times of each rise and fall of CKP over count periods."""
    rises = [FIRST_RISE + k * PERIOD for k in range(count)]
    falls = [FIRST_RISE + PERIOD / 2 + k * PERIOD + fall_shift for k in range(count)]
    if shifted == "rise":
        rises[SHIFTED_PERIOD] += SHIFT
    elif shifted == "fall":
        falls[SHIFTED_PERIOD] += SHIFT
    return rises, falls


def pad_source(name, node, vdd, rises, falls, inverted):
    low, high = (vdd, 0) if inverted else (0, vdd)
    points = [(0.0, low)]
    for rise, fall in zip(rises, falls):
        points += [(rise, low), (rise + RAMP, high), (fall, high), (fall + RAMP, low)]
    text = " ".join(f"{time * 1e12:.4f}p {level:.6g}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def deck(corner, code, rises, falls, saved, data_name):
    vdd = corner["vdd"]
    lines = [f"* clock path at code {code}", f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += ["", "* supply ramp from zero under a running clock",
              f"vsupply vdd 0 pwl(0 0 100p {vdd})", "",
              "* pad clock through 50 ohm a side",
              pad_source("vckp", "srcp", vdd, rises, falls, False),
              pad_source("vckn", "srcn", vdd, rises, falls, True),
              "rckp srcp ckp 50", "rckn srcn ckn 50", "", "* trim code"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(7)]
    lines += ["vswap swap 0 0", "", CLKGEN, "",
              "* CK spine, serializer and logic clock pins with their runs",
              "cspine_ck ck 0 {bastap_ck_spine*wscale}",
              "cspine_ckb ckb 0 {bastap_ck_spine*wscale}",
              "cload_c2 c2 0 {2*2f + serializer_c2_run*wscale}",
              "cload_c4 c4 0 {4*2f + serializer_c4_run*wscale}",
              "cload_c8 c8 0 {8*2f + serializer_c8_run*wscale}",
              "cload_wck wck 0 {16*2f + 3f + (serializer_wck_run + bastap_wck_route)*wscale}", "",
              "* delay stage with E and O held through the serializer's output",
              f"ve e_src 0 {vdd}", "vo o_src 0 0", "re e_src e 200", "ro o_src o 200",
              "cline_e e 0 {bastap_stream*wscale}", "cline_o o 0 {bastap_stream*wscale}", FFE_DELAY]
    lines += [f"ctap_{tap} {tap} 0 {{bastap_tap_line*wscale + 1.5f}}"
              for tap in ("pre", "preb", "main", "mainb", "post", "postb")]
    lines += ["", "* detector on the replica",
              "cline_dy dy 0 {bastap_replica_line*wscale}", "cline_dyb dyb 0 {bastap_replica_line*wscale}",
              "xdet dy dyb wck dcc_up vdd 0 duty_detector", "cload_up dcc_up 0 {2f + bastap_dcc_up_line*wscale}",
              "", ".options klu",
              ".save " + " ".join(f"v({node})" for node in saved),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP * 1e12:.3g}p {PERIODS * PERIOD * 1e12:.1f}p 0 {STEP * 1e12:.3g}p uic",
              f"wrdata {data_name} " + " ".join(f"v({node})" for node in saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"the ASAP7 BSIM-CMG model is not at {osdi}; set PDK_ROOT")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")


def run_deck(folder, name, text, saved):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as output:
            result = run_simulation(["ngspice", "-b", f"{name}.sp"], RUN_CPU_S, cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT)
    except CoreError as error:
        raise BenchError(f"{error}; see {log}") from None

    # Read the log too, because ngspice can exit 0 after an aborted transient
    report = log.read_text(errors="replace")
    fatal = re.compile(r"^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*doAnalyses: |.*no convergence)", re.M)
    if result.returncode != 0 or fatal.search(report):
        tail = "\n".join(report.splitlines()[-12:])
        raise BenchError(f"ngspice failed on {folder / name}.sp (exit {result.returncode})\n{tail}")
    t, waves = measure.read_wrdata(folder / f"{name}.dat", [f"v({node})" for node in saved])
    print(f"clock_path: run {name} done", flush=True)
    return t, {node: waves[f"v({node})"] for node in saved}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    corner = corner_from_environment()
    vdd = corner["vdd"]
    folder = corner["dir"] / "clock_path"
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    # List the nodes of the clock path
    text = corner["netlist"].read_text() + "\n" + "\n".join((ROOT / level).read_text() for level in LEVELS[:2])
    subckts = dm.read_subckts(text)
    nodes = clock_nodes(subckts)
    edges_saved = ["ckp", "ck", "xdly.ckd"]
    print(f"clock_path: corner {corner['corner']}, wscale {corner['wscale']:g}, "
          f"{len(nodes)} nodes checked for swing, {PERIODS} periods a run, measured after {WAIT}", flush=True)

    # Run the reference, one edge shifted each way, the high time changed and the code ends
    runs = {"reference": (NOMINAL, edge_times(PERIODS), sorted(set(edges_saved) | set(nodes))),
            "rise_shifted": (NOMINAL, edge_times(PERIODS, "rise"), edges_saved),
            "fall_shifted": (NOMINAL, edge_times(PERIODS, "fall"), edges_saved),
            "high_longer": (NOMINAL, edge_times(PERIODS, fall_shift=DUTY_SHIFT), edges_saved),
            "high_shorter": (NOMINAL, edge_times(PERIODS, fall_shift=-DUTY_SHIFT), edges_saved)}
    for code in CODES:
        if code != NOMINAL:
            runs[f"code{code}"] = (code, edge_times(PERIODS), sorted(set(edges_saved) | set(nodes)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        futures = {name: pool.submit(run_deck, folder, name, deck(corner, code, *times, saved, f"{name}.dat"), saved)
                   for name, (code, times, saved) in runs.items()}
        results = {name: future.result() for name, future in futures.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    edges = {name: {node: cm.edges(t, waves[node], vdd / 2) for node in edges_saved}
             for name, (t, waves) in results.items()}
    start = WAIT * PERIOD

    # Compare CKD's mismatch after the wait with that four periods later
    reference = edges["reference"]
    settled = cm.period_mismatch(reference["xdly.ckd"], start, 2)
    after_four = cm.period_mismatch(reference["xdly.ckd"], start + 4 * PERIOD, 2)
    print(f"settle_drift_ps = {(after_four - settled) * 1e12:.4f}")

    # Measure the edge moves and the delay of the same edge from CKP
    rises, falls = edge_times(PERIODS)
    later = []
    for sense, shifted_at, direction in (("rise", rises[SHIFTED_PERIOD], 1), ("fall", falls[SHIFTED_PERIOD], -1)):
        pad = shifted_at + RAMP / 2
        pad_cross = next(time for time, d in reference["ckp"] if d == direction and abs(time - pad) < RAMP)
        for node, name in (("ck", "ck"), ("xdly.ckd", "ckd")):
            moves, noise, same = cm.edge_moves(reference[node], edges[f"{sense}_shifted"][node], pad, direction, SHIFT)
            print(f"ckp_to_{name}_ps_{sense} = {(reference[node][same][0] - pad_cross) * 1e12:.4f}")
            if name == "ck":
                print(f"edge_move_next_ps_{sense}_ck = {moves[1] * 1e12:.4f}")
        print(f"edge_move_same_ps_{sense} = {moves[0] * 1e12:.4f}")
        print(f"edge_move_next_ps_{sense} = {moves[1] * 1e12:.4f}")
        print(f"edge_move_second_ps_{sense} = {moves[2] * 1e12:.4f}")
        print(f"edge_move_noise_ps_{sense} = {noise * 1e12:.4f}")
        later += [abs(move) for move in moves[1:]]
    print(f"edge_move_later_ps_max = {max(later) * 1e12:.4f}")

    # Measure the duty gain from CKP to CKD and to CK
    gains = []
    for name in ("high_longer", "high_shorter"):
        gain = cm.duty_gain(cm.period_mismatch(reference["xdly.ckd"], start, 2),
                            cm.period_mismatch(edges[name]["xdly.ckd"], start, 2),
                            cm.period_mismatch(reference["ckp"], start, 2),
                            cm.period_mismatch(edges[name]["ckp"], start, 2))
        gains.append(gain)
        print(f"duty_gain_{name} = {gain:.4f}")
    print(f"duty_gain_min = {min(gains):.4f}")
    print(f"duty_gain_max = {max(gains):.4f}")
    for name in ("high_longer", "high_shorter"):
        gain = cm.duty_gain(cm.period_mismatch(reference["ck"], start, 2),
                            cm.period_mismatch(edges[name]["ck"], start, 2),
                            cm.period_mismatch(reference["ckp"], start, 2),
                            cm.period_mismatch(edges[name]["ckp"], start, 2))
        print(f"duty_gain_{name}_ck = {gain:.4f}")
    ck_mismatch = cm.period_mismatch(reference["ck"], start, 2)
    ckd_mismatch = cm.period_mismatch(reference["xdly.ckd"], start, 2)
    print(f"ui_mismatch_ps_ck = {ck_mismatch * 1e12:.4f}")
    print(f"ui_mismatch_ps_ckd = {ckd_mismatch * 1e12:.4f}")

    # Find the lowest swing of every node at each code
    lowest = {}
    for code in CODES:
        name = "reference" if code == NOMINAL else f"code{code}"
        t, waves = results[name]
        shares = {label: cm.rail_share(t, waves[node], vdd, start, PERIODS * PERIOD) for node, label in nodes.items()}
        node, share = cm.lowest(shares)
        lowest[code] = share
        print(f"clock_path: code {code}: lowest swing {100 * share:.2f} % of VDD at {node}", flush=True)
        print(f"swing_share_pct_code{code} = {100 * share:.3f}")
    print(f"swing_share_pct_min = {100 * min(lowest.values()):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, cm.ClockError, dm.DutyError, ValueError, OSError) as error:
        print(f"clock_path: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
