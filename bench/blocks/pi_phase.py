#!/usr/bin/env python3
"""Phase of the interpolator output against the I clock, code by code.

Reads the wrdata file of pi_code_sweep.sp (time and value pairs for the I
clock, the differential output, out_p and out_n), finds the rising crossing
of the output in the settled end of every code window, and prints the step
and linearity figures. The phase table goes to pi_code_sweep_phase.csv.
"""
import sys
import numpy as np

PERIOD = 1 / 4.977e9
UI = PERIOD / 2
CODES = 128
START = 3e-9       # code 1 is applied at START + TCODE, code k at START + k * TCODE
TCODE = 2e-9
MEASURE = 0.6e-9   # the last three clock periods of each window


def rising(time, value):
    k = np.where((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[k] - value[k] * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def fail(message):
    print('pi_phase: ' + message, file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) < 2:
        fail('usage: pi_phase.py pi_code_sweep.txt')
    data = np.loadtxt(sys.argv[1])
    if data.ndim != 2 or data.shape[1] < 8:
        fail('expected four time/value column pairs in ' + sys.argv[1])
    time = data[:, 0]
    clock, out, out_p, out_n = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    if time[-1] < START + CODES * TCODE - 1e-12:
        fail('the run ends at %.3g s, before the last code window' % time[-1])

    clock_edges = rising(time, clock)
    out_edges = rising(time, out)
    delay = np.zeros(CODES)
    swing = np.zeros(CODES)
    for code in range(CODES):
        end = START + (code + 1) * TCODE
        edges = out_edges[(out_edges >= end - MEASURE) & (out_edges < end)]
        lags = [e - clock_edges[clock_edges <= e].max() for e in edges if (clock_edges <= e).any()]
        if len(lags) < 2:
            fail('code %d: fewer than two output edges in its window' % code)
        delay[code] = np.mean(lags)
        window = (time >= end - MEASURE) & (time < end)
        swing[code] = min(np.ptp(out_p[window]), np.ptp(out_n[window]))

    # unwrap: the delay grows by one clock period over the 128 codes
    phase = delay.copy()
    for code in range(1, CODES):
        while phase[code] < phase[code - 1] - PERIOD / 2:
            phase[code] += PERIOD
    steps = np.diff(np.append(phase, phase[0] + PERIOD)) / UI
    span = (phase[-1] - phase[0]) / UI
    fit = np.polyfit(np.arange(CODES), phase / UI, 1)
    inl = phase / UI - np.polyval(fit, np.arange(CODES))

    with open('pi_code_sweep_phase.csv', 'w') as table:
        table.write('code,delay_ps,phase_ui,inl_ui,swing_mv\n')
        for code in range(CODES):
            table.write('%d,%.3f,%.5f,%.5f,%.1f\n' % (code, phase[code] * 1e12, phase[code] / UI,
                                                       inl[code], swing[code] * 1e3))

    print('steps_per_ui = %.2f' % ((steps[:-1] > 0).sum() / span))
    print('min_step_ui = %.5f' % steps.min())
    print('max_step_ui = %.5f' % steps.max())
    print('inl_ui = %.4f' % np.abs(inl).max())
    print('phase_code0_ps = %.2f' % (delay[0] * 1e12))
    print('swing_min_mv = %.0f' % (swing.min() * 1e3))
    print('swing_max_mv = %.0f' % (swing.max() * 1e3))


main()
