"""Residual offset of one mismatch sample after the trim search, referred to the tap."""

from rig import figure, main
from detector import Detector


def run():
    detector = Detector("trim", whole=False)
    detector.start()
    code, residual = detector.trim_search()
    figure("residual_mv", abs(residual) * 1e3)
    figure("trim_code", code)


main(run)
