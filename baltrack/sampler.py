"""Sampler window, aperture and sensitivity from the record that bench/sampler.sp leaves in its log."""

from pathlib import Path

TAG = "sampler_window"
KINDS = ("setup", "hold", "level")


class SamplerError(ValueError):
    pass


def find_log(folder_or_log, tag=TAG):
    """The one log in a folder that holds the tag, or the file itself."""
    path = Path(folder_or_log)
    if path.is_file():
        return path
    if not path.is_dir():
        raise SamplerError(f"no such file or folder: {path}")
    found = [log for log in sorted(path.glob("*.log")) if _holds(log, tag)]
    if not found:
        raise SamplerError(f"no log with a {tag} record in {path}")
    if len(found) > 1:
        raise SamplerError(f"more than one log with a {tag} record in {path}: "
                           + ", ".join(log.name for log in found))
    return found[0]


def _holds(log, tag):
    return any(line.startswith(tag + " ") for line in log.read_text(errors="replace").splitlines())


def parse(text):
    """Reference and test records by run.

    Returns {"phase": s, "references": {run: (tcq_s, q_late_v, q_end_v, clock_slew_v_per_s)},
    "tests": [(kind, run, x, q_before_v, q_deadline_v, q_late_v, q_end_v)]}, where x is the data
    offset in seconds for setup and hold and the sources' differential data step in volts for level.
    """
    phase = None
    references = {}
    tests = []
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(TAG + " "):
            continue
        words = line.split()[1:]
        try:
            if words[0] == "phase" and len(words) == 2:
                phase = float(words[1])
            elif words[0] == "reference" and len(words) == 6:
                references[int(float(words[1]))] = tuple(float(w) for w in words[2:])
            elif words[0] in KINDS and len(words) == 7:
                tests.append((words[0], int(float(words[1])), *(float(w) for w in words[2:])))
            elif words == ["done"]:
                done = True
            else:
                raise ValueError
        except (ValueError, IndexError) as error:
            raise SamplerError(f"line {number}: unparsed record {line!r}") from error
    if not done:
        raise SamplerError("the record has no end line, so the deck did not finish")
    if phase is None or not references or not tests:
        raise SamplerError("the record lacks its phase, references or tests")
    for test in tests:
        if test[1] not in references:
            raise SamplerError(f"run {test[1]} has tests but no reference frame")
    return {"phase": phase, "references": references, "tests": tests}


def passes(test, reference):
    """A clean capture: q low by half the reference swing at the test edge, past zero
    by the deadline, and at least half the reference swing at 0.45 and 0.9 of a clock
    period after the edge."""
    _, _, _, q_before, q_deadline, q_late, q_end = test
    _, reference_late, reference_end, _ = reference
    return (q_before < -0.5 * reference_end and q_deadline > 0
            and q_late > 0.5 * reference_late and q_end > 0.5 * reference_end)


def setup_limit(points):
    """Latest passing data offset below the earliest failing one.

    points holds (offset, passed); a setup test passes when the data edge is early.
    """
    fails = [x for x, ok in points if not ok]
    if not fails:
        raise SamplerError("no setup test failed, so the setup limit is not bracketed")
    first_fail = min(fails)
    below = [x for x, ok in points if ok and x < first_fail]
    if not below:
        raise SamplerError("no setup test passed below the first failure")
    return max(below)


def hold_limit(points):
    """Earliest passing data offset above the latest failing one; a hold test passes when
    the data edge is late."""
    fails = [x for x, ok in points if not ok]
    if not fails:
        raise SamplerError("no hold test failed, so the hold limit is not bracketed")
    last_fail = max(fails)
    above = [x for x, ok in points if ok and x > last_fail]
    if not above:
        raise SamplerError("no hold test passed above the last failure")
    return min(above)


def sensitivity(points):
    """Smallest passing data level above the largest failing one."""
    return hold_limit(points)


def figures(record):
    """Window, setup, hold, aperture and sensitivity in ps and mV."""
    references = record["references"]
    graded = {kind: [] for kind in KINDS}
    for test in record["tests"]:
        graded[test[0]].append((test[2], passes(test, references[test[1]])))
    for kind in KINDS:
        if not graded[kind]:
            raise SamplerError(f"no {kind} test in the record")
    setup = setup_limit(graded["setup"])
    hold = hold_limit(graded["hold"])
    level = sensitivity(graded["level"])
    if level <= 0:
        raise SamplerError(f"the smallest passing data level is {level} V, not positive")
    last = references[max(references)]
    return {
        "window_ps": (hold - setup) * 1e12,
        "setup_ps": -setup * 1e12,
        "hold_ps": hold * 1e12,
        "aperture_ps": -(setup + hold) / 2 * 1e12,
        "sensitivity_mv": level * 1e3,
        "clock_to_q_ps": last[0] * 1e12,
        "clock_slew_mv_per_ps": last[3] * 1e3 * 1e-12,
    }


def window(folder_or_log):
    """Figures of the sampler deck's log, or of the one log in a folder that holds its record."""
    log = find_log(folder_or_log)
    return figures(parse(log.read_text(errors="replace")))


# offset

OFFSET_TAG = "sampler_offset"


def parse_offset(text):
    """Bisection steps of the offset deck as (step, level_a_v, q_a_v, level_b_v, q_b_v)."""
    steps = []
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(OFFSET_TAG + " "):
            continue
        words = line.split()[1:]
        try:
            if words[0] == "step" and len(words) == 6:
                steps.append((int(float(words[1])), *(float(w) for w in words[2:])))
            elif words == ["done"]:
                done = True
            else:
                raise ValueError
        except (ValueError, IndexError) as error:
            raise SamplerError(f"line {number}: unparsed record {line!r}") from error
    if not done:
        raise SamplerError("the offset record has no end line, so the deck did not finish")
    if len(steps) < 3:
        raise SamplerError(f"the offset record holds {len(steps)} steps, too few to bracket")
    return steps


def threshold(points):
    """Midpoint between the lowest level decided high and the highest level below it
    decided low. points holds (level, decided_high)."""
    highs = [level for level, high in points if high]
    if not highs:
        raise SamplerError("no level was decided high, so the threshold is not bracketed")
    lowest_high = min(highs)
    lows = [level for level, high in points if not high and level < lowest_high]
    if not lows:
        raise SamplerError("no level below the lowest high decision was decided low")
    return (max(lows) + lowest_high) / 2


def offset_figures(steps):
    """Offset as the mean of the thresholds after a high and after a low history, in mV."""
    after_high = threshold([(level, q > 0) for _, level, q, _, _ in steps])
    after_low = threshold([(level, q > 0) for _, _, _, level, q in steps])
    return {
        "offset_mv": (after_high + after_low) / 2 * 1e3,
        "threshold_after_high_mv": after_high * 1e3,
        "threshold_after_low_mv": after_low * 1e3,
    }


def offset(folder_or_log):
    """Offset figures of the offset deck's log, or of the one log in a folder that holds its record."""
    log = find_log(folder_or_log, OFFSET_TAG)
    return offset_figures(parse_offset(log.read_text(errors="replace")))
