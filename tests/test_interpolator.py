import numpy as np
import pytest

from baltrack import interpolator as pi
from baltrack import raw

UI = pi.UI
PERIOD = pi.PERIOD
OMEGA = 2 * np.pi / PERIOD


def control_lines(code):
    quadrant, position = divmod(code % 128, 32)
    sign_i = 1 if quadrant in (1, 2) else 0
    sign_q = 1 if quadrant in (2, 3) else 0
    if quadrant in (0, 2):
        cells = [1 if j < position else 0 for j in range(32)]
    else:
        cells = [1 if j >= position else 0 for j in range(32)]
    return [sign_i, sign_q] + cells


def synthetic_run(codes, phase_ui, first=1e-9, dwell=0.6e-9, tau=0.0, step=2e-12, vdd=1.2):
    """Raw-like data of a code run: sine clocks whose phase follows the code with time constant tau."""
    starts = first + dwell * np.arange(1, len(codes))
    stop = first + dwell * len(codes) - 1e-12
    time = np.arange(0.0, stop, step)
    window = np.searchsorted(starts, time, side="right")
    target = np.array([phase_ui[c] for c in codes])[window]
    previous = np.array([phase_ui[c] for c in codes])[np.maximum(window - 1, 0)]
    since = time - np.concatenate([[0.0], starts])[window]
    jump = pi._circular_difference(target, previous)
    decay = np.exp(-since / tau) if tau > 0 else np.zeros_like(since)
    phase = target - jump * decay * (window > 0)

    names = ["time", "v(ck_i_p_src)", "v(ck_i_n_src)", "v(xclk.clkd_p)", "v(xclk.clkd_n)", "v(xclk.clke_p)", "v(xclk.clke_n)",
             "v(sign_i)", "v(sign_q)"] + [f"v(c{j})" for j in range(32)]
    columns = [time, 2.3 + 0.1 * np.sin(OMEGA * time), 2.3 - 0.1 * np.sin(OMEGA * time)]
    clock_d = np.sin(OMEGA * (time - phase * UI))
    clock_e = np.sin(OMEGA * (time - (phase + 0.5) * UI))
    columns += [1.5 + 0.1 * clock_d, 1.5 - 0.1 * clock_d, 1.5 + 0.1 * clock_e, 1.5 - 0.1 * clock_e]
    levels = np.array([control_lines(c) for c in codes], dtype=float)[window]
    columns += [vdd * levels[:, n] for n in range(34)]
    return raw.Raw(names, np.column_stack(columns))


def sweep_codes():
    return list(range(128)) + [0]


def ideal(offset=0.3):
    return np.mod(offset + np.arange(128) * pi.STEP_UI, 2.0)


# crossings and code decoding

def test_crossings_of_a_sine_rising_and_falling():
    time = np.arange(0, 1e-9, 3e-12)
    wave = np.sin(OMEGA * (time - 17e-12))
    rising = pi.crossings(time, wave, +1)
    falling = pi.crossings(time, wave, -1)
    assert np.allclose(rising, 17e-12 + PERIOD * np.arange(len(rising)), atol=2e-15)
    assert np.allclose(falling, 17e-12 + PERIOD / 2 + PERIOD * np.arange(len(falling)), atol=2e-15)


def test_reference_time_rejects_a_clock_100_ppm_off():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(pi.PhaseError):
        pi.reference_time(time, np.sin(OMEGA * 1.0001 * time))


def test_reference_time_of_a_delayed_source():
    time = np.arange(0, 2e-9, 1e-12)
    assert pi.reference_time(time, np.sin(OMEGA * (time - 30e-12))) == pytest.approx(30e-12, abs=1e-15)
    assert np.mod(pi.reference_time(time, -np.sin(OMEGA * time)), PERIOD) == pytest.approx(PERIOD / 2, abs=1e-15)


@pytest.mark.parametrize("code", [0, 1, 17, 31, 32, 33, 63, 64, 65, 95, 96, 97, 127])
def test_decode_every_quadrant(code):
    lines = control_lines(code)
    assert pi.decode(lines[0], lines[1], lines[2:]) == code


@pytest.mark.parametrize("damage", ["gap", "count32", "short"])
def test_decode_rejects_broken_lines(damage):
    lines = control_lines(5)
    if damage == "gap":
        lines[2 + 2] = 0
    elif damage == "count32":
        lines = [0, 0] + [1] * 32
    else:
        lines = lines[:-1]
    with pytest.raises(pi.PhaseError):
        pi.decode(lines[0], lines[1], lines[2:])


# code sweep

def test_sweep_returns_known_phases_on_all_four_edges():
    phases = ideal(0.3)
    result = pi.sweep(synthetic_run(sweep_codes(), phases, dwell=0.7e-9, tau=5e-12))
    assert result["unsettled"] == []
    for key, offset in (("clk_d_rise_ui", 0), ("clk_d_fall_ui", 1), ("clk_e_rise_ui", 0.5), ("clk_e_fall_ui", 1.5)):
        assert np.max(np.abs(pi._circular_difference(result[key], phases + offset))) < 1e-4


def test_ideal_sweep_figures():
    figures = pi.linearity(ideal())
    assert figures["steps_per_ui"] == pytest.approx(64)
    assert figures["min_step_ui"] == pytest.approx(1 / 64)
    assert figures["max_step_ui"] == pytest.approx(1 / 64)
    assert figures["inl_ui"] < 1e-9


def test_planted_backward_step_and_wrap():
    phases = ideal()
    phases[40] -= 0.02  # one code late by more than a step: 39 to 40 goes back
    figures = pi.linearity(phases)
    assert figures["min_step_ui"] == pytest.approx(1 / 64 - 0.02)
    assert figures["steps_per_ui"] == pytest.approx(127 / 2)
    wrap = ideal()
    wrap[0] += 0.02   # the step from 127 back to 0 is the short one
    assert pi.linearity(wrap)["min_step_ui"] == pytest.approx(1 / 64 - 0.02)


def test_half_rate_interpolator_gives_half_the_steps():
    # 128 codes over 4 UI: a slip that doubles each step
    phases = np.mod(np.arange(128) * 2 * pi.STEP_UI, 2.0)
    assert pi.linearity(phases)["steps_per_ui"] == pytest.approx(32)


def test_inl_of_a_known_bow():
    # a parabola less its mean is orthogonal to every straight line over the codes
    codes = np.arange(128)
    bow = (codes - 63.5) ** 2
    bow -= bow.mean()
    bow *= 0.03 / np.max(np.abs(bow))
    assert pi.linearity(np.mod(ideal() + bow, 2))["inl_ui"] == pytest.approx(0.03, rel=0.02)
    assert pi.linearity(np.mod(ideal() + 2 * bow, 2))["inl_ui"] == pytest.approx(0.06, rel=0.02)


def test_worst_edge_is_taken_whichever_edge_is_bad():
    bad = ideal()
    bad[10] -= 0.03
    for key in [e[0] for e in pi.EDGES]:
        table = {k: ideal() for k, *_ in pi.EDGES}
        table[key] = bad
        assert pi.sweep_figures(table)["min_step_ui"] == pytest.approx(1 / 64 - 0.03)


def test_settle_time_of_known_crossings():
    # a step of 1/64 UI decaying with 400 ps reaches a quarter step 555 ps after the step
    times = 10e-12 + PERIOD * np.arange(30)
    phases = 0.5 - pi.STEP_UI * np.exp(-times / 400e-12)
    seconds, settled = pi.settle_time(0.0, times, phases)
    assert settled
    assert seconds == times[np.argmax(times > 400e-12 * np.log(4))]
    late = pi.settle_time(0.0, times, 0.5 + pi.STEP_UI * np.exp(-times / 800e-12))[0]
    assert late == times[np.argmax(times > 800e-12 * np.log(4))]
    assert not pi.settle_time(0.0, times[:2], phases[:2])[1]


def test_settling_time_of_a_known_exponential():
    tau = 100e-12
    result = pi.sweep(synthetic_run(sweep_codes(), ideal(), dwell=1.2e-9, tau=tau))
    # a step of 1/64 UI reaches a quarter step after tau ln 4, then waits for the next crossing
    assert tau * np.log(4) / UI <= result["settle_ui"] <= (tau * np.log(4) + PERIOD + 5e-12) / UI
    quick = pi.sweep(synthetic_run(sweep_codes(), ideal(), dwell=1.2e-9, tau=2 * tau))
    assert quick["settle_ui"] > result["settle_ui"]


def test_unsettled_windows_are_reported():
    # a five-step jump into code 64 with 200 ps to settle is still moving when its window ends
    phases = ideal()
    phases[64] += 4 * pi.STEP_UI
    result = pi.sweep(synthetic_run(sweep_codes(), phases, dwell=0.45e-9, tau=200e-12))
    assert 64 in [code for _, code in result["unsettled"]]


def test_sweep_in_the_wrong_order_fails():
    with pytest.raises(pi.PhaseError):
        pi.sweep(synthetic_run(list(range(127, -1, -1)) + [127], ideal()))


def test_phases_reads_the_folder(tmp_path):
    with pytest.raises((OSError, raw.RawError)):
        pi.phases([tmp_path])
    (tmp_path / "interpolator.raw").write_text("not a raw file\n")
    with pytest.raises(raw.RawError):
        pi.phases([tmp_path])
    with pytest.raises(pi.PhaseError):
        pi.phases([])


def test_sweep_in_two_parts_gives_the_phases_of_one_run():
    phases = ideal() + 0.004 * np.sin(np.arange(128) / 9.0)
    whole = pi.sweep(synthetic_run(sweep_codes(), phases, dwell=0.7e-9, tau=5e-12))
    first = synthetic_run(list(range(65)), phases, dwell=0.7e-9, tau=5e-12)
    second = synthetic_run(list(range(64, 128)) + [0], phases, dwell=0.7e-9, tau=5e-12)
    split = pi.sweep(first, second)
    for key, *_ in pi.EDGES:
        assert split[key] == pytest.approx(whole[key], abs=1e-6)
    assert split["clk_d_rise_ui"][37] == pytest.approx(phases[37], abs=2e-3)


def test_sweep_with_a_stride_fills_in_the_codes_between():
    phases = ideal() + 0.004 * np.sin(np.arange(128) / 9.0)
    measured = list(range(0, 128, 4))
    thin = pi.sweep(synthetic_run(measured + [0], phases, dwell=0.7e-9, tau=5e-12), stride=4)
    assert thin["codes"] == measured and len(thin["clk_d_rise_ui"]) == 32
    filled = pi.fill_codes(thin["codes"], thin["clk_d_rise_ui"])
    assert len(filled) == 128
    assert filled[36] == pytest.approx(phases[36], abs=2e-3)
    assert filled[38] == pytest.approx((phases[36] + phases[40]) / 2, abs=2e-3)
    assert filled[126] == pytest.approx(np.mod(phases[124] + 2 * pi.STEP_UI, 2.0), abs=3e-3)
    with pytest.raises(pi.PhaseError):
        pi.sweep(synthetic_run(measured + [0], phases), stride=1)


def test_fill_codes_of_a_known_line_and_bad_tables():
    codes = list(range(0, 128, 8))
    line = np.mod(1.9 + np.array(codes) * pi.STEP_UI, 2.0)
    filled = pi.fill_codes(codes, line)
    assert filled == pytest.approx(list(np.mod(1.9 + np.arange(128) * pi.STEP_UI, 2.0)), abs=1e-9)
    with pytest.raises(pi.PhaseError, match="turn"):
        pi.fill_codes(codes, line[::-1])
    with pytest.raises(pi.PhaseError, match="rise"):
        pi.fill_codes([4] + codes[1:], line)
    with pytest.raises(pi.PhaseError):
        pi.fill_codes(codes, np.append(line[:-1], np.nan))


def test_a_part_from_power_up_takes_its_lines_rising_from_zero():
    phases = ideal()
    first = synthetic_run(list(range(65)), phases)
    second = synthetic_run(list(range(64, 128)) + [0], phases)
    rising = second.time < 20e-12
    columns = [name for name in second.names if name in ["v(sign_i)", "v(sign_q)"] + [f"v(c{j})" for j in range(32)]]
    for name in columns:
        second.data[rising, second.names.index(name)] = 0.0
    windows = pi.code_windows(second.time, second.v("sign_i"), second.v("sign_q"),
                              [second.v(f"c{j}") for j in range(32)])
    assert windows[0][2] == 64 and windows[1][2] == 65
    assert pi.sweep(first, second)["clk_d_rise_ui"][70] == pytest.approx(phases[70], abs=2e-3)


def test_sweep_parts_must_join_and_cover_every_code():
    phases = ideal()
    first = synthetic_run(list(range(65)), phases)
    with pytest.raises(pi.PhaseError, match="does not start"):
        pi.sweep(first, synthetic_run(list(range(65, 128)) + [0], phases))
    with pytest.raises(pi.PhaseError):
        pi.sweep(first, synthetic_run(list(range(64, 127)) + [0], phases))
    with pytest.raises(pi.PhaseError):
        pi.sweep(first)


def test_spacing_and_ripple_need_their_raw_files(tmp_path):
    with pytest.raises((OSError, raw.RawError)):
        pi.spacing(tmp_path)
    with pytest.raises((OSError, raw.RawError)):
        pi.ripple([tmp_path])


def test_missing_vector_fails():
    data = synthetic_run(sweep_codes(), ideal())
    names = [n for n in data.names if n != "v(xclk.clke_n)"]
    keep = [data.names.index(n) for n in names]
    with pytest.raises(raw.RawError):
        pi.sweep(raw.Raw(names, data.data[:, keep]))



# one interpolator alone

def alone_run(codes, phases, **keywords):
    """A code run whose one output is the data clock of synthetic_run, under the names of the alone deck."""
    data = synthetic_run(codes, phases, **keywords)
    rename = {"v(xclk.clkd_p)": "v(clk_p)", "v(xclk.clkd_n)": "v(clk_n)"}
    names = [rename.get(n, n) for n in data.names if n not in ("v(xclk.clke_p)", "v(xclk.clke_n)")]
    keep = [data.names.index(n) for n in data.names if n not in ("v(xclk.clke_p)", "v(xclk.clke_n)")]
    return raw.Raw(names, data.data[:, keep])


def test_alone_sweep_returns_known_phases_on_both_edges():
    phases = ideal(0.7)
    result = pi.sweep(alone_run(sweep_codes(), phases, dwell=0.7e-9, tau=5e-12), edges=pi.ALONE_EDGES)
    assert result["unsettled"] == []
    for key, offset in (("clk_rise_ui", 0), ("clk_fall_ui", 1)):
        assert np.max(np.abs(pi._circular_difference(result[key], phases + offset))) < 1e-4


def test_alone_sweep_of_a_clock_pair_run_fails():
    with pytest.raises(raw.RawError):
        pi.sweep(synthetic_run(sweep_codes(), ideal()), edges=pi.ALONE_EDGES)


@pytest.mark.parametrize("worse", ["clk_rise_ui", "clk_fall_ui"])
def test_alone_figures_take_the_worse_edge(worse):
    codes = np.arange(128)
    bow = (codes - 63.5) ** 2
    bow -= bow.mean()
    bow /= np.max(np.abs(bow))
    table = {key: np.mod(ideal() + 0.02 * bow, 2) for key, *_ in pi.ALONE_EDGES}
    table[worse] = np.mod(ideal() + 0.05 * bow, 2)
    assert pi.sweep_figures(table, pi.ALONE_EDGES)["inl_ui"] == pytest.approx(0.05, rel=0.02)

# data-to-edge spacing

def test_spacing_errors_of_known_offsets():
    edges = {"clk_d_rise_ui": 0.2, "clk_e_rise_ui": 0.73, "clk_d_fall_ui": 1.2, "clk_e_fall_ui": 1.69}
    gaps = pi.spacing_errors(edges)
    assert gaps["d0_e0"] == pytest.approx(0.03)
    assert gaps["e0_d1"] == pytest.approx(-0.03)
    assert gaps["d1_e1"] == pytest.approx(-0.01)
    assert gaps["e1_d0"] == pytest.approx(0.01)


def test_spacing_wraps_around_the_period():
    edges = {"clk_d_rise_ui": 1.9, "clk_e_rise_ui": 0.38, "clk_d_fall_ui": 0.9, "clk_e_fall_ui": 1.4}
    gaps = pi.spacing_errors(edges)
    assert gaps["d0_e0"] == pytest.approx(-0.02)
    assert gaps["e1_d0"] == pytest.approx(0.0)


@pytest.mark.parametrize("values, worst", [([0.01, -0.02, 0.015], -0.02), ([-0.01, 0.02, -0.015], 0.02),
                                           ([0.02, -0.01], 0.02), ([-0.01, -0.03], -0.03)])
def test_worst_signed_in_both_orders(values, worst):
    assert pi.worst_signed(values) == worst
    assert pi.worst_signed(reversed(values)) == worst


def test_worst_signed_of_nothing_fails():
    with pytest.raises(pi.PhaseError):
        pi.worst_signed([])
    with pytest.raises(pi.PhaseError):
        pi.worst_signed([0.01, float("nan")])


# supply ripple

def test_tone_pp_of_known_phase_modulation():
    crossings = np.arange(2000) * PERIOD + 40e-12
    deviation = 1.5e-12 * np.sin(2 * np.pi * 100e6 * crossings) + 0.2e-12 * crossings / 10e-9
    pp, tone = pi.tone_pp(crossings, deviation, 1e-9, 11e-9)
    assert pp == pytest.approx(3e-12, rel=0.01)
    assert tone == pytest.approx(3e-12, rel=0.01)


def test_phase_deviation_sign():
    late = np.arange(10) * PERIOD + 2e-12
    early = np.arange(10) * PERIOD - 2e-12
    assert np.allclose(pi.phase_deviation(late), 2e-12)
    assert np.allclose(pi.phase_deviation(early), -2e-12)


def test_tone_window_too_short_fails():
    times = np.linspace(0, 5e-9, 100)
    with pytest.raises(pi.PhaseError):
        pi.tone_pp(times, np.zeros_like(times), 0, 5e-9)


def ripple_data(clock_pp_s, output_pp_s, tone_v=0.05, toggle=True):
    step = 1e-12
    time = np.arange(0, 12.6e-9, step)
    names, columns = ["time"], [time]
    modulation = np.sin(2 * np.pi * 100e6 * time)
    for rail, code in pi.RIPPLE_CASES:
        name = f"{rail}{code}"
        shift = clock_pp_s / 2 * modulation
        clock = np.sin(OMEGA * (time - 40e-12 - shift))
        extra = output_pp_s / 2 * modulation
        output = np.sin(np.pi * (time - 60e-12 - shift - extra) / PERIOD) if toggle else np.ones_like(time)
        die = 2.5 + np.zeros_like(time)
        pin = die + tone_v / 2 * modulation
        names += [f"v(x{name}.clkd_p)", f"v(x{name}.clkd_n)", f"v({name}_q_p)", f"v({name}_q_n)",
                  f"v({name}_{rail})", f"v({name}_{rail}_die)"]
        columns += [1.5 + 0.1 * clock, 1.5 - 0.1 * clock, 2.3 + 0.1 * output, 2.3 - 0.1 * output, pin, die]
    return raw.Raw(names, np.column_stack(columns))


def test_ripple_case_takes_the_worse_of_clock_and_sampler():
    data = ripple_data(clock_pp_s=2e-12, output_pp_s=1e-12)
    case = pi.ripple_case(data, "vcc", 0, 2.5e-9, 12.5e-9)
    assert case["clock_pp_ui"] == pytest.approx(2e-12 / UI, rel=0.05)
    assert case["output_pp_ui"] == pytest.approx(3e-12 / UI, rel=0.05)
    assert case["phase_pp_ui"] == pytest.approx(3e-12 / UI, rel=0.05)
    assert case["rail_mvpp"] == pytest.approx(50, rel=0.01)
    against = pi.ripple_case(ripple_data(clock_pp_s=2e-12, output_pp_s=-1.5e-12), "vcc", 0, 2.5e-9, 12.5e-9)
    assert against["phase_pp_ui"] == pytest.approx(2e-12 / UI, rel=0.05)


def test_ripple_without_toggling_output_fails():
    with pytest.raises(pi.PhaseError):
        pi.ripple_case(ripple_data(2e-12, 0, toggle=False), "vcc", 0, 2.5e-9, 12.5e-9)


def test_ripple_without_tone_fails():
    with pytest.raises(pi.PhaseError):
        pi.ripple_case(ripple_data(2e-12, 0, tone_v=0.0), "vcc", 0, 2.5e-9, 12.5e-9)


def test_ripple_table_takes_each_case_from_the_part_that_holds_it():
    whole = ripple_data(clock_pp_s=2e-12, output_pp_s=1e-12)
    table = pi.ripple_table([whole], 2.5e-9, 12.5e-9)
    parts = []
    for rail, code in pi.RIPPLE_CASES:
        keep = [0] + [i for i, name in enumerate(whole.names)
                      if name.startswith((f"v({rail}{code}_", f"v(x{rail}{code}."))]
        parts.append(raw.Raw([whole.names[i] for i in keep], whole.data[:, keep]))
    assert pi.ripple_table(parts[::-1], 2.5e-9, 12.5e-9) == table
    with pytest.raises(pi.PhaseError, match="not one"):
        pi.ripple_table(parts[1:], 2.5e-9, 12.5e-9)
    with pytest.raises(pi.PhaseError, match="not one"):
        pi.ripple_table([whole, parts[0]], 2.5e-9, 12.5e-9)
