"""Offset of one mismatch sample before trim, referred to the tap."""

from rig import BenchError, figure, main
from detector import Detector


def run():
    detector = Detector("offset", whole=False)
    detector.start()

    # offset binary has no zero code: its zero lies between 15 and 16
    offsets = []
    for code in (15, 16):
        detector.set_trim(code)
        offsets.append(detector.offset())

    # a repeated point must return the same offset, so the sample kept its draw
    detector.set_trim(15)
    repeat = detector.offset()
    if abs(repeat - offsets[0]) > 0.2e-3:
        raise BenchError(f"code 15 gave {offsets[0] * 1e3:.3f} mV and then {repeat * 1e3:.3f} mV")

    figure("offset_mv", 1e3 * sum(offsets) / 2)
    figure("lsb_mv", 1e3 * abs(offsets[1] - offsets[0]))


main(run)
