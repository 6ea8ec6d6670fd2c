import copy
import json
import math
from pathlib import Path

import pytest

from model import params

CASES = Path(__file__).resolve().parent / "cases"
HAND_MADE = str(CASES / "model_params_tt.json")


def ideal_tree(pulse=None, dt=0.05, start=-0.5, sensitivity_mv=0.0, bit_start=0.0, edge_lag=0.5,
               analog_ui=120.0, settle_ui=8.0, ripple=(0.0, 0.0), source_eye_ui=1.0):
    """A parameter tree with exact tables: 1/64 UI a code, D1 a UI before D0, edges edge_lag after."""
    if pulse is None:
        pulse = [0.0] * 10 + [0.1] + [0.2] * 19 + [0.1] + [0.0] * 10
    rise = [(0.5 + k / 64) % 2 for k in range(128)]
    return {
        "format": "baltrack-model/1",
        "corner": "tt",
        "source": "schematic",
        "run": "ideal case written by the test",
        "bit_rate_hz": 9.953e9,
        "pulse": {"dt_ui": dt, "start_ui": start, "volts": list(pulse), "offset_v": 0.0, "fit_rms_mv": 0.0,
                  "source_eye_ui": source_eye_ui, "source_bits": 254},
        "bit_start_ui": bit_start,
        "sampler": {"window_ps": 0.0, "sensitivity_mv": sensitivity_mv, "aperture_ps": 0.0},
        "interpolator": {
            "clk_d_rise_ui": rise,
            "clk_d_fall_ui": [(x + 1) % 2 for x in rise],
            "clk_e_rise_ui": [(x + edge_lag) % 2 for x in rise],
            "clk_e_fall_ui": [(x + 1 + edge_lag) % 2 for x in rise],
            "settle_ui": settle_ui,
        },
        "noise": {"rj_rms_ps": 0.3},
        "ripple": {"codes": [0, 16], "vcc_ui_per_mv": [ripple[0], ripple[1]], "vdd_ui_per_mv": [0.0, 0.0]},
        "latency": {"analog_ui": analog_ui},
    }


def write(tmp_path, tree, name="model_params.json"):
    path = tmp_path / name
    path.write_text(json.dumps(tree))
    return str(path)


def test_hand_made_file_loads():
    loaded = params.load(HAND_MADE)
    assert loaded.corner == "tt"
    assert "not a simulation" in loaded.run
    assert len(loaded.clk_e_fall_ui) == 128
    assert loaded.ui_ps == pytest.approx(100.47, abs=0.01)
    assert loaded.ps_to_ui(100.47) == pytest.approx(1.0, abs=1e-4)


def test_dotted_keys_read_as_nested(tmp_path):
    tree = ideal_tree()
    flat = {key: value for key, value in tree.items() if key != "latency"}
    flat["latency.analog_ui"] = 77.0
    assert params.load(write(tmp_path, flat)).latency_analog_ui == 77.0


def test_missing_file(tmp_path):
    with pytest.raises(params.ParamsError, match="cannot read"):
        params.load(str(tmp_path / "nothing.json"))


def test_garbled_json(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"format": "baltrack-model/1", "corner": ')
    with pytest.raises(params.ParamsError, match="not valid JSON"):
        params.load(str(path))


@pytest.mark.parametrize("section, key", [
    (None, "bit_rate_hz"), ("pulse", "volts"), ("pulse", "offset_v"), ("pulse", "source_eye_ui"),
    ("pulse", "source_bits"), ("sampler", "aperture_ps"), ("interpolator", "clk_e_fall_ui"),
    ("interpolator", "settle_ui"), ("latency", "analog_ui"), (None, "run"),
])
def test_missing_key(tmp_path, section, key):
    tree = ideal_tree()
    del (tree[section] if section else tree)[key]
    with pytest.raises(params.ParamsError, match=f"missing key .*{key}"):
        params.load(write(tmp_path, tree))


@pytest.mark.parametrize("key", ["clk_d_rise_ui", "clk_d_fall_ui", "clk_e_rise_ui", "clk_e_fall_ui"])
def test_wrong_table_length(tmp_path, key):
    tree = ideal_tree()
    tree["interpolator"][key] = tree["interpolator"][key][:127]
    with pytest.raises(params.ParamsError, match="127 values, 128 expected"):
        params.load(write(tmp_path, tree))


def test_ripple_lists_must_match_codes(tmp_path):
    tree = ideal_tree()
    tree["ripple"]["vcc_ui_per_mv"] = [0.001]
    with pytest.raises(params.ParamsError, match="vcc_ui_per_mv has 1 values, 2 expected"):
        params.load(write(tmp_path, tree))


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "0.3", True, None])
def test_value_not_finite_number(tmp_path, bad):
    tree = ideal_tree()
    tree["noise"]["rj_rms_ps"] = bad
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(tree))
    with pytest.raises(params.ParamsError):
        params.load(str(path))


def test_nan_inside_a_table(tmp_path):
    tree = ideal_tree()
    text = json.dumps(tree).replace(json.dumps(tree["interpolator"]["clk_d_fall_ui"][5]), "NaN", 1)
    path = tmp_path / "bad.json"
    path.write_text(text)
    with pytest.raises(params.ParamsError, match="not a finite number|NaN"):
        params.load(str(path))


def test_wrong_format_and_source(tmp_path):
    tree = ideal_tree()
    tree["format"] = "baltrack-model/2"
    with pytest.raises(params.ParamsError, match="format"):
        params.load(write(tmp_path, tree))
    tree = ideal_tree()
    tree["source"] = "measured"
    with pytest.raises(params.ParamsError, match="source"):
        params.load(write(tmp_path, tree))


def test_source_may_name_extracted_cells(tmp_path):
    tree = ideal_tree()
    tree["source"] = "schematic with the extracted phase_interpolator"
    assert params.load(write(tmp_path, tree)).source == tree["source"]
    for garbled in ("schematic with the extracted ", "schematic with the extracted phase interpolator",
                    "extracted with the schematic phase_interpolator"):
        tree["source"] = garbled
        with pytest.raises(params.ParamsError, match="source"):
            params.load(write(tmp_path, tree))


def test_key_given_twice(tmp_path):
    tree = ideal_tree()
    tree["latency.analog_ui"] = 10.0
    with pytest.raises(params.ParamsError, match="twice"):
        params.load(write(tmp_path, tree))


def test_parse_keeps_values():
    tree = ideal_tree(settle_ui=5.5, analog_ui=99.0)
    loaded = params.parse(copy.deepcopy(tree))
    assert loaded.settle_ui == 5.5 and loaded.latency_analog_ui == 99.0
    assert math.isclose(loaded.clk_d_rise_ui[64], 1.5)


def test_hand_made_file_matches_its_generator():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_params_tt", CASES / "model_params_tt.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    with open(HAND_MADE) as handle:
        assert json.load(handle) == json.loads(json.dumps(generator.parameters()))


def test_noise_and_ripple_may_be_left_out(tmp_path):
    tree = ideal_tree()
    del tree["noise"], tree["ripple"]
    loaded = params.load(write(tmp_path, tree))
    assert not loaded.has_noise and not loaded.has_ripple
    assert loaded.rj_rms_ps is None and loaded.ripple_codes is None
    full = params.parse(ideal_tree())
    assert full.has_noise and full.has_ripple and full.rj_rms_ps == 0.3


def test_part_of_the_ripple_section_fails(tmp_path):
    tree = ideal_tree()
    del tree["ripple"]["vdd_ui_per_mv"]
    with pytest.raises(params.ParamsError, match="ripple lacks ripple.vdd_ui_per_mv"):
        params.load(write(tmp_path, tree))


@pytest.mark.parametrize("section, bad", [("noise", {}), ("noise", None), ("ripple", 0.0),
                                          ("noise", {"rj_ps": 0.3}), ("spacing", {"mismatch": 0.05})])
def test_garbled_optional_section_fails(tmp_path, section, bad):
    tree = ideal_tree()
    tree[section] = bad
    with pytest.raises(params.ParamsError, match=f"{section}"):
        params.load(write(tmp_path, tree))


def test_spacing_figure_is_optional():
    assert params.parse(ideal_tree()).spacing_mismatch_ui is None
    tree = ideal_tree()
    tree["spacing"] = {"mismatch_ui": 0.064}
    assert params.parse(tree).spacing_mismatch_ui == 0.064


@pytest.mark.parametrize("bad", [-0.01, "0.064", True, None, float("nan")])
def test_garbled_spacing_figure_fails(tmp_path, bad):
    tree = ideal_tree()
    tree["spacing"] = {"mismatch_ui": bad}
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(tree))
    with pytest.raises(params.ParamsError, match="spacing.mismatch_ui|NaN"):
        params.load(str(path))


@pytest.mark.parametrize("key, bad", [("source_eye_ui", -0.1), ("source_eye_ui", 1.2), ("source_eye_ui", "0.85"),
                                      ("source_bits", 127.5), ("source_bits", 0), ("source_bits", "128"),
                                      ("source_bits", True)])
def test_garbled_source_eye_fails(tmp_path, key, bad):
    tree = ideal_tree()
    tree["pulse"][key] = bad
    with pytest.raises(params.ParamsError, match=key):
        params.load(write(tmp_path, tree))


def test_source_eye_values_kept():
    tree = ideal_tree(source_eye_ui=0.849)
    tree["pulse"]["source_bits"] = 128.0
    loaded = params.parse(tree)
    assert loaded.source_eye_ui == 0.849 and loaded.source_bits == 128 and isinstance(loaded.source_bits, int)
