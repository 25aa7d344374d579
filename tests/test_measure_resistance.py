import pytest

from measure import MeasureError
from measure.resistance import Net, uniform


def strip(metal, length, width):
    return {metal: [[0.0, 0.0, length, width]]}


def test_a_strip_is_its_squares():
    net = Net(strip("met3", 10.0, 1.0), (0.0, 0.0, 10.0, 1.0), step=0.1)
    left = net.area("met3", 0.0, 0.0, 0.1, 1.0)
    right = net.area("met3", 9.9, 0.0, 10.0, 1.0)
    drops = net.solve(left, [uniform([right])])
    # the terminals are the end columns of cells, whose centres lie 9.9 um apart
    assert drops[right, 0].mean() == pytest.approx(0.047 * 9.9, rel=1e-6)


def test_cuts_in_parallel():
    shapes = {"met1": [[0.0, 0.0, 1.0, 1.0]], "met2": [[0.0, 0.0, 1.0, 1.0]],
              "via1": [[0.3, 0.5], [0.7, 0.5]]}
    net = Net(shapes, (0.0, 0.0, 1.0, 1.0), step=0.1)
    below = net.area("met1", 0.0, 0.0, 1.0, 1.0)
    above = net.area("met2", 0.0, 0.0, 1.0, 1.0)
    # the plates held at one voltage each leave the two cuts alone
    ground = list(below)
    drops = net.solve(ground, [[(node, 1.0 / len(above)) for node in above]])
    assert drops[above, 0].mean() == pytest.approx(4.5 / 2, rel=0.05)


def test_a_moved_drawing_fails():
    net = Net({"met1": [[0.0, 0.0, 1.0, 1.0]], "via1": [[0.5, 0.5]]}, (0.0, 0.0, 1.0, 1.0))
    with pytest.raises(MeasureError):
        net.cuts("via1", 0.0, 0.0, 1.0, 1.0, expected=2)
