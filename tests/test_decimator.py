import numpy as np
import pytest

from adsm import decimator
from adsm.pwm import MeasurementError

RELEASE = 3


def held(level, codes):
    return decimator.decimate(np.full(RELEASE + decimator.RATIO * codes + 10, level), RELEASE)[0]


def square(carrier_hz, duty, codes):
    count = RELEASE + decimator.RATIO * codes + 10
    period = 1.0 / carrier_hz
    rising = np.arange(0.0, count * decimator.PERIOD + period, period) + 0.37e-9
    times, levels = decimator.edges_fs(rising, rising + duty * period)
    return decimator.decimate(decimator.sample(times, levels, count), RELEASE)[0]


def registers(samples, release, codes):
    """Cycle-by-cycle transcription of the logic after reset_sync_n rises."""
    mask = (1 << decimator.WIDTH) - 1
    meta = sync = 0
    first = second = third = 0
    count = 0
    stage = [0, 0, 0, 0]
    delay1 = delay2 = delay3 = comb1 = comb2 = comb3 = 0
    out = []
    edge = release + 1
    while len(out) < codes:
        pwm = int(samples[edge])
        difference = (comb2 - delay3) & mask
        signed = difference - (1 << decimator.WIDTH) if difference >> (decimator.WIDTH - 1) else difference
        new_comb3, new_delay3 = (signed >> decimator.SHIFT, comb2) if stage[2] else (comb3, delay3)
        new_comb2, new_delay2 = ((comb1 - delay2) & mask, comb1) if stage[1] else (comb2, delay2)
        new_comb1, new_delay1 = ((third - delay1) & mask, third) if stage[0] else (comb1, delay1)
        if stage[3]:
            out.append((edge, min(max(comb3, decimator.CODE_MIN), decimator.CODE_MAX)))
        third, second, first = (third + second) & mask, (second + first) & mask, (first + (1 if sync else -1)) & mask
        sync, meta = meta, pwm
        stage = [int(count == 4095)] + stage[:3]
        count = (count + 1) % 4096
        comb1, delay1, comb2, delay2, comb3, delay3 = new_comb1, new_delay1, new_comb2, new_delay2, new_comb3, new_delay3
        edge += 1
    return out


def test_held_high_is_positive_full_scale():
    assert list(held(1, 8)[3:]) == [decimator.CODE_MAX] * 5


def test_held_low_is_negative_full_scale():
    assert list(held(0, 8)[3:]) == [decimator.CODE_MIN] * 5


# 96 kHz sits on a CIC null; at 100 kHz the carrier folds to 4 kHz and leaves a ripple of about 12 codes
def test_half_duty_square_decodes_to_zero():
    codes = square(96e3, 0.5, 8)
    assert np.all(np.abs(codes[3:]) <= 1)


@pytest.mark.parametrize("duty, expected", [(0.75, 16384), (0.25, -16384)])
def test_depth_of_one_half(duty, expected):
    codes = square(96e3, duty, 8)
    assert np.all(np.abs(codes[3:] - expected) <= 2)


def test_codes_match_the_logic_register_by_register():
    samples = np.random.default_rng(3).integers(0, 2, RELEASE + decimator.RATIO * 6 + 10)
    codes, edges = decimator.decimate(samples, RELEASE)
    assert list(zip(edges, codes)) == registers(samples, RELEASE, codes.size)


def test_integrators_wrap_without_changing_codes():
    codes = held(1, 40)
    assert codes.size == 40 and np.all(codes[3:] == decimator.CODE_MAX)


def test_first_two_values_after_release_are_low():
    samples = np.ones(RELEASE + decimator.RATIO + 10, dtype=int)
    code = decimator.decimate(samples, RELEASE)[0][0]
    samples[RELEASE - 1:RELEASE + 1] = 0
    assert decimator.decimate(samples, RELEASE)[0][0] == code


def test_sampling_reads_the_level_before_each_clock_edge():
    at = int(decimator.clock_edge_fs(5))
    times, levels = np.array([at - 1, at + 1]), np.array([1, 0])
    assert list(decimator.sample(times, levels, 8)) == [0, 0, 0, 0, 0, 1, 0, 0]


def test_edge_on_a_clock_edge_moves_later():
    times, _ = decimator.edges_fs([decimator.clock_edge_fs(7) * 1e-15], [])
    assert times[0] == decimator.clock_edge_fs(7) + 1


def test_release_edge():
    assert decimator.release_edge(int(2.3 * decimator.PERIOD_FS)) == 3
    with pytest.raises(ValueError):
        decimator.release_edge(int(decimator.clock_edge_fs(2)))


@pytest.mark.parametrize("rising, falling", [([1e-6, 2e-6], [3e-6]), ([1e-6, np.nan], [2e-6]), ([-1e-6], [])])
def test_garbled_edges_fail(rising, falling):
    with pytest.raises(MeasurementError):
        decimator.edges_fs(rising, falling)


def test_samples_other_than_bits_fail():
    with pytest.raises(MeasurementError):
        decimator.decimate(np.full(RELEASE + decimator.RATIO * 2 + 10, 2), RELEASE)


def test_too_many_codes_asked_fail():
    with pytest.raises(MeasurementError):
        decimator.decimate(np.ones(RELEASE + decimator.RATIO * 2 + 10, dtype=int), RELEASE, count=3)


def test_quantisation_power():
    # 0.32 over 4 B f T^2 / 3 at 67 kHz
    assert decimator.quantisation_power(67e3) == pytest.approx(4 * 1e3 * 67e3 * decimator.PERIOD ** 2 / 3)
    assert decimator.baseline_db(400.0, 67e3) == pytest.approx(65.85, abs=0.02)


def test_baseline_combines_powers():
    alone = decimator.baseline_db(400.0, 67e3)
    assert decimator.baseline_db(alone, 67e3) == pytest.approx(alone - 3.0103, abs=1e-3)
