import pytest

from baltrack import sampler

REFERENCE = "sampler_window reference {run} 8e-12 0.30 0.32 2.4e10"
GOOD = (-0.29, 0.21, 0.30, 0.32)
SLOW = (-0.29, -0.05, 0.30, 0.32)


def record_line(kind, run, x, q):
    return f"sampler_window {kind} {run} {x:.6g} " + " ".join(f"{v:.6g}" for v in q)


def record(setup_limit=-3e-12, hold_limit=-1e-12, level_limit=4e-3, runs=(1, 2)):
    """A bisection record whose setup tests pass up to setup_limit, hold tests from
    hold_limit on, and level tests from level_limit on."""
    lines = ["sampler_window phase 4.3e-11"]
    for run in runs:
        lines.append(REFERENCE.format(run=run))
        for k in range(-8, 9):
            x = setup_limit + k * 0.5e-12 / run
            lines.append(record_line("setup", run, x, GOOD if x <= setup_limit + 1e-18 else SLOW))
        for k in range(-8, 9):
            x = hold_limit + k * 0.5e-12 / run
            lines.append(record_line("hold", run, x, GOOD if x >= hold_limit - 1e-18 else SLOW))
        for k in range(-4, 5):
            x = level_limit * 1.25 ** (k / run)
            lines.append(record_line("level", run, x, GOOD if x >= level_limit * (1 - 1e-9) else SLOW))
    lines.append("sampler_window done")
    return "\n".join(lines) + "\n"


def figures(text):
    return sampler.figures(sampler.parse(text))


def test_known_window():
    result = figures(record())
    assert result["setup_ps"] == pytest.approx(3.0)
    assert result["hold_ps"] == pytest.approx(-1.0)
    assert result["window_ps"] == pytest.approx(2.0)
    assert result["aperture_ps"] == pytest.approx(2.0)
    assert result["sensitivity_mv"] == pytest.approx(4.0)
    assert result["clock_to_q_ps"] == pytest.approx(8.0)
    assert result["clock_slew_mv_per_ps"] == pytest.approx(24.0)


def test_setup_and_hold_are_not_swapped():
    result = figures(record(setup_limit=-9e-12, hold_limit=-4e-12))
    assert result["setup_ps"] == pytest.approx(9.0)
    assert result["hold_ps"] == pytest.approx(-4.0)
    assert result["window_ps"] == pytest.approx(5.0)
    assert result["aperture_ps"] == pytest.approx(6.5)


def test_positive_hold_widens_the_window():
    result = figures(record(setup_limit=-2e-12, hold_limit=6e-12))
    assert result["window_ps"] == pytest.approx(8.0)
    assert result["aperture_ps"] == pytest.approx(-2.0)


def test_late_pass_after_a_failure_is_not_taken():
    points = [(-5e-12, True), (-4e-12, True), (-3e-12, False), (-2e-12, True), (0.0, False)]
    assert sampler.setup_limit(points) == -4e-12
    points = [(-5e-12, False), (-4e-12, True), (-3e-12, False), (-2e-12, True), (0.0, True)]
    assert sampler.hold_limit(points) == -2e-12


def test_each_condition_of_a_clean_capture():
    reference = (8e-12, 0.30, 0.32, 2.4e10)
    assert sampler.passes(("setup", 1, 0.0, *GOOD), reference)
    for index, bad in ((0, 0.1), (1, -0.01), (2, 0.14), (3, 0.15)):
        values = list(GOOD)
        values[index] = bad
        assert not sampler.passes(("setup", 1, 0.0, *values), reference)


def test_no_failure_means_no_bracket():
    text = record().replace("-0.05", "0.21")
    with pytest.raises(sampler.SamplerError):
        figures(text)


def test_missing_end_line_fails():
    with pytest.raises(sampler.SamplerError):
        sampler.parse(record().replace("sampler_window done\n", ""))


def test_garbled_line_fails():
    with pytest.raises(sampler.SamplerError):
        sampler.parse(record().replace("sampler_window hold 1", "sampler_window hold 1 x", 1))


def test_test_without_reference_fails():
    text = record().replace(REFERENCE.format(run=2) + "\n", "")
    with pytest.raises(sampler.SamplerError):
        sampler.parse(text)


def test_window_reads_the_tagged_log_in_a_folder(tmp_path):
    (tmp_path / "noise.log").write_text("noise_bench done\n")
    (tmp_path / "run.log").write_text("window_ps = 99\n")
    (tmp_path / "sampler.log").write_text(record())
    assert sampler.window(tmp_path)["window_ps"] == pytest.approx(2.0)
    assert sampler.window(tmp_path / "sampler.log")["window_ps"] == pytest.approx(2.0)


def test_folder_without_record_or_with_two_fails(tmp_path):
    with pytest.raises(sampler.SamplerError):
        sampler.window(tmp_path)
    with pytest.raises(sampler.SamplerError):
        sampler.window(tmp_path / "missing.log")
    (tmp_path / "a.log").write_text(record())
    (tmp_path / "b.log").write_text(record())
    with pytest.raises(sampler.SamplerError):
        sampler.window(tmp_path)


# offset

def offset_record(after_high, after_low):
    lines = []
    levels = [(-0.06, -0.06), (0.06, 0.06)]
    low_a, high_a, low_b, high_b = -0.06, 0.06, -0.06, 0.06
    for step in range(12):
        if step > 1:
            levels.append(((low_a + high_a) / 2, (low_b + high_b) / 2))
        level_a, level_b = levels[step]
        q_a = 0.3 if level_a > after_high else -0.3
        q_b = 0.3 if level_b > after_low else -0.3
        lines.append(f"sampler_offset step {step} {level_a:.9g} {q_a} {level_b:.9g} {q_b}")
        if step > 1:
            if q_a > 0:
                high_a = level_a
            else:
                low_a = level_a
            if q_b > 0:
                high_b = level_b
            else:
                low_b = level_b
    lines.append("sampler_offset done")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("after_high, after_low", [(-0.004, 0.010), (0.010, -0.004), (0.003, 0.003)])
def test_known_offset(after_high, after_low):
    result = sampler.offset_figures(sampler.parse_offset(offset_record(after_high, after_low)))
    assert result["threshold_after_high_mv"] == pytest.approx(after_high * 1e3, abs=0.1)
    assert result["threshold_after_low_mv"] == pytest.approx(after_low * 1e3, abs=0.1)
    assert result["offset_mv"] == pytest.approx((after_high + after_low) / 2 * 1e3, abs=0.1)


def test_offset_sign():
    result = sampler.offset_figures(sampler.parse_offset(offset_record(-0.007, -0.005)))
    assert result["offset_mv"] == pytest.approx(-6.0, abs=0.1)


def test_offset_outside_the_bracket_fails():
    with pytest.raises(sampler.SamplerError):
        sampler.offset_figures(sampler.parse_offset(offset_record(0.08, 0.0)))


def test_offset_record_must_be_whole(tmp_path):
    with pytest.raises(sampler.SamplerError):
        sampler.parse_offset(offset_record(0.0, 0.0).replace("sampler_offset done\n", ""))
    with pytest.raises(sampler.SamplerError):
        sampler.parse_offset(offset_record(0.0, 0.0).replace("step 3 ", "step 3 0.1 ", 1))
    (tmp_path / "run.log").write_text(offset_record(0.002, 0.004))
    assert sampler.offset(tmp_path)["offset_mv"] == pytest.approx(3.0, abs=0.1)
