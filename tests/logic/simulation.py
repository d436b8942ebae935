"""Icarus runs of the logic through cocotb"""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"


def rtl_sources(rtl):
    """The RTL files of a folder, in a fixed order."""
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise FileNotFoundError(f"no SystemVerilog in {rtl}")
    return sources


def reach_limits(rtl=RTL):
    """REACH_LOW and REACH_HIGH, the band search's limits on its fourth count, from the sequencer's source."""
    path = Path(rtl) / "sequencer.sv"
    text = path.read_text()
    limits = []
    for name in ("REACH_LOW", "REACH_HIGH"):
        found = re.findall(rf"^\s*localparam\s+logic\s*\[7:0\]\s*{name}\s*=\s*(\S+?)\s*;", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} definitions of {name}, expected one")
        value = re.fullmatch(r"8'd(\d+)", found[0])
        if not value or int(value.group(1)) > 255:
            raise ValueError(f"{path}: {name} = {found[0]} is not an 8-bit decimal")
        limits.append(int(value.group(1)))
    if not limits[0] < 64 < limits[1]:
        raise ValueError(f"{path}: limits {limits[0]} and {limits[1]} do not lie either side of the target 64")
    return tuple(limits)


def patched_rtl(patch, folder):
    """Copy the RTL into folder and apply a patch to the copy."""
    copy = Path(folder) / "rtl"
    shutil.copytree(RTL, copy)
    subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(Path(patch).resolve())],
                   check=True)
    return copy


class Simulation:
    """One Icarus build of the RTL under a top level, run case by case through cocotb."""

    def __init__(self, toplevel, folder, rtl=RTL):
        from cocotb_tools.runner import get_runner

        self.toplevel = toplevel
        self.folder = Path(folder)
        self.runner = get_runner("icarus")
        self.runner.build(sources=rtl_sources(rtl), hdl_toplevel=toplevel, build_dir=self.folder,
                          timescale=("1ns", "1fs"), always=True, log_file=self.folder / "build.log")

    def run(self, test_module, testcase=None, extra_env=None, log_name="simulation.log"):
        """Run the cases of a module; returns each case's name and whether it passed."""
        environment = {"PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
        environment.update(extra_env or {})
        results = self.runner.test(test_module=test_module, hdl_toplevel=self.toplevel, build_dir=self.folder,
                                   test_dir=self.folder, testcase=testcase, extra_env=environment,
                                   log_file=self.folder / log_name)
        outcomes = []
        for case in ElementTree.parse(results).getroot().iter("testcase"):
            failed = case.find("failure") is not None or case.find("error") is not None
            outcomes.append((case.get("name"), not failed))
        return outcomes


def run_cocotb(toplevel, test_module, rtl=RTL, extra_env=None):
    """Build and run every case of one cocotb module in a scratch folder."""
    with tempfile.TemporaryDirectory(prefix="eggtap_logic_") as scratch:
        return Simulation(toplevel, scratch, rtl).run(test_module, extra_env=extra_env)
