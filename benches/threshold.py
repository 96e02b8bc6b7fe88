"""Trip points of the 16 threshold codes, trimmed, and the fast-step error through the real decode."""

import numpy as np

from rig import EN_RISE, READ_PHASE, BenchError, clock_edge, edge_after, figure, main
from model import measure  # noqa: E402  (rig puts the project on the path)
from detector import Detector

STEP_CODES = (0, 1, 2, 4, 8, 15)
STEP_FROM = 1.98
STEP_ABOVE = 0.02
# cycles for the fast transients of a code change to pass, and for the drift before a step
CODE_SETTLE = 20
BEFORE = 3
AFTER = 4
# the tap error is read at the third edge after the step, about 5 ns on
READ_EDGE = 2
# decisions checked after each wake-up, at this tap input either side of the trip
WAKE_INPUT = 5e-3
WAKE_DECISIONS = 8


def nominal_trip(code):
    return 1.50 + 0.03 * code


def dc_trips(detector):
    """Trimmed DC trip of every code on the front, each from its own operating point."""
    trips, ratios = [], []
    for code in range(16):
        detector.restart()
        detector.set_threshold(code)
        detector.set_vcore(nominal_trip(code))
        detector.wake()
        _, vcore = detector.turn(span=0.015, steps=9)
        trips.append(vcore)
        ratios.append(detector.ratio)
    return np.array(trips), np.array(ratios)


def first_decisions(detector, count):
    """Wake-up time and the first `count` decisions after enable, read from the waveforms.
    DROOP must stay low until the comparator clock starts."""
    time = detector.rig.wave("time")
    clki = detector.rig.wave(detector.clki)
    start = measure.crossing(time, clki, 0.5 * detector.vdd, EN_RISE, +1)
    first = edge_after(start - 0.3e-9)
    early = detector.rig.levels("dout", np.arange(EN_RISE, start, 0.1e-9))
    decisions = detector.rig.levels("dout", clock_edge(np.arange(first, first + count)) + READ_PHASE)
    return start - EN_RISE, bool(np.any(early)), decisions


def wake_checks(detector, trips, ratios):
    """First decisions after enable, each from a fresh start with EN low, which stands for a long
    disable: code 15 just below its trip, then code 0 just above it, where the steps begin."""
    wrong, times = 0, []
    for code, sign in ((15, -1), (0, +1)):
        detector.set_threshold(code)
        vcore = trips[code] + sign * WAKE_INPUT / ratios[code]
        detector.set_vcore(vcore)
        detector.restart()
        detector.wake()
        detector.sequence([vcore] * WAKE_DECISIONS)
        wake_time, early, decisions = first_decisions(detector, WAKE_DECISIONS)
        wrong += int(early) + measure.wrong_decisions([sign < 0] * WAKE_DECISIONS, decisions)
        times.append(wake_time)
    return wrong, max(times)


def step_errors(detector, ratios):
    """Tap error right after a fast fall of VCORE, through the logic's decode, at codes that
    switch each bank bit alone. One wake-up serves every code, so the tap still drifts towards
    its new level after a code change; the drift is read before the step and taken out."""
    errors = []
    for code in STEP_CODES:
        detector.set_threshold(code)
        detector.sequence([STEP_FROM] * CODE_SETTLE)
        detector.sequence([STEP_FROM] * BEFORE)
        before = dict(detector.samples)
        detector.sequence([nominal_trip(code) + STEP_ABOVE] * AFTER)
        after = detector.samples
        errors.append(
            measure.step_error(before["tap"], after["tap"], before["vcore"], after["vcore"], ratios[code], READ_EDGE)
        )
    return np.array(errors)


def run():
    front = Detector("threshold", whole=False)
    front.set_vcore(nominal_trip(0))
    front.wake()
    trim_code, _ = front.trim_search()

    trips, ratios = dc_trips(front)
    dc_errors = trips - np.array([nominal_trip(code) for code in range(16)])
    if not np.all(np.diff(trips) > 0):
        raise BenchError("the trip points do not rise with the code")
    front.rig.close()

    whole = Detector("threshold_whole", whole=True)
    whole.set_trim(trim_code)
    wake_errors, wake_time = wake_checks(whole, trips, ratios)
    tap_errors = step_errors(whole, ratios)
    step_codes = np.array(STEP_CODES)
    fast_errors = dc_errors[step_codes] - tap_errors / ratios[step_codes]

    figure("trip_error_mv", measure.worst(np.concatenate([dc_errors, fast_errors])) * 1e3)
    figure("dc_error_mv", measure.worst(dc_errors) * 1e3)
    figure("fast_step_tap_mv", measure.worst(tap_errors) * 1e3)
    figure("fast_error_code0_mv", fast_errors[0] * 1e3)
    figure("fast_error_code15_mv", fast_errors[-1] * 1e3)
    figure("code0_trip_v", trips[0])
    figure("code15_trip_v", trips[15])
    figure("trim_code", trim_code)
    figure("wake_errors", wake_errors)
    figure("wake_ns", wake_time * 1e9)


main(run)
