#!/usr/bin/env python3
"""Ring phase spacing and range runs"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from eggtap import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK / "sky130A/libs.tech/combined/sky130.lib.spice"
STANDARD_CELLS = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\n"

CORNERS = {
    "typical": ("tt", "nom", 1.8, 27, 0.750),
    "slow": ("ss", "high", 1.71, 125, 0.715),
    "fast": ("ff", "low", 1.89, -40, 0.819),
}
KICK = [0.889, 0.839, 0.722, 0.606, 0.556, 0.606, 0.722, 0.839]
PLACES = {"ring": "ring nodes", "first": "first-stage outputs", "final": "phase buffer outputs"}


def section(name):
    """Cards of one section of the kit's library, with whole paths."""
    text = LIBRARY.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    lines = []
    for line in body.split("\n"):
        words = line.split()
        if line.startswith(".include "):
            lines.append(f".include {LIBRARY.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def models(corner, seed):
    """Model cards for a corner; a seed draws one mismatch sample at typical."""
    process, passive, _, _, _ = CORNERS[corner]
    lines = section(process + ("_mm" if seed else ""))
    if passive != "nom":
        text = "\n".join(lines).replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        lines = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}").split("\n")
    lines.append(f".option seed={seed or 1}")
    return lines


def flip_flop():
    """The kit's dfxtp_2 netlist."""
    text = STANDARD_CELLS.read_text()
    return re.search(r"^\.subckt sky130_fd_sc_hd__dfxtp_2 .*?^\.ends", text, re.S | re.M | re.I)[0]


def deck(corner, seed, vctl, band, stop, step, output, loads=True, ring=None):
    """Ring, replica bias, phase buffers and the chip's phase loads at one forced vctl."""
    _, _, vdd, temp, _ = CORNERS[corner]
    lines = ["* Ring phase run", *models(corner, seed), f".temp {temp}",
             f".include {ring or ROOT / 'spice/ring.spice'}", f".include {ROOT / 'spice/replica_bias.spice'}",
             f".include {ROOT / 'spice/phase_buffer.spice'}", flip_flop(), ".options method=trap",
             "", "* supplies, split by block",
             f"vddr vddr 0 {vdd}", f"vddb vddb 0 {vdd}", f"vddl vddl 0 {vdd}",
             "", "* control and band through 1 kOhm",
             f"vc vcs 0 {vctl}", "rc vcs vctl 1k"]
    for bit in range(3):
        level = vdd if band >> bit & 1 else 0
        lines += [f"vb{bit} b{bit}s 0 {level}", f"rb{bit} b{bit}s band{bit} 1k"]
    lines += ["", "* device under test", "xrep vctl vbn vddb 0 replica_bias",
              "xosc vctl vbn band2 band1 band0 " + " ".join(f"ph{k}" for k in range(8)) + " vddr 0 ring"]
    if loads:
        lines += ["", "* phase buffers at trim code 0"]
        ports = re.search(r"^\.subckt phase_buffer (.*)$", (ROOT / "spice/phase_buffer.spice").read_text(), re.M)[1].split()
        for pair in range(4):
            nets = {"in_p": f"ph{pair}", "in_n": f"ph{pair + 4}", "out_p": f"phase{pair}",
                    "out_n": f"phase{pair + 4}", "vdd": "vddl", "vss": "0", "ibias": f"ibias{pair}"}
            lines.append(f"xpb{pair} " + " ".join(nets.get(port, "0") for port in ports) + " phase_buffer")
            if "ibias" in ports:
                lines.append(f"ib{pair} vddl ibias{pair} 5u")
        lines += ["", "* four sampler clocks, wire and a divider input on every phase",
                  ".subckt chip_load clk vdd vss"]
        lines += [f"xff{k} clk vss vss vss vdd vdd q{k} sky130_fd_sc_hd__dfxtp_2" for k in range(4)]
        lines += ["cwire clk vss 50f",
                  "xmdn d clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
                  "xmdp d clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  "xmen e d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  "xmep e d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  ".ends chip_load"]
        lines += [f"xload{k} phase{k} vddl 0 chip_load" for k in range(8)]
        saved = [f"v(phase{k})" for k in range(8)]
    else:
        lines += ["", "* phase buffer input stand-ins"]
        for k in range(8):
            lines += [f"xin{k}p pin{k} ph{k} vddl vddl sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78",
                      f"xin{k}n pin{k} ph{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.615 l=0.15 ad=0.1783 as=0.1783 pd=1.81 ps=1.81"]
        saved = []
    saved = [f"v(xosc.n{k})" for k in range(8)] + [f"v(ph{k})" for k in range(8)] + saved
    kick = " ".join(f"v(xosc.n{k})={share * vdd:.4f}" for k, share in enumerate(KICK))
    lines += ["", "* kick all eight nodes as one snapshot", f".ic {kick}", "",
              ".control", "set wr_singlescale", "set wr_vecnames", "option klu",
              f"tran 2p {stop} 0 {step}",
              f"wrdata {output} " + " ".join(saved) + " i(vddr) i(vddb) i(vddl)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, text):
    """Run one deck in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text(errors="replace")
    if result.returncode or re.search(r"timestep too small|singular matrix|aborted", log, re.I):
        raise RuntimeError(f"ngspice failed in {folder}")
    return folder / "wave.txt"


def rising(table, name, complement, start, threshold):
    """Rising crossings after start, single-ended or against a complement."""
    signal = table[name] - (table[complement] if complement else threshold)
    edges = waveform.rising_edges(table["time"], signal, 0.0)
    return edges[edges > start]


def intervals(table, place, start, vdd):
    """Mean of each of the eight intervals, the period, and a check that the edges interleave."""
    if place == "ring":
        trains = [rising(table, f"v(xosc.n{k})", f"v(xosc.n{(k + 4) % 8})", start, 0) for k in range(8)]
    else:
        prefix = "ph" if place == "first" else "phase"
        trains = [rising(table, f"v({prefix}{k})", None, start, vdd / 2) for k in range(8)]
    first = trains[0]
    count = min(len(train) for train in trains) - 2
    if count < 3:
        raise waveform.MeasurementError(f"{place}: too few edges")
    rows = []
    for cycle in range(count):
        times = [first[cycle]]
        for train in trains[1:]:
            later = train[train > times[-1]]
            times.append(later[0])
        later = first[first > times[-1]]
        times.append(later[0])
        rows.append(np.diff(times))
    rows = np.array(rows)
    if np.any(rows <= 0) or np.any(rows.sum(axis=1) > 1.5 * np.median(rows.sum(axis=1))):
        raise waveform.MeasurementError(f"{place}: edges out of order")
    period = float(np.mean(rows.sum(axis=1)))
    return rows.mean(axis=0), period


def measure(path, start, vdd, places):
    """Interval errors in ps at each place, the frequency and the supply currents."""
    names = [f"v(xosc.n{k})" for k in range(8)] + [f"v(ph{k})" for k in range(8)]
    if "final" in places:
        names += [f"v(phase{k})" for k in range(8)]
    table = waveform.read_table(path, names + ["i(vddr)", "i(vddb)", "i(vddl)"])
    result = {}
    for place in places:
        mean, period = intervals(table, place, start, vdd)
        result[place] = (mean - period / 8) * 1e12
        result["period"] = period
    edges = rising(table, "v(xosc.n0)", "v(xosc.n4)", start, 0)
    inside = (table["time"] >= edges[0]) & (table["time"] <= edges[-1])
    for supply in ("vddr", "vddb", "vddl"):
        current = -np.trapezoid(table[f"i({supply})"][inside], table["time"][inside]) / (edges[-1] - edges[0])
        result[supply] = current * 1e3
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["phases", "range"])
    parser.add_argument("--tag", required=True)
    parser.add_argument("--corner", default="typical", choices=list(CORNERS))
    parser.add_argument("--seeds", default="1-10", help="first-last; 0 runs the tt models without mismatch")
    parser.add_argument("--vctl", type=float, nargs="+", default=[0.75],
                        help="vctl for phases; offsets from vmid for range (default -0.3, 0, 0.3)")
    parser.add_argument("--band", type=int, default=2)
    parser.add_argument("--stop", type=float, default=24e-9)
    parser.add_argument("--start", type=float, default=12e-9)
    parser.add_argument("--step", default="25p")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--bands", type=int, nargs="+", default=list(range(8)), help="bands for range")
    parser.add_argument("--ring", type=Path, help="ring netlist in place of the cell's own")
    parser.add_argument("--light", action="store_true", help="phase buffers replaced by their input devices")
    arguments = parser.parse_args()
    vdd, vmid = CORNERS[arguments.corner][2], CORNERS[arguments.corner][4]
    base = ROOT / "build" / "ring" / arguments.tag

    # build the list of runs
    jobs = []
    if arguments.mode == "phases":
        low, _, high = arguments.seeds.partition("-")
        seeds = range(int(low), int(high or low) + 1)
        for seed in seeds:
            name = f"seed{seed}"
            jobs.append((name, deck(arguments.corner, seed, arguments.vctl[0], arguments.band, arguments.stop,
                                    arguments.step, "wave.txt", not arguments.light, arguments.ring and arguments.ring.resolve())))
    else:
        offsets = arguments.vctl if arguments.vctl != [0.75] else [-0.3, 0.0, 0.3]
        for band in arguments.bands:
            for offset in offsets:
                name = f"band{band}_{offset:+.2f}"
                jobs.append((name, deck(arguments.corner, 0, vmid + offset, band, arguments.stop, arguments.step,
                                        "wave.txt", False, arguments.ring and arguments.ring.resolve())))
    print(f"ring_phases: {len(jobs)} runs in {base}, {arguments.jobs} at once", flush=True)

    # run them
    def one(job):
        name, text = job
        path = run(base / name, text)
        places = ["ring", "first"] + ([] if arguments.light or arguments.mode == "range" else ["final"])
        try:
            result = measure(path, arguments.start, vdd, places)
        except waveform.MeasurementError as error:
            print(f"ring_phases: {name}: {error}", flush=True)
            return name, None
        print(f"ring_phases: {name} done, f = {1e-6 / result['period']:.1f} MHz", flush=True)
        return name, result

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(one, jobs))

    # report
    if arguments.mode == "range":
        for name, result in results:
            f = float("nan") if result is None else 1e-6 / result["period"]
            print(f"{name} f_mhz = {f:.1f}")
        return 0
    places = [place for place in PLACES if results[0][1] is not None and place in results[0][1]]
    for name, result in results:
        if result is None:
            continue
        print(f"{name}: f {1e-6 / result['period']:.2f} MHz, ring {result['vddr']:.3f} mA, "
              f"replica {result['vddb']:.3f} mA, buffers and loads {result['vddl']:.3f} mA")
        for place in places:
            print(f"  {place:6s} " + " ".join(f"{value:+6.2f}" for value in result[place]))
    good = [result for _, result in results if result is not None]
    for place in places:
        errors = np.concatenate([result[place] for result in good])
        print(f"{place}_rms_ps = {np.sqrt(np.mean(errors ** 2)):.3f}")
        print(f"{place}_worst_ps = {np.max(np.abs(errors)):.3f}")
    print(f"samples = {len(good)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
