import itertools

import numpy as np


class TableRangeError(ValueError):
    def __init__(self, axis, value, low, high, where=""):
        self.axis = axis
        self.value = value
        self.arguments = (axis, value, low, high, where)
        super().__init__(f"{axis} at {value:.6g} V{where} is outside its table ({low:.6g} V to {high:.6g} V)")

    def __reduce__(self):
        # worker processes send errors back pickled
        return (type(self), self.arguments)


class UniformAxis:
    def __init__(self, low, high, count, name="axis"):
        if count < 2 or not high > low:
            raise ValueError(f"axis {name}: needs two or more points and high above low")
        self.low = float(low)
        self.high = float(high)
        self.count = int(count)
        self.name = name
        self.step = (self.high - self.low) / (self.count - 1)

    @property
    def points(self):
        return np.linspace(self.low, self.high, self.count)

    def contains(self, values):
        slack = 1e-9 * (self.high - self.low)
        return (values >= self.low - slack) & (values <= self.high + slack)

    def check(self, values):
        values = np.asarray(values)
        slack = 1e-9 * (self.high - self.low)
        if not (values.min() >= self.low - slack and values.max() <= self.high + slack):
            bad = values[~self.contains(values)].flat[0]
            raise TableRangeError(self.name, float(bad), self.low, self.high)

    def clip(self, values):
        return np.clip(values, self.low, self.high)


def multilinear(axes, values, points, gradient=False):
    # values has one dimension for each axis, then any trailing dimensions
    points = np.atleast_2d(np.asarray(points, dtype=float))
    dims = len(axes)
    if points.shape[1] != dims:
        raise ValueError(f"points have {points.shape[1]} coordinates for a table of {dims} axes")
    count = points.shape[0]
    index = np.empty((dims, count), dtype=int)
    fraction = np.empty((dims, count))
    for k, axis in enumerate(axes):
        axis.check(points[:, k])
        position = (points[:, k] - axis.low) / axis.step
        cell = np.clip(np.floor(position).astype(int), 0, axis.count - 2)
        index[k] = cell
        fraction[k] = np.clip(position - cell, 0.0, 1.0)

    corners = _corners(dims)
    trailing = values.shape[dims:]
    flat = values.reshape(values.shape[:dims] + (-1,))
    entries = flat[tuple(index[k][None, :] + corners[:, k, None] for k in range(dims))]
    factors = np.where(corners[:, :, None] == 1, fraction[None], 1.0 - fraction[None])
    weights = factors.prod(axis=1)
    result = np.einsum("kp,kpt->pt", weights, entries).reshape((count,) + trailing)
    if not gradient:
        return result
    slopes = np.empty((count, dims) + (entries.shape[2],))
    signs = np.where(corners == 1, 1.0, -1.0)
    for a in range(dims):
        others = [k for k in range(dims) if k != a]
        partial = factors[:, others, :].prod(axis=1) * (signs[:, a, None] / axes[a].step)
        slopes[:, a] = np.einsum("kp,kpt->pt", partial, entries)
    return result, slopes.reshape((count, dims) + trailing)


_corner_cache = {}


def _corners(dims):
    if dims not in _corner_cache:
        _corner_cache[dims] = np.array(list(itertools.product((0, 1), repeat=dims)), dtype=int)
    return _corner_cache[dims]
