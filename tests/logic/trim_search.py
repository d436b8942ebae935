"""Run the RTL's trim search on measured trim curves and write the final codes"""

import argparse
import json
import sys
import tempfile
from pathlib import Path

from tests.logic.detector import InputError, load_case
from tests.logic.simulation import RTL, run_cocotb


def search(input_path, output_path, rtl=RTL):
    """Run the search in Icarus; returns the result written to output_path."""
    load_case(input_path)
    with tempfile.TemporaryDirectory(prefix="eggtap_trim_") as scratch:
        result_path = Path(scratch) / "result.json"
        outcomes = run_cocotb("trim_search", "tests.logic.trim_cocotb", rtl=rtl, extra_env={
            "EGGTAP_TRIM_INPUT": str(Path(input_path).resolve()),
            "EGGTAP_TRIM_OUTPUT": str(result_path),
        })
        if not outcomes or not all(passed for _, passed in outcomes) or not result_path.exists():
            raise RuntimeError("the trim search did not finish in Icarus")
        result = json.loads(result_path.read_text())
    Path(output_path).write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("input", help="trim curves, trip offsets and step response (JSON)")
    parser.add_argument("output", help="final codes and trial sequence (JSON)")
    parser.add_argument("--rtl", default=str(RTL), help="folder of the RTL to run")
    arguments = parser.parse_args(argv)
    try:
        result = search(arguments.input, arguments.output, rtl=arguments.rtl)
    except InputError as error:
        print(f"trim_search: bad input: {error}", file=sys.stderr)
        return 2
    except (RuntimeError, FileNotFoundError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    for index, pair in enumerate(result["pairs"]):
        print(f"trim_search: pair {index}: balance {pair['balance']:+d} common {pair['common']:+d}"
              f" difference {pair['pair_difference_pct']:+.3f}% duty {pair['phase_duty_pct']:.3f}%")
    print(f"trim_search: trim_fail = {int(result['trim_fail'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
