"""Table lookup as OpenSTA does it"""

from bisect import bisect_right

import numpy as np

from .errors import RunError


def _interval(axis, value):
    """Lower index of the axis interval used for value, clamped to the first and last interval."""
    if len(axis) < 2 or value <= axis[0]:
        return 0
    if value >= axis[-1]:
        return len(axis) - 2
    return bisect_right(axis, value) - 1


def bilinear(index_1, index_2, values, x, y):
    """A table's value at (x, y) as OpenSTA finds it: bilinear inside, linear from the edge interval outside."""
    index_1, index_2 = list(map(float, index_1)), list(map(float, index_2))
    values = np.asarray(values, float)
    if not index_2:
        values = values.reshape(len(index_1), 1)
        index_2 = [0.0]
    if values.shape != (len(index_1), len(index_2)):
        raise RunError(f"a table of shape {values.shape} does not fit indexes of {len(index_1)} and {len(index_2)}")

    def weights(axis, value):
        if len(axis) == 1:
            return 0, 0, 0.0
        low = _interval(axis, value)
        return low, low + 1, (value - axis[low]) / (axis[low + 1] - axis[low])

    i0, i1, u = weights(index_1, x)
    j0, j1, v = weights(index_2, y)
    return float((1 - u) * (1 - v) * values[i0, j0] + u * (1 - v) * values[i1, j0]
                 + u * v * values[i1, j1] + (1 - u) * v * values[i0, j1])
