#!/usr/bin/env python3
"""First-stage converters driven from ideal ring-node sines"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring_phases  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 1.25e-9
LOW, HIGH = 0.79, 1.8
STAGE = dict(pw=8, pl=0.5, tw=120, tl=0.5, dw=4, dl=0.35, xw=2.4)
VARIANTS = {
    "present": dict(STAGE, kind="inverter", nw=2, pw2=2, il=0.3, pmodel="pfet_01v8", tie=True),
    "lvt_inverter": dict(STAGE, kind="inverter", nw=2, pw2=2, il=0.35, pmodel="pfet_01v8_lvt", tie=False),
    "complementary": dict(STAGE, xw=3.2, kind="complementary", cn=2, cnt=4, cp=4, cpt=8, cl=0.35),
    "latch": dict(STAGE, kind="latch", qw=4, ql=0.3, uw=60, ul=0.5, kn=0.42, kl=0.3, kp=0.5),
}
GROUPS = {"pair": "XMA", "loads": "XML", "converter": ("XI", "XK", "XC", "XB"), "output": "XO"}


def fet(name, drain, gate, source, body, model, width, length, exact=False):
    """One kit transistor; exact drops its mismatch by a large mult, which the kit's models use only there."""
    area = round(width * 0.29, 4)
    perimeter = round(2 * width + 0.58, 2)
    line = (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    return line + (" mult=10000" if exact else "")


def stage(size, exact):
    """Pair on the ring nodes (np, nn) with oa falling as np rises, and its converter to php and phn."""
    def device(name, *rest):
        return fet(name, *rest, exact=name.startswith(exact))

    lines = [device("XMAa", "oa", "np", "s", "vss", "nfet_01v8", size["pw"], size["pl"]),
             device("XMAb", "ob", "nn", "s", "vss", "nfet_01v8", size["pw"], size["pl"]),
             device("XMAt", "s", "vbn", "vss", "vss", "nfet_01v8", size["tw"], size["tl"]),
             device("XMLda", "oa", "oa", "vdd", "vdd", "pfet_01v8_lvt", size["dw"], size["dl"]),
             device("XMLdb", "ob", "ob", "vdd", "vdd", "pfet_01v8_lvt", size["dw"], size["dl"]),
             device("XMLxa", "oa", "ob", "vdd", "vdd", "pfet_01v8_lvt", size["xw"], size["dl"]),
             device("XMLxb", "ob", "oa", "vdd", "vdd", "pfet_01v8_lvt", size["xw"], size["dl"])]

    # inverters on oa and ob, with or without a weak tie
    if size["kind"] == "inverter":
        lines += [device("XIxn", "x", "oa", "vss", "vss", "nfet_01v8", size["nw"], size["il"]),
                  device("XIxp", "x", "oa", "vdd", "vdd", size["pmodel"], size["pw2"], size["il"]),
                  device("XIyn", "y", "ob", "vss", "vss", "nfet_01v8", size["nw"], size["il"]),
                  device("XIyp", "y", "ob", "vdd", "vdd", size["pmodel"], size["pw2"], size["il"])]
        if size["tie"]:
            lines += [device("XKxn", "x", "y", "vss", "vss", "nfet_01v8", 0.42, 0.15),
                      device("XKxp", "x", "y", "vdd", "vdd", "pfet_01v8", 0.84, 0.15),
                      device("XKyn", "y", "x", "vss", "vss", "nfet_01v8", 0.42, 0.15),
                      device("XKyp", "y", "x", "vdd", "vdd", "pfet_01v8", 0.84, 0.15)]
        outputs = (("php", "y"), ("phn", "x"))

    # one self-biased complementary amplifier per phase
    elif size["kind"] == "complementary":
        outputs = []
        for tag, bias, switch, phase in (("x", "oa", "ob", "php"), ("y", "ob", "oa", "phn")):
            lines += [device(f"XC{tag}pt", f"p{tag}", f"b{tag}", "vdd", "vdd", "pfet_01v8_lvt", size["cpt"], size["cl"]),
                      device(f"XC{tag}nt", f"q{tag}", f"b{tag}", "vss", "vss", "nfet_01v8", size["cnt"], size["cl"]),
                      device(f"XC{tag}pa", f"b{tag}", bias, f"p{tag}", "vdd", "pfet_01v8_lvt", size["cp"], size["cl"]),
                      device(f"XC{tag}na", f"b{tag}", bias, f"q{tag}", "vss", "nfet_01v8", size["cn"], size["cl"]),
                      device(f"XC{tag}pb", f"u{tag}", switch, f"p{tag}", "vdd", "pfet_01v8_lvt", size["cp"], size["cl"]),
                      device(f"XC{tag}nb", f"u{tag}", switch, f"q{tag}", "vss", "nfet_01v8", size["cn"], size["cl"])]
            outputs.append((phase, f"u{tag}"))

    # second pair into a cross-coupled inverter pair
    else:
        lines += [device("XBa", "x", "oa", "r", "vss", "nfet_01v8", size["qw"], size["ql"]),
                  device("XBb", "y", "ob", "r", "vss", "nfet_01v8", size["qw"], size["ql"]),
                  device("XBt", "r", "vbn", "vss", "vss", "nfet_01v8", size["uw"], size["ul"]),
                  device("XKxn", "x", "y", "vss", "vss", "nfet_01v8", size["kn"], size["kl"]),
                  device("XKyn", "y", "x", "vss", "vss", "nfet_01v8", size["kn"], size["kl"]),
                  device("XKxp", "x", "y", "vdd", "vdd", "pfet_01v8_lvt", size["kp"], 0.35),
                  device("XKyp", "y", "x", "vdd", "vdd", "pfet_01v8_lvt", size["kp"], 0.35)]
        outputs = (("php", "y"), ("phn", "x"))

    # output inverters into the phase buffer input
    for phase, node in outputs:
        lines += [device(f"XO{phase}n", phase, node, "vss", "vss", "nfet_01v8", 1, 0.15),
                  device(f"XO{phase}p", phase, node, "vdd", "vdd", "pfet_01v8", 2, 0.15)]
    return lines


def deck(size, seed, exact):
    """Four stages on sines 1/8 period apart, each phase into a phase buffer input stand-in."""
    middle, amplitude = (LOW + HIGH) / 2, (HIGH - LOW) / 2
    lines = ["* First-stage converter run", *ring_phases.models("typical", seed), ".temp 27",
             f".include {ROOT / 'spice/replica_bias.spice'}",
             ".subckt first_stage np nn php phn vbn vdd vss", *stage(size, exact),
             "CWp php vss 5f", "CWn phn vss 5f", ".ends first_stage",
             "", "* supply and bias", "vdd vdd 0 1.8", f"vc vctl 0 {LOW}", "xrep vctl vbn vdd 0 replica_bias"]
    for pair in range(4):
        delay = pair * PERIOD / 8 + 1e-9
        lines += [f"vp{pair} p{pair} 0 sin({middle} {amplitude} {1 / PERIOD} {delay})",
                  f"vn{pair} q{pair} 0 sin({middle} {-amplitude} {1 / PERIOD} {delay})",
                  f"x{pair} p{pair} q{pair} o{pair} o{pair + 4} vbn vdd 0 first_stage"]
        for phase in (pair, pair + 4):
            lines += [fet(f"xin{phase}p", f"i{phase}", f"o{phase}", "vdd", "vdd", "pfet_01v8", 1.6, 0.15),
                      fet(f"xin{phase}n", f"i{phase}", f"o{phase}", "0", "0", "nfet_01v8", 0.615, 0.15)]
    saved = [f"v(o{phase})" for phase in range(8)] + [f"v(x{pair}.{node})" for pair in range(4) for node in ("oa", "ob")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option klu", "tran 1p 9n 0 5p",
              "wrdata wave.txt " + " ".join(saved) + " i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delays(time, signals, start):
    """Mean delay of each rising crossing after its ideal input crossing, modulo the period."""
    result = []
    for phase, signal in enumerate(signals):
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
        edges = time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])
        edges = edges[edges > start]
        ideal = (phase % 4) * PERIOD / 8 + 1e-9 + (PERIOD / 2 if phase >= 4 else 0)
        result.append(np.mean((edges - ideal) % PERIOD))
    return np.array(result)


def measure(path):
    """Phase delays, oa-ob crossing delays, and the supply current."""
    data = np.loadtxt(path, skiprows=1)
    time = data[:, 0]
    phases = delays(time, [data[:, 1 + phase] - 0.9 for phase in range(8)], 4e-9)
    crossings = []
    for phase in range(8):
        pair = phase % 4
        difference = data[:, 10 + 2 * pair] - data[:, 9 + 2 * pair]
        crossings.append(difference if phase < 4 else -difference)
    inside = time > 4e-9
    current = -np.trapezoid(data[inside, 17], time[inside]) / (time[inside][-1] - time[inside][0])
    return phases, delays(time, crossings, 4e-9), current


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variant", choices=list(VARIANTS))
    parser.add_argument("--seeds", default="1-10")
    parser.add_argument("--exact", choices=list(GROUPS), help="device group run without mismatch")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    low, _, high = arguments.seeds.partition("-")
    seeds = range(int(low), int(high or low) + 1)
    exact = GROUPS[arguments.exact] if arguments.exact else ("none",)
    exact = exact if isinstance(exact, tuple) else (exact,)
    tag = arguments.variant + (f"_{arguments.exact}" if arguments.exact else "")
    base = ROOT / "build" / "ring" / "converter" / tag
    print(f"ring_converter: {tag}, {len(seeds)} seeds in {base}", flush=True)

    # run every seed
    def one(seed):
        folder = base / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(ring_phases.SPICEINIT)
        (folder / "run.sp").write_text(deck(VARIANTS[arguments.variant], seed, exact))
        with open(folder / "run.log", "w") as log:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
        print(f"ring_converter: seed {seed} done", flush=True)
        return measure(folder / "wave.txt")

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(one, seeds))

    # spread within each seed, so a shift common to the seed drops out
    phases = np.array([result[0] for result in results]) * 1e12
    crossings = np.array([result[1] for result in results]) * 1e12
    intervals = np.diff(np.concatenate([phases, phases[:, :1]], axis=1), axis=1)
    intervals -= intervals.mean(axis=1, keepdims=True)
    print(f"delay_mean_ps = {phases.mean():.1f}")
    print(f"phase_sigma_ps = {(phases - phases.mean(axis=1, keepdims=True)).std():.3f}")
    print(f"crossing_sigma_ps = {(crossings - crossings.mean(axis=1, keepdims=True)).std():.3f}")
    print(f"interval_rms_ps = {np.sqrt(np.mean(intervals ** 2)):.3f}")
    print(f"interval_worst_ps = {np.abs(intervals).max():.3f}")
    print(f"supply_ma = {np.mean([result[2] for result in results]) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
