#!/usr/bin/env python3
"""sel2 A/B path mismatch study"""

import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.cores import CoreError, run_simulation  # noqa: E402

UI = 40e-12
CK_PERIOD = 2 * UI
EDGE = CK_PERIOD / 8 / 0.6
PERIODS = 5
STOP = PERIODS * CK_PERIOD + 20e-12

# Devices of one data branch, scaled together in an upsized copy; the output inverters and
# the cross-coupled pair are shared by both paths and keep their size
BRANCH = re.compile(r"^(N(?:[1-8]|1[1-8]))\s")


# CPU limit of one study deck, which takes about 1 CPU s
NGSPICE_CPU_S = 300


class StudyError(RuntimeError):
    pass


def read_sel2(netlist_text):
    match = re.search(r"^\.subckt sel2 .*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise StudyError("no sel2 subcircuit in the netlist")
    return match.group(0).splitlines()


def devices(lines):
    result = []
    for line in lines:
        found = re.match(r"^(N\d+)\s.*nfin=(\d+)\s+m=(\d+)", line)
        if found:
            result.append((found.group(1), int(found.group(2)) * int(found.group(3))))
    if not result:
        raise StudyError("sel2 has no devices with nfin and m")
    return result


def scaled(fins, scale):
    """Fins of a branch device scaled by scale, to the nearest whole fin."""
    result = int(round(fins * scale))
    if result < 1:
        raise StudyError(f"scale {scale} leaves a {fins}-fin device without a fin")
    return result


def clock_fins(lines):
    """Fins of gate on CK, and on CKB, in a sel2 body."""
    fins = {"CK": 0, "CKB": 0}
    for line in lines:
        found = re.match(r"^N\d+\s+\S+\s+(\S+)\s.*nfin=(\d+)\s+m=(\d+)", line)
        if found and found.group(1).upper() in fins:
            fins[found.group(1).upper()] += int(found.group(2)) * int(found.group(3))
    if not all(fins.values()):
        raise StudyError("sel2 has no gate on CK or on CKB")
    return fins


def variant(lines, scale, offsets):
    """sel2 copy with its branch devices scaled and a threshold offset on chosen devices."""
    body = []
    for line in lines:
        if line.lower().startswith(".subckt"):
            line = line.replace(" sel2 ", " sel2_study ", 1)
        elif line.lower().startswith(".ends"):
            line = ".ends sel2_study"
        name = line.split()[0] if line.strip() else ""
        if BRANCH.match(line):
            line = re.sub(r"nfin=(\d+)", lambda m: f"nfin={scaled(int(m.group(1)), scale)}", line)
            line = re.sub(r"([ap][sd]ej=\{)(\d+)", lambda m: f"{m.group(1)}{scaled(int(m.group(2)), scale)}", line)
        if name in offsets:
            line += f" delvtrand={offsets[name]:.6e}"
        body.append(line)
    return "\n".join(body)


def clock(name, node, vdd, inverted):
    phase = f"(time-{20e-12 + EDGE / 2:.6g})/{CK_PERIOD:.6g}+0.25"
    wrapped = f"({phase}-floor({phase}))"
    level = f"min(1,max(0,0.5+(0.25-abs({wrapped}-0.5))*{CK_PERIOD / EDGE:.6g}))"
    return f"{name} {node} 0 V={vdd}*" + (f"(1-{level})" if inverted else level)


def deck(header, netlist, cell, vdd, a_high, data_name):
    a, b = (vdd, 0.0) if a_high else (0.0, vdd)
    lines = ["* sel2 path study", f".include {header}", f".include {netlist}", cell, "",
             f"Vdd vdd 0 {vdd}",
             clock("Bck", "ck_src", vdd, False), clock("Bckb", "ckb_src", vdd, True),
             "Rck ck_src ck 100", "Rckb ckb_src ckb 100", "cck ck 0 {10f*wscale}", "cckb ckb 0 {10f*wscale}",
             f"Va a 0 {a}", f"Vb b 0 {b}", f"Vab ab 0 {vdd - a}", f"Vbb bb 0 {vdd - b}",
             "xsel a b ab bb ck ckb y yb vdd 0 sel2_study",
             "* MAIN's load: the main predriver",
             "xload y yb gp gn vdd 0 predrv units=8",
             "cgp gp 0 20f", "cgn gn 0 20f",
             ".options klu reltol=1e-4 vntol=1e-7",
             f".tran 0.1p {STOP:.5g} 0 0.25p",
             ".save v(ck) v(ckb) v(y) v(yb)",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {data_name} v(ck) v(ckb) v(y) v(yb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delays(folder, text):
    """Mean delay (s) from the CK crossing to the Y crossing, after rises and after falls of CK."""
    (folder / "study.sp").write_text(text)
    try:
        result = run_simulation(["ngspice", "-b", "study.sp"], NGSPICE_CPU_S, cwd=folder, capture_output=True,
                                text=True)
    except CoreError as error:
        raise StudyError(str(error)) from None
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(Error|.*aborted|.*[Tt]imestep too small)", log, re.M):
        raise StudyError("ngspice failed:\n" + "\n".join(log.splitlines()[-10:]))
    t, waves = measure.read_wrdata(folder / "study.dat", ["v(ck)", "v(ckb)", "v(y)", "v(yb)"])
    clock_diff = waves["v(ck)"] - waves["v(ckb)"]
    out = waves["v(y)"] - waves["v(yb)"]
    return {direction: edge_lag(t, clock_diff, out, direction) for direction in ("rising", "falling")}


def edge_lag(t, clock_diff, out, direction):
    """Mean delay from each CK crossing of one direction, after the first two periods, to the
    one output crossing that follows within half a period."""
    edges = measure.crossing_times(t, clock_diff, 0.0, direction)
    edges = edges[edges > CK_PERIOD * 2]
    outs = measure.crossing_times(t, out, 0.0, "both")
    lags = []
    for edge in edges:
        later = outs[(outs > edge) & (outs < edge + CK_PERIOD / 2)]
        if later.size != 1:
            raise StudyError(f"{later.size} output crossings after the CK edge at {edge * 1e12:.1f} ps")
        lags.append(later[0] - edge)
    if not lags:
        raise StudyError("no CK edges in the study run")
    return float(np.mean(lags))


def mismatch(folder, header, netlist, lines, vdd, scale, offsets):
    """Even-minus-odd UI mismatch (s) that the sel2 adds, averaged over both data directions."""
    cell = variant(lines, scale, offsets)
    total = 0.0
    for a_high in (True, False):
        after = delays(folder, deck(header, netlist, cell, vdd, a_high, "study.dat"))
        total += after["falling"] - after["rising"]
    return total, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--scales", type=float, nargs="*", default=[1, 2, 4])
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        raise StudyError("give --header and --netlist, or run under signoff")
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    text = header.read_text()
    vdd = float(re.search(r"^\.param vdd=([\d.eE+-]+)", text, re.M).group(1))
    sigma_fin = float(re.search(r"^\.param vt_sigma_fin=([\d.eE+-]+)", text, re.M).group(1))
    lines = read_sel2(netlist.read_text())
    print(f"study: vdd {vdd} V, vt_sigma_fin {sigma_fin * 1e3:.1f} mV", flush=True)

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
        (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")

        # One sigma on each device in turn; the sum of squares gives the sigma of the mismatch
        for scale in args.scales:
            nominal, after = mismatch(folder, header, netlist, lines, vdd, scale, {})
            squares = 0.0
            rows = []
            for name, fins in devices(lines):
                if BRANCH.match(name + " "):
                    fins = scaled(fins, scale)
                sigma = sigma_fin / math.sqrt(fins)
                shifted, _ = mismatch(folder, header, netlist, lines, vdd, scale, {name: sigma})
                rows.append((name, fins, sigma, shifted - nominal))
                squares += (shifted - nominal) ** 2
            for name, fins, sigma, change in rows:
                print(f"study: scale {scale:g}: {name} {fins} fins, {sigma * 1e3:.1f} mV: "
                      f"{change * 1e12:+.3f} ps", flush=True)
            gates = clock_fins(variant(lines, scale, {}).splitlines())
            print(f"study: scale {scale:g}: CK-to-output delay {after['rising'] * 1e12:.2f} ps, "
                  f"nominal mismatch {nominal * 1e12:+.3f} ps, sigma {math.sqrt(squares) * 1e12:.3f} ps, "
                  f"clock gate fins {gates['CK']} on CK and {gates['CKB']} on CKB", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, OSError, ValueError) as error:
        print(f"study: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
