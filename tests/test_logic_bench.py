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


# recovered outputs against the bits sent

def sent_streams(words=40, seed=3):
    import random
    generator = random.Random(seed)
    data = "".join(generator.choice("01") for _ in range(64 * words))
    edges = "".join(generator.choice("01") for _ in range(64 * words))
    return data, edges


def number(bits):
    return int(bits[::-1], 2)


def output_cycles(data, edges, start=128, updates=12, change_at_rise=False, cycles_per_half=1):
    """A clock that falls as each update appears (or rises, with change_at_rise), one wclk a sample."""
    cycles = [(0, 1, 0, 0)]
    shown = (0, 0)
    for update in range(updates):
        at = start + 128 * update
        word = (number(data[at:at + 128]), number(edges[at:at + 128]))
        for level in (0, 1):
            for half in range(cycles_per_half):
                if half == 0 and level == int(change_at_rise):
                    shown = word
                cycles.append((len(cycles) * harness.WORD_PS, level) + shown)
    return cycles


def test_recovered_stream_in_order():
    data, edges = sent_streams()
    result = harness.recovered_stream(output_cycles(data, edges), data, edges)
    assert result["updates"] == result["matched"] == 12
    assert result["offset"] == 128 and result["first_miss"] is None
    assert result["periods_ps"] == [2 * harness.WORD_PS]
    assert result["high_ps"] == result["low_ps"] == [harness.WORD_PS]
    assert result["changes_off_falling_edge"] == 0


def test_bit_string_puts_bit_zero_first():
    assert harness.bit_string(0b0001, 4) == "1000"
    assert harness.bit_string(0b1100, 4) == "0011"


def test_recovered_stream_at_half_the_rate():
    data, edges = sent_streams()
    result = harness.recovered_stream(output_cycles(data, edges, cycles_per_half=2), data, edges)
    assert result["matched"] == 12
    assert result["periods_ps"] == [4 * harness.WORD_PS]
    assert result["high_ps"] == result["low_ps"] == [2 * harness.WORD_PS]


def test_recovered_stream_changing_at_the_rising_edge():
    data, edges = sent_streams()
    result = harness.recovered_stream(output_cycles(data, edges, change_at_rise=True), data, edges)
    assert result["changes_off_falling_edge"] == 12


def test_recovered_stream_in_reversed_bit_order():
    data, edges = sent_streams()
    cycles = [(time, clock, number(harness.bit_string(shown)[::-1]), number(harness.bit_string(other)[::-1]))
              for time, clock, shown, other in output_cycles(data, edges)]
    result = harness.recovered_stream(cycles, data, edges)
    assert result["offset"] is None and result["matched"] == 0 and result["first_miss"] == 0


def test_recovered_stream_with_data_and_edges_swapped():
    data, edges = sent_streams()
    cycles = [(time, clock, other, shown) for time, clock, shown, other in output_cycles(data, edges)]
    assert harness.recovered_stream(cycles, data, edges)["matched"] == 0


def test_recovered_stream_with_edges_a_word_late():
    data, edges = sent_streams()
    late = output_cycles(data, "0" * 64 + edges[:-64])
    cycles = [(time, clock, shown, other[3]) for (time, clock, shown, _), other
              in zip(output_cycles(data, edges), late)]
    assert harness.recovered_stream(cycles, data, edges)["offset"] is None


def test_recovered_stream_with_an_update_lost():
    data, edges = sent_streams()
    whole = output_cycles(data, edges, updates=13)
    cycles = whole[:7] + whole[9:]
    result = harness.recovered_stream(cycles, data, edges)
    assert result["updates"] == 12 and result["matched"] == 3 and result["first_miss"] == 3


@pytest.mark.parametrize("garble", ["clock", "wide", "negative", "sent", "unequal", "short"])
def test_recovered_stream_garbled(garble):
    data, edges = sent_streams()
    cycles = output_cycles(data, edges)
    if garble == "clock":
        cycles[4] = (cycles[4][0], "x") + cycles[4][2:]
    elif garble == "wide":
        cycles[4] = cycles[4][:2] + (1 << 128, 0)
    elif garble == "negative":
        cycles[4] = cycles[4][:3] + (-1,)
    elif garble == "sent":
        data = data[:10] + "x" + data[11:]
    elif garble == "unequal":
        edges = edges[:-1]
    else:
        cycles = cycles[:2]
    with pytest.raises(harness.OutputError):
        harness.recovered_stream(cycles, data, edges)
