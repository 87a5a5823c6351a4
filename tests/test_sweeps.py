"""Known-answer tests of the measurement in the design-review sweep (scripts/quad_thd_sweep.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import quad_thd_sweep as q  # noqa: E402


def test_quasi_static_thd_cubic():
    # i = v + a v^3 under v = A sin: HD3 = (a A^2/4) / (1 + 3 a A^2/4)
    v = np.linspace(-0.15, 0.15, 601)
    for a in (-2.0, 4.0):
        want = 20 * math.log10(abs(a * 0.15 ** 2 / 4) / (1 + 3 * a * 0.15 ** 2 / 4))
        assert q.quasi_static_thd(v, v + a * v ** 3, 0.15) == pytest.approx(want, abs=0.05)


def test_quasi_static_thd_twice_the_cubic_is_6db_more():
    v = np.linspace(-0.15, 0.15, 601)
    t1 = q.quasi_static_thd(v, v + 0.5 * v ** 3, 0.15)
    t2 = q.quasi_static_thd(v, v + 1.0 * v ** 3, 0.15)
    assert t2 - t1 == pytest.approx(6.0, abs=0.1)


def test_quasi_static_thd_even_order_and_sign():
    # a square term gives HD2 = a A/2 whatever the sign of the slope
    v = np.linspace(-0.15, 0.15, 601)
    want = 20 * math.log10(0.3 * 0.15 / 2)
    assert q.quasi_static_thd(v, v + 0.3 * v ** 2, 0.15) == pytest.approx(want, abs=0.05)
    assert q.quasi_static_thd(v, -(v + 0.3 * v ** 2), 0.15) == pytest.approx(want, abs=0.05)


def test_quasi_static_thd_bad_input_fails():
    v = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(ValueError):
        q.quasi_static_thd(v, v, 0.15)  # the sweep does not reach the peak
    with pytest.raises(ValueError):
        q.quasi_static_thd(v[::-1], v, 0.05)  # not increasing


sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import offset_sensitivity as o  # noqa: E402


def test_group_rss_known():
    rss, total = o.group_rss({"quad": [3.0, -4.0], "fold": [0.0, 12.0]})
    assert rss == {"quad": 5.0, "fold": 12.0}
    assert total == pytest.approx(13.0)
