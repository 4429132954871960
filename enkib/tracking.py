"""The controller's tracking rule: one tracker a chop phase, over the ten states of chop and rotation."""

import numpy as np

from enkib.measure import MeasureError

UNITS = 5
CHOP_PHASES = 2
STATES = UNITS * CHOP_PHASES
TOP = 511


def tracked_codes(points, start, decisions, top=TOP):
    """The DAC's code at each decision, from the decision points of the ten states in LSB.

    The states come in the controller's order: both chop phases with unit 0 in A's place, then unit 1, and so on.
    Each decision steps the tracker of its own phase down when the code lies above the state's point and up
    otherwise, within 0 and top, and the DAC shows that tracker's code.
    """
    points = np.asarray(points, float)
    if points.shape != (STATES,) or not np.all(np.isfinite(points)):
        raise MeasureError(f"tracking needs {STATES} finite decision points, one a state")
    trackers = [int(start)] * CHOP_PHASES
    shown = []
    for index in range(decisions):
        phase = index % CHOP_PHASES
        code = trackers[phase]
        shown.append(code)
        trackers[phase] = max(code - 1, 0) if code > points[index % STATES] else min(code + 1, top)
    return shown


def mean_code(points, start, decisions=600):
    """The loop's mean code over the second half of its decisions, once the trackers have reached their points."""
    codes = tracked_codes(points, start, decisions)
    return float(np.mean(codes[decisions // 2:]))
