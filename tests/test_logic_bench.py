"""Known answers for the logic bench's own helpers."""

import re
import sys
from pathlib import Path
from xml.etree.ElementTree import ParseError

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl" / "bench"))

import harness  # noqa: E402
from icarus import SimulationError, read_results  # noqa: E402


@pytest.mark.parametrize("code, lines", [
    (0, (0, 0, 0x0000_0000)),
    (1, (0, 0, 0x0000_0001)),
    (31, (0, 0, 0x7FFF_FFFF)),
    (32, (1, 0, 0xFFFF_FFFF)),
    (33, (1, 0, 0xFFFF_FFFE)),
    (63, (1, 0, 0x8000_0000)),
    (64, (1, 1, 0x0000_0000)),
    (95, (1, 1, 0x7FFF_FFFF)),
    (96, (0, 1, 0xFFFF_FFFF)),
    (127, (0, 1, 0x8000_0000)),
])
def test_code_table(code, lines):
    assert harness.expected_lines(code) == lines
    assert harness.decode_lines(*lines) == code


def test_every_code_round_trips():
    assert [harness.decode_lines(*harness.expected_lines(code)) for code in range(128)] == list(range(128))


def test_lines_that_are_no_code():
    assert harness.decode_lines(0, 0, 0x0000_0002) is None      # a hole in the thermometer
    assert harness.decode_lines(1, 0, 0x0000_0000) is None      # odd quadrant with every cell on I
    assert harness.decode_lines(0, 1, 0x0000_0001) is None      # cells counted from the wrong end


def test_signs_are_not_swapped():
    # the same cells under swapped sign lines stand for codes half a turn apart
    assert harness.decode_lines(1, 0, 0xFFFF_FFFE) == 33
    assert harness.decode_lines(0, 1, 0xFFFF_FFFE) == 97


def test_frequency_for_an_offset():
    assert harness.ppm_steps(100.0) == pytest.approx(-0.8192)
    assert harness.ppm_steps(-100.0) == pytest.approx(0.8192)


def write(folder, text):
    path = folder / "results.xml"
    path.write_text(text)
    return path


def test_results_name_each_case(tmp_path):
    xml = write(tmp_path, """<testsuites><testsuite name="all">
        <testcase name="first" classname="m"/>
        <testcase name="second" classname="m"><failure message="x"/></testcase>
        <testcase name="third" classname="m"><error message="y"/></testcase>
        </testsuite></testsuites>""")
    assert read_results(xml) == [("first", True), ("second", False), ("third", False)]


def test_results_missing(tmp_path):
    with pytest.raises(SimulationError):
        read_results(tmp_path / "results.xml")


def test_results_without_cases(tmp_path):
    with pytest.raises(SimulationError):
        read_results(write(tmp_path, "<testsuites><testsuite name='all'/></testsuites>"))


def test_results_garbled(tmp_path):
    with pytest.raises(ParseError):
        read_results(write(tmp_path, "<testsuites><testsuite name='all'><testcase"))


def test_case_names_read_every_cocotb_case(tmp_path):
    import run
    module = tmp_path / "test_x.py"
    module.write_text("import cocotb\n\n@cocotb.test()\nasync def first(dut):\n    pass\n\n"
                      "async def helper(dut):\n    pass\n\n@cocotb.test()\nasync def second(dut):\n    pass\n")
    assert run.case_names(module) == ["first", "second"]
    module.write_text("async def helper(dut):\n    pass\n")
    with pytest.raises(RuntimeError):
        run.case_names(module)


def test_groups_deal_every_case_once_longest_first(monkeypatch):
    import run
    monkeypatch.setattr(run, "SECONDS", {"a": 80, "b": 70, "c": 60, "d": 50, "e": 40})
    dealt = run.groups(["e", "d", "c", "b", "a", "f", "g"], count=3)
    assert sorted(name for group in dealt for name in group) == ["a", "b", "c", "d", "e", "f", "g"]
    assert [group[0] for group in dealt] == ["a", "b", "c"]
    assert dealt[2][:2] == ["c", "d"]
    assert run.groups(["a"], count=3) == [["a"]]


def sequencer_defaults():
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    return {name: int(value) for name, value in re.findall(r"parameter int (\w+)\s*=\s*(\d+)", text)}


def test_earliest_cal_fail_follows_the_sequencer():
    import test_cdr_logic
    assert re.search(r"\bsequencer\s+u_sequencer\s*\(", (ROOT / "rtl" / "cdr_logic.sv").read_text()), \
        "the sequencer is not instantiated with its default time-outs"
    step = sequencer_defaults()
    attempts = step["RETRAINS"] + 1
    start = step["BIAS_UPDATES"] + 1
    assert test_cdr_logic.CAL_FAIL_EARLIEST == start + attempts * (step["WIDE_TIMEOUT"] + 1) == 62_470

    # every attempt through an early gear shift and the narrow time-out ends sooner
    through_narrow = start + attempts * (step["WIDE_MIN"] + step["NARROW_TIMEOUT"] + 1)
    assert through_narrow == 57_350 < test_cdr_logic.CAL_FAIL_EARLIEST
