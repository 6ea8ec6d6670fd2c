"""Builds the RTL under Icarus Verilog and runs cocotb cases on it."""

import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
BENCH = RTL / "bench"
SOURCES = ["cdr_package.sv", "demux_2to1.sv", "phase_vote.sv", "loop_filter.sv", "phase_code.sv",
           "sequencer.sv", "prbs.sv", "registers.sv", "cdr_logic.sv"]
TIMESCALE = ("1ns", "1ps")


class SimulationError(RuntimeError):
    pass


def simulate(toplevel, module, sources, folder, environment, testcase=None):
    """Build one toplevel in folder, run a cocotb module on it, return (case, passed) pairs."""
    from cocotb_tools.runner import get_runner

    # the runner hands its own sys.path to the simulator's Python
    for path in (str(BENCH), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    build = folder / f"build_{toplevel}"
    runner.build(sources=[RTL / name for name in sources], hdl_toplevel=toplevel,
                 build_dir=build, timescale=TIMESCALE, always=True,
                 log_file=folder / f"build_{toplevel}.log")
    xml = folder / f"results_{module}.xml"
    if xml.exists():
        xml.unlink()
    runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=build, test_dir=folder,
                timescale=TIMESCALE, extra_env=environment, results_xml=str(xml),
                testcase=testcase, seed=1, log_file=folder / f"test_{module}.log")
    return read_results(xml)


def read_results(xml):
    if not xml.exists():
        raise SimulationError(f"the simulation wrote no results ({xml.name})")
    cases = []
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    if not cases:
        raise SimulationError(f"{xml.name} holds no cases")
    return cases
