#!/usr/bin/env python3
"""Input-referred offset of the ring's first-stage buffers"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring_phases  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
COPIES = 2


def buffer_blocks(text):
    """Device lines of each first-stage buffer block, keyed by its pair."""
    blocks = {}
    for match in re.finditer(r"^\* phase (\d) and (\d) buffers\n(.*?)(?=^\s*$)", text, re.M | re.S):
        blocks[int(match[1])] = [line for line in match[3].splitlines() if line.startswith("X")]
    if len(blocks) != 4:
        raise RuntimeError(f"found {len(blocks)} buffer blocks in the ring, expected 4")
    return blocks


def deck(seed, common, span, points, vctl):
    """Each buffer block twice, its inputs swept differentially about a common level; offset is where oa meets ob."""
    blocks = buffer_blocks((ROOT / "spice/ring.spice").read_text())
    lines = ["* First-stage buffer offset", *ring_phases.models("typical", seed), ".temp 27",
             f".include {ROOT / 'spice/replica_bias.spice'}"]
    for pair, devices in blocks.items():
        lines += [f".subckt first_stage{pair} n{pair} n{pair + 4} ph{pair} ph{pair + 4} vbn vdd vss", *devices,
                  f".ends first_stage{pair}"]
    lines += ["", "* supplies and bias", "vdd vdd 0 1.8", f"vc vctl 0 {vctl}", "xrep vctl vbn vdd 0 replica_bias",
              "", "* differential input about the common level", "vd d 0 0",
              f"bp p 0 v={common} + v(d) / 2", f"bn q 0 v={common} - v(d) / 2"]
    saved = []
    for pair in blocks:
        for copy in range(COPIES):
            name = f"x{pair}_{copy}"
            lines.append(f"{name} p q o{pair}_{copy} r{pair}_{copy} vbn vdd 0 first_stage{pair}")
            saved += [f"v({name}.oa{pair})", f"v({name}.ob{pair})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vd {-span} {span} {2 * span / points}", "wrdata offset.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", [f"{pair}_{copy}" for pair in blocks for copy in range(COPIES)]


def crossing(x, y):
    """The x at which y crosses zero, linearly interpolated; one crossing is required."""
    index = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    if index.size != 1:
        raise RuntimeError(f"{index.size} crossings where one was expected")
    i = index[0]
    return x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", default="1-10")
    parser.add_argument("--common", type=float, default=1.25)
    parser.add_argument("--vctl", type=float, default=0.8)
    parser.add_argument("--span", type=float, default=0.06)
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    low, _, high = arguments.seeds.partition("-")
    seeds = range(int(low), int(high or low) + 1)
    base = ROOT / "build" / "ring" / "offset"
    print(f"ring_offset: {len(seeds)} seeds, {4 * COPIES} buffers each, common level {arguments.common} V", flush=True)

    # sweep every seed
    def one(seed):
        text, names = deck(seed, arguments.common, arguments.span, 600, arguments.vctl)
        folder = base / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(ring_phases.SPICEINIT)
        (folder / "run.sp").write_text(text)
        with open(folder / "run.log", "w") as log:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
        data = np.loadtxt(folder / "offset.txt", skiprows=1)
        sweep = data[:, 0]
        stage = [crossing(sweep, data[:, 1 + 2 * index] - data[:, 2 + 2 * index]) for index, _ in enumerate(names)]
        print(f"ring_offset: seed {seed} done", flush=True)
        return np.array(stage)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(one, seeds))

    # report
    stage = np.concatenate(results) * 1e3
    print(f"offset_mean_mv = {stage.mean():.3f}")
    print(f"offset_sigma_mv = {stage.std(ddof=1):.3f}")
    print(f"offset_worst_mv = {np.abs(stage).max():.3f}")
    print(f"stages = {stage.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
