"""Run the logic bench against the loop model and print its failures"""

import argparse
import concurrent.futures
import re
import sys
import tempfile
import threading
import time
from pathlib import Path

from tests.logic import reset
from tests.logic.simulation import RTL, Simulation

CASES = Path(__file__).with_name("loop_cocotb.py")
RELOCK = re.compile(r"relock at N = (\d+) from band (\d) to band (\d): (?:(\d+) reference cycles from the write to lock"
                    r"|no relock held in the (\d+) reference cycles from the write), "
                    r"(?:lock flag (\d+) cycles after the write|lock flag not raised)")
# the cases run in this many Icarus simulations at once, each on its own core
SHARDS = 4

# Known misses: printed, and left out of the failure count while they fail. One
# that passes counts as a failure until it is taken off this list.
LISTED_MISSES = {}


def case_names():
    """The bench's cases in the order of their file."""
    return re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)", CASES.read_text(), re.MULTILINE)


def relock_text(divide, band, new_band, cycles, measured, flag):
    """One line for a relock after a band change: cycles to lock or None, edges measured, and the lock flag's cycle."""
    text = f"relock at N = {divide} from band {band} to band {new_band}: "
    if cycles is None:
        text += f"no relock held in the {measured} reference cycles from the write, "
    else:
        text += f"{cycles} reference cycles from the write to lock, "
    return text + ("lock flag not raised" if flag is None else f"lock flag {flag} cycles after the write")


def relock_results(output):
    """Each relock line of the bench's output as (N, band, new band, cycles or None, lock flag cycle or None).

    A line that begins as a relock line but does not read as one raises ValueError.
    """
    results = []
    for line in output.splitlines():
        found = re.match(r"logic bench:\s+(relock\b.*?)\s*$", line)
        if not found:
            continue
        match = RELOCK.fullmatch(found.group(1))
        if not match:
            raise ValueError(f"unreadable relock line: {line!r}")
        divide, band, new_band, cycles, _, flag = match.groups()
        results.append((int(divide), int(band), int(new_band), None if cycles is None else int(cycles),
                        None if flag is None else int(flag)))
    return results


def report_progress(log, done):
    """Print each case's start, failed checks and result as the simulation log grows."""
    pattern = re.compile(r"running tests\.logic\.loop_cocotb\.(\w+)|(FAILED: .*)$|loop_cocotb\.(\w+) (passed|failed)"
                         r"|(relock at N = .*)$")
    with open(log) as handle:
        while True:
            line = handle.readline()
            if not line:
                if done.is_set():
                    return
                time.sleep(0.5)
                continue
            match = pattern.search(line)
            if not match:
                continue
            if match.group(1):
                print(f"logic bench: case {match.group(1)}", flush=True)
            elif match.group(2):
                print(f"logic bench:     {match.group(2).lower()}", flush=True)
            elif match.group(5):
                print(f"logic bench:     {match.group(5).rstrip()}", flush=True)
            else:
                print(f"logic bench:     {match.group(3)} {'pass' if match.group(4) == 'passed' else 'MISS'}", flush=True)


def run_shard(rtl, folder, cases, environment):
    """Build the RTL in folder and run some of the cases there, reporting as the log grows."""
    folder.mkdir(parents=True, exist_ok=True)
    simulation = Simulation("eggtap_logic", folder, rtl)
    log = folder / "simulation.log"
    log.write_text("")
    done = threading.Event()
    reporter = threading.Thread(target=report_progress, args=(log, done))
    reporter.start()
    try:
        return dict(simulation.run("tests.logic.loop_cocotb", testcase=cases, extra_env=environment))
    finally:
        done.set()
        reporter.join()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(RTL), help="folder of the RTL to run")
    parser.add_argument("--parameters", help="loop values as JSON (LoopParameters fields); nominal ones if left out")
    parser.add_argument("--case", action="append", help="run this case alone (may be repeated), without the reset test")
    parser.add_argument("--keep", help="folder to keep the build and the simulation logs in")
    arguments = parser.parse_args(argv)

    environment = {"EGGTAP_RTL": str(Path(arguments.rtl).resolve())}
    if arguments.parameters:
        environment["EGGTAP_LOOP_PARAMETERS"] = str(Path(arguments.parameters).resolve())
    if not arguments.case:
        print(f"logic bench: reset test in Icarus ({arguments.rtl})", flush=True)
        reset.run(arguments.rtl)

    cases = arguments.case or case_names()
    with tempfile.TemporaryDirectory(prefix="eggtap_bench_") as scratch:
        folder = Path(arguments.keep or scratch)
        print(f"logic bench: building the RTL in Icarus, logs in {folder}", flush=True)
        shards = [cases[index::SHARDS] for index in range(min(SHARDS, len(cases)))]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(shards)) as pool:
            futures = [pool.submit(run_shard, arguments.rtl, folder / f"shard{index}", shard, environment)
                       for index, shard in enumerate(shards)]
            outcomes = {}
            for future in futures:
                outcomes.update(future.result())

    failed = [name for name in cases if not outcomes.get(name, False)]
    print(f"logic bench: {len(cases) - len(failed)} of {len(cases)} cases pass")
    for name in cases:
        if name in LISTED_MISSES:
            result = "missed" if name in failed else "PASSES, take it off the list"
            print(f"logic bench: listed miss {name}: {result}: {LISTED_MISSES[name]}")
    failures = [name for name in failed if name not in LISTED_MISSES]
    failures += [name for name in cases if name in LISTED_MISSES and name not in failed]
    print(f"logic bench: failed cases: {', '.join(failures) if failures else 'none'}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
