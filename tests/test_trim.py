import pytest

from adsm import trim


def table(depths):
    calls = []

    def measure(code):
        calls.append(code)
        return depths[code]

    return measure, calls


def linear(gain=0.8 * 17, offset=0.0):
    return {code: (gain / (14 + code) + offset, -gain / (14 + code) + offset) for code in range(8)}


def test_code_three_when_centred():
    measure, calls = table(linear())
    code, runs = trim.search(measure)
    assert code == 3
    assert len(calls) == 2


def test_walks_up_for_high_gain():
    measure, calls = table(linear(gain=0.8 * 19))
    code, _ = trim.search(measure)
    assert code == 5
    assert calls == [3, 4, 5, 6]


def test_walks_down_for_low_gain():
    measure, _ = table(linear(gain=0.8 * 15))
    assert trim.search(measure)[0] == 1


def test_overloaded_codes_count_as_too_deep():
    depths = linear(gain=0.8 * 20)
    depths.update({0: (None, None), 1: (None, None), 2: (None, -0.99), 3: (0.97, None)})
    measure, _ = table(depths)
    assert trim.search(measure)[0] == 6


def test_offset_is_not_trimmed_as_gain():
    # the second review's case: 12 mV offset on 320 nA/V, code 3 is right
    gain = 320e-9
    depths = {code: ((0.4 + 0.012) * gain / ((14 + code) * 9.4e-9), (-0.4 + 0.012) * gain / ((14 + code) * 9.4e-9))
              for code in range(8)}
    measure, _ = table(depths)
    code, runs = trim.search(measure)
    assert code == 3
    assert 0.74 <= trim.worst_depth(*runs[3]) <= 0.86


@pytest.mark.parametrize("plus, minus, worst", [(0.83, -0.78, 0.83), (0.78, -0.83, 0.83), (0.75, -0.82, 0.75), (0.82, -0.75, 0.75)])
def test_worst_depth_in_both_orders(plus, minus, worst):
    assert trim.worst_depth(plus, minus) == pytest.approx(worst)


def test_no_limit_cycle_is_worst():
    assert trim.worst_depth(None, -0.8) == trim.OVERLOAD_DEPTH


def test_bounded_by_the_code_range():
    measure, calls = table({code: (2.0, -2.0) for code in range(8)})
    assert trim.search(measure)[0] == 3
    assert calls == [3, 4]


def test_unknown_start_fails():
    with pytest.raises(ValueError):
        trim.search(lambda code: (0.8, -0.8), start=9)


def test_walks_past_codes_that_overload():
    depths = {code: (None, None) for code in range(6)}
    depths[6] = (0.976, -0.976)
    depths[7] = (0.82, -0.82)
    measure, calls = table(depths)
    code, _ = trim.search(measure)
    assert code == 7
    assert calls == [3, 4, 5, 6, 7]


def test_drift_is_signed_gain_depth_change():
    runs = {3: (0.82, -0.78), 4: (0.75, -0.73)}
    assert trim.depth_drift(runs, 3, 0.80, -0.76) == pytest.approx(-0.02)
    assert trim.depth_drift(runs, 3, 0.84, -0.80) == pytest.approx(0.02)


def test_drift_ignores_offset():
    runs = {3: (0.80, -0.80)}
    assert trim.depth_drift(runs, 3, 0.85, -0.75) == pytest.approx(0.0)


def test_drift_refuses_missing_runs():
    runs = {3: (0.80, -0.80), 4: (None, -0.80)}
    with pytest.raises(ValueError):
        trim.depth_drift(runs, 2, 0.80, -0.80)
    with pytest.raises(ValueError):
        trim.depth_drift(runs, 4, 0.80, -0.80)
    with pytest.raises(ValueError):
        trim.depth_drift(runs, 3, 0.80, None)
