"""Reset test of the logic in Icarus"""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from tests.logic.simulation import RTL, rtl_sources

TESTBENCH = Path(__file__).with_name("reset_tb.sv")


def run(rtl=RTL):
    """Compile and run the reset test; returns the number of unknown output samples."""
    with tempfile.TemporaryDirectory(prefix="eggtap_reset_") as scratch:
        image = Path(scratch) / "reset_tb.vvp"
        sources = [str(path) for path in rtl_sources(rtl)] + [str(TESTBENCH)]
        subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *sources], check=True)
        output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    print(output, end="", flush=True)
    found = re.findall(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError("the reset test printed no count of unknown outputs")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(RTL), help="folder of the RTL to run")
    arguments = parser.parse_args(argv)
    return 1 if run(arguments.rtl) else 0


if __name__ == "__main__":
    sys.exit(main())
