import numpy as np
import pytest

from togglecurrent.interpolate import TableRangeError, UniformAxis, multilinear


def axes_2d():
    return [UniformAxis(0.0, 1.0, 5, name="u"), UniformAxis(-0.5, 1.5, 9, name="y")]


def axes_3d():
    return [UniformAxis(0.0, 1.0, 5, name="u"), UniformAxis(-0.5, 1.5, 9, name="y"),
            UniformAxis(-0.2, 0.4, 4, name="z")]


def bilinear(u, y):
    return 0.7 + 2.3 * u - 1.9 * y + 4.1 * u * y


def trilinear(u, y, z):
    return (0.7 + 2.3 * u - 1.9 * y + 3.7 * z + 4.1 * u * y - 5.3 * u * z + 1.3 * y * z
            + 6.1 * u * y * z)


def grid_values(axes, function):
    mesh = np.meshgrid(*[a.points for a in axes], indexing="ij")
    return function(*mesh)


POINTS_2D = [
    (0.37, 0.61),
    (0.93, 1.41),
    (0.13, 1.33),
    (0.88, -0.37),
    (1.0, 1.5),
    (0.0, -0.5),
    (1.0, -0.5),
    (0.0, 1.5),
]

POINTS_3D = [
    (0.37, 0.61, 0.05),
    (0.93, 1.41, 0.31),
    (0.13, -0.44, 0.37),
    (1.0, 1.5, 0.4),
    (0.0, -0.5, -0.2),
]


@pytest.mark.parametrize("point", POINTS_2D)
def test_bilinear_values_are_exact(point):
    axes = axes_2d()
    values = grid_values(axes, bilinear)
    assert multilinear(axes, values, [point])[0] == pytest.approx(bilinear(*point), rel=1e-12)


@pytest.mark.parametrize("point", POINTS_3D)
def test_trilinear_values_are_exact(point):
    axes = axes_3d()
    values = grid_values(axes, trilinear)
    assert multilinear(axes, values, [point])[0] == pytest.approx(trilinear(*point), rel=1e-12)


def test_corner_values_all_differ():
    for axes, function in ((axes_2d(), bilinear), (axes_3d(), trilinear)):
        values = grid_values(axes, function)
        corners = values[tuple(np.ix_(*[[0, a.count - 1] for a in axes]))]
        assert len(np.unique(corners)) == corners.size


def test_trailing_dimension_interpolates_each_member():
    axes = axes_2d()
    values = np.stack((grid_values(axes, bilinear), -3.0 * grid_values(axes, bilinear)), axis=-1)
    result = multilinear(axes, values, [(0.37, 0.61), (0.93, 1.41)])
    assert result.shape == (2, 2)
    assert result[1, 0] == pytest.approx(bilinear(0.93, 1.41), rel=1e-12)
    assert result[1, 1] == pytest.approx(-3.0 * bilinear(0.93, 1.41), rel=1e-12)


def curved_values(axes):
    i, j = np.meshgrid(np.arange(axes[0].count), np.arange(axes[1].count), indexing="ij")
    return (i + 1.0) ** 2 * (j + 3.0) + 0.5 * i * j ** 3 + np.sin(1.7 * i + 0.3 * j)


@pytest.mark.parametrize("point, cell, fraction", [
    # u step 0.25, y step 0.25 from -0.5
    ((0.6, 0.15), (2, 2), (0.4, 0.6)),
    ((0.9, 1.4), (3, 7), (0.6, 0.6)),
    ((0.05, -0.45), (0, 0), (0.2, 0.2)),
])
def test_curved_table_against_weighted_sum(point, cell, fraction):
    axes = axes_2d()
    values = curved_values(axes)
    i, j = cell
    fu, fy = fraction
    expected = ((1 - fu) * (1 - fy) * values[i, j] + (1 - fu) * fy * values[i, j + 1]
                + fu * (1 - fy) * values[i + 1, j] + fu * fy * values[i + 1, j + 1])
    assert multilinear(axes, values, [point])[0] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("point", [(0.6, 0.15), (0.9, 1.4), (0.05, -0.45)])
def test_gradient_against_finite_difference(point):
    axes = axes_2d()
    values = curved_values(axes)
    _, slopes = multilinear(axes, values, [point], gradient=True)
    step = 1e-6
    for k in range(2):
        ahead = np.array(point, dtype=float)
        behind = np.array(point, dtype=float)
        ahead[k] += step
        behind[k] -= step
        difference = (multilinear(axes, values, [ahead])[0] - multilinear(axes, values, [behind])[0]) / (2 * step)
        assert slopes[0, k] == pytest.approx(difference, rel=1e-6)


def test_gradient_of_bilinear_table():
    axes = axes_2d()
    values = grid_values(axes, bilinear)
    u, y = 0.93, 1.41
    _, slopes = multilinear(axes, values, [(u, y)], gradient=True)
    assert slopes[0, 0] == pytest.approx(2.3 + 4.1 * y, rel=1e-12)
    assert slopes[0, 1] == pytest.approx(-1.9 + 4.1 * u, rel=1e-12)


@pytest.mark.parametrize("point, axis, value", [
    ((1.0 + 1e-6, 0.5), "u", 1.0 + 1e-6),
    ((-1e-6, 0.5), "u", -1e-6),
    ((0.5, 1.5 + 1e-6), "y", 1.5 + 1e-6),
    ((0.5, -0.5 - 1e-6), "y", -0.5 - 1e-6),
])
def test_just_past_edge_names_axis_and_value(point, axis, value):
    axes = axes_2d()
    values = grid_values(axes, bilinear)
    with pytest.raises(TableRangeError) as caught:
        multilinear(axes, values, [point])
    assert caught.value.axis == axis
    assert caught.value.value == pytest.approx(value, abs=1e-12)
    assert str(caught.value).startswith(f"{axis} at ")


@pytest.mark.parametrize("point, axis", [((0.5, 0.5, 0.4 + 1e-6), "z"), ((0.5, 0.5, -0.2 - 1e-6), "z")])
def test_just_past_edge_of_third_axis(point, axis):
    axes = axes_3d()
    with pytest.raises(TableRangeError) as caught:
        multilinear(axes, grid_values(axes, trilinear), [point])
    assert caught.value.axis == axis


def test_out_of_range_point_among_good_ones():
    axes = axes_2d()
    values = grid_values(axes, bilinear)
    with pytest.raises(TableRangeError) as caught:
        multilinear(axes, values, [(0.5, 0.5), (0.2, 1.7), (0.4, 0.4)])
    assert caught.value.axis == "y"
    assert caught.value.value == pytest.approx(1.7)


@pytest.mark.parametrize("point", [(np.nan, 0.5), (0.5, np.nan)])
def test_not_a_number_is_refused(point):
    axes = axes_2d()
    with pytest.raises(ValueError):
        multilinear(axes, grid_values(axes, bilinear), [point])


def test_wrong_coordinate_count_is_refused():
    axes = axes_2d()
    with pytest.raises(ValueError):
        multilinear(axes, grid_values(axes, bilinear), [(0.5, 0.5, 0.5)])


@pytest.mark.parametrize("low, high, count", [(0.0, 1.0, 1), (1.0, 1.0, 5), (1.0, 0.0, 5)])
def test_axis_needs_two_points_and_a_span(low, high, count):
    with pytest.raises(ValueError):
        UniformAxis(low, high, count, name="u")
