#!/usr/bin/env python3
"""Sampler clock load against the full flip-flops"""

import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eggtap import deck, loads, ngspice, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD_S = 1.25e-9
STOP_S = 12e-9
MEASURE_FROM_S = 6e-9
DELAY_LIMIT_S = 0.5e-12
EDGE_LIMIT = 0.02
SAVED = ["v(in_p_full)", "v(out_p_full)", "v(in_p_clock)", "v(out_p_clock)"]
LEVEL_NETS = [net for net, level in loads.SAMPLER_LEVELS.items() if level is not None]


def pair(samplers, vdd):
    """One phase buffer driven at 800 MHz, its outputs loaded as in the chip with one kind of sampler load."""
    nets = {"in_p": f"in_p_{samplers}", "in_n": f"in_n_{samplers}", "out_p": f"out_p_{samplers}",
            "out_n": f"out_n_{samplers}", "ibias": f"ibias_{samplers}", "vdd": "vdd", "vss": "vss"}
    nets.update({f"trim{bit}": "vss" for bit in range(5)})
    nets.update({f"common{bit}": "vss" for bit in range(5)})
    nets.update({"trim_half": "vss", "common_half": "vss"})
    lines = [f"* phase buffer with {samplers} sampler loads",
             f"vin_{samplers} src_{samplers} 0 pulse(0 {vdd} 1n 60p 60p {PERIOD_S / 2 - 60e-12:.4e} {PERIOD_S:.4e})",
             f"xdrive_p_{samplers} src_{samplers} vss vss vdd vdd in_n_{samplers} sky130_fd_sc_hd__inv_2",
             f"xdrive_n_{samplers} in_n_{samplers} vss vss vdd vdd in_p_{samplers} sky130_fd_sc_hd__inv_2",
             deck.instance("phase_buffer", f"xpair_{samplers}", nets)]
    if "ibias" in deck.ports("phase_buffer"):
        lines.append(f"ibias_{samplers} vdd ibias_{samplers} 10u")
    for output in (f"out_p_{samplers}", f"out_n_{samplers}"):
        if samplers == "full":
            lines += [f"xs_{output}_{lane} {output} vss vss vss vdd_lanes vdd_lanes q_{output}_{lane} {loads.SAMPLER}"
                      for lane in range(deck.SAMPLERS_PER_PHASE)]
        else:
            lines.append(deck.sampler_load(f"xs_{output}", output))
        lines.append(f"xdivider_input_{output} {output} vdd vss divider_input")
        lines.append(f"cwire_{output} {output} 0 {deck.PHASE_WIRE_F}")
    return lines


def edge_figures(table, samplers, vdd):
    """Mean rising and falling delay from in_p to out_p, and mean 20-80% rise and fall time of out_p."""
    time = table["time"]
    source, output = table[f"v(in_p_{samplers})"], table[f"v(out_p_{samplers})"]
    figures = {}
    for sense, edges in (("rise", waveform.rising_edges), ("fall", waveform.falling_edges)):
        inputs = edges(time, source, vdd / 2)
        outputs = edges(time, output, vdd / 2)
        inputs = inputs[inputs > MEASURE_FROM_S]
        delays = [outputs[outputs > edge][0] - edge for edge in inputs if np.any(outputs > edge)]
        if len(delays) < 3:
            raise waveform.MeasurementError(f"{samplers}: {len(delays)} {sense} delays")
        low = edges(time, output, 0.2 * vdd if sense == "rise" else 0.8 * vdd)
        high = edges(time, output, 0.8 * vdd if sense == "rise" else 0.2 * vdd)
        low = low[low > MEASURE_FROM_S]
        spans = [high[high > edge][0] - edge for edge in low if np.any(high > edge)]
        if len(spans) < 3:
            raise waveform.MeasurementError(f"{samplers}: {len(spans)} {sense} edges")
        figures[f"delay_{sense}"] = float(np.mean(delays))
        figures[f"edge_{sense}"] = float(np.mean(spans))
    return figures


def main():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = ROOT / "build" / "sampler_load"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = 1.8
    # the cells that the bench loads are read from
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text()
                             for cell in ("duty_detector", "phase_buffer")))
    corner = SimpleNamespace(folder=folder, standard_cells=pdk / ngspice.STANDARD_CELLS, netlist=cells)
    print("check_sampler_load: phase buffer at 800 MHz, tt, 1.8 V, 27 C", flush=True)

    # write the deck with both loads side by side
    cells = [line for line in corner.standard_cells.read_text().split(".ends") if any(
        f".subckt {name} " in line for name in ngspice.BENCH_CELLS)]
    (folder / "kit_cells.spice").write_text("".join(cell + ".ends\n" for cell in cells))
    text = ["EGGTAP sampler clock load check",
            f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
            ".temp 27",
            f".include {folder / 'kit_cells.spice'}",
            f".include {deck.bench_loads(corner)}",
            f".include {ROOT / 'spice' / 'phase_buffer.spice'}",
            f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vlanes vdd_lanes 0 {vdd}", ""]
    text += pair("full", vdd) + pair("clock", vdd)
    text += [".save " + " ".join(SAVED + [f"v(xs_out_p_full_0.{net})" for net in LEVEL_NETS]),
             ".options method=trap klu",
             f".tran 0.5p {STOP_S} 0 2p",
             ".control", "run"]
    text += [f"meas tran level_{index} avg v(xs_out_p_full_0.{net}) from={MEASURE_FROM_S} to={STOP_S}"
             for index, net in enumerate(LEVEL_NETS)]
    text += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9", "wrdata sampler_load.txt " + " ".join(SAVED),
             ".endc", ".end"]
    log, cpu = ngspice.run("\n".join(text) + "\n", folder, "sampler_load")
    print(f"check_sampler_load: ngspice took {cpu:.0f} s of CPU", flush=True)

    # check the static levels that the load ties to
    failures = 0
    for index, net in enumerate(LEVEL_NETS):
        volts = ngspice.figure(log, f"level_{index}")
        expected = loads.SAMPLER_LEVELS[net]
        good = abs(volts - expected * vdd) < 0.1 * vdd
        failures += not good
        print(f"check_sampler_load: {net} averages {volts:.3f} V, tied to {expected * vdd:.1f} V"
              + ("" if good else " (wrong level)"))

    # compare delays and edge rates
    table = waveform.read_table(folder / "sampler_load.txt", SAVED)
    full = edge_figures(table, "full", vdd)
    clock = edge_figures(table, "clock", vdd)
    for sense in ("rise", "fall"):
        delay = clock[f"delay_{sense}"] - full[f"delay_{sense}"]
        edge = clock[f"edge_{sense}"] / full[f"edge_{sense}"] - 1
        good = abs(delay) <= DELAY_LIMIT_S and abs(edge) <= EDGE_LIMIT
        failures += not good
        print(f"check_sampler_load: {sense}: delay {full[f'delay_{sense}'] * 1e12:.2f} ps full, "
              f"{clock[f'delay_{sense}'] * 1e12:.2f} ps clock-input devices ({delay * 1e12:+.2f} ps); "
              f"20-80% edge {full[f'edge_{sense}'] * 1e12:.2f} ps and {clock[f'edge_{sense}'] * 1e12:.2f} ps "
              f"({100 * edge:+.2f}%)" + ("" if good else " (outside 0.5 ps or 2%)"))
        print(f"delay_difference_{sense}_ps = {delay * 1e12:.3f}")
        print(f"edge_difference_{sense}_pct = {100 * edge:.3f}")
    print(f"check_sampler_load: {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
