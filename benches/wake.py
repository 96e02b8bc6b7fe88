"""First decisions after a wake-up, at one threshold code.

The code and the supply ramp come from the row's sweep (SIGNOFF_WAKE_CODE, SIGNOFF_WAKE_RAMP_US).
With no ramp the supply is up and the run begins with EN low, which stands for a long disable:
TAP held at REFI, the string off and every flop cleared. Code 15 then wakes with the tap 5 mV
below its trimmed trip, so every decision is a droop, and code 0 with the tap 5 mV above it, so
none is. With a ramp the supply rises from 0 V with EN tied high (benches/powerup.py)."""

import os

import numpy as np

from rig import EN_RISE, READ_PHASE, BenchError, clock_edge, edge_after, figure, main
import measure  # noqa: E402
from detector import Detector, first_decision_edge, trimmed_trip
import powerup

# the side of the trip that each code wakes on: -1 below (droop), +1 above
SIDES = {0: +1, 15: -1}
INPUT = 5e-3
DECISIONS = 8

# During the count the comparator clock is stopped and the clock edges set the step, so the run
# may take steps up to 200 ps there. From four cycles before the first decision every step is
# 50 ps at most again, because longer steps made decisions near the trip wrong.
WAKE_STEP = "200p"
FINE_CYCLES = 4


def wake_ramp():
    """The supply's ramp from 0 V in seconds, or 0 for a wake-up from EN with the supply up."""
    text = os.environ.get("SIGNOFF_WAKE_RAMP_US", "")
    try:
        ramp = float(text) * 1e-6
    except ValueError:
        raise BenchError(f"SIGNOFF_WAKE_RAMP_US is {text!r}: run this bench through signoff") from None
    if not ramp >= 0:
        raise BenchError(f"the supply ramp of {text} us is not a time")
    return ramp


def wake_code(codes):
    text = os.environ.get("SIGNOFF_WAKE_CODE", "")
    try:
        code = int(float(text))
    except ValueError:
        raise BenchError(f"SIGNOFF_WAKE_CODE is {text!r}: run this bench through signoff") from None
    if code not in codes:
        raise BenchError(f"this wake-up runs at codes {sorted(codes)}, not {code}")
    return code


def first_decisions(detector, count):
    """Wake-up time, whether DROOP rose before the comparator clock started, the index of the
    first decision edge, and the first `count` decision instants and decisions, read from the
    waveforms."""
    time = detector.rig.wave("time")
    clki = detector.rig.wave(detector.clki)
    start = measure.crossing(time, clki, 0.5 * detector.vdd, EN_RISE, +1)
    first = edge_after(start - 0.3e-9)
    early = detector.rig.levels("dout", np.arange(EN_RISE, start, 0.1e-9))
    edges = clock_edge(np.arange(first, first + count))
    decisions = detector.rig.levels("dout", edges + READ_PHASE)
    return start - EN_RISE, bool(np.any(early)), first, edges, decisions


def run():
    ramp = wake_ramp()
    if ramp > 0:
        powerup.run(wake_code(powerup.CODES), ramp)
        return

    code = wake_code(SIDES)
    side = SIDES[code]
    trim, trip_input, trip_vcore, ratio = trimmed_trip(code)

    predicted = first_decision_edge()
    whole = Detector(
        "wake", whole=True, start="disabled", max_step=WAKE_STEP, fine_from=clock_edge(predicted - FINE_CYCLES)
    )
    whole.set_trim(trim)
    whole.set_threshold(code)
    vcore = trip_vcore + side * INPUT / ratio
    whole.set_vcore(vcore)
    whole.start()

    wake_time, early, first, edges, decisions = first_decisions(whole, DECISIONS)
    if first != predicted:
        raise BenchError(f"the first decision came at edge {first}, where the RTL's count puts it at {predicted}")
    whole.check_running(range(first, first + DECISIONS))
    wrong = int(early) + measure.wrong_decisions([side < 0] * DECISIONS, decisions)
    inputs = whole.rig.at(whole.tap, edges) - whole.rig.at(whole.refi, edges)
    reached = np.min(side * (inputs - trip_input))

    # every fourth sample, from EN to the last decision read, for the datasheet
    time = whole.rig.wave("time")
    keep = np.nonzero((time >= EN_RISE - 5e-9) & (time <= edges[-1] + READ_PHASE))[0][::4]
    columns = {"time_s": time, "tap_v": whole.rig.wave(whole.tap), "refi_v": whole.rig.wave(whole.refi),
               "clki_v": whole.rig.wave(whole.clki), "dout_v": whole.rig.wave("dout")}
    with open(whole.rig.folder / "wake.csv", "w") as table:
        table.write(",".join(columns) + "\n")
        for index in keep:
            table.write(",".join(f"{values[index]:.6g}" for values in columns.values()) + "\n")

    figure("wake_errors", wrong)
    figure("wake_ns", wake_time * 1e9)
    figure("first_input_mv", reached * 1e3)
    figure("wake_code", code)
    figure("trim_code", trim)


main(run)
