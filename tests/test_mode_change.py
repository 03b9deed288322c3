import numpy as np
import pytest

from adsm import mode_change, pwm

VDD = 1.8


def record(lp_settles, normal_settles):
    """Loop at 10 us, at 20 us from lp_settles after lp rises at 150 us, at 10 us again from normal_settles after lp falls at 550 us."""
    time = np.arange(0, 850e-6, 50e-9)
    edges = list(np.arange(0, 150e-6, 10e-6))
    edges += list(np.arange(150e-6 + lp_settles, 550e-6, 20e-6))
    edges += list(np.arange(550e-6 + normal_settles, 850e-6, 10e-6))
    outp = np.zeros_like(time)
    for start in edges:
        outp[(time >= start) & (time < start + 4e-6)] = VDD
    lp = np.where((time > 150e-6) & (time < 550e-6), VDD, 0.0)
    return time, outp, lp


@pytest.mark.parametrize("settles", [(60e-6, 25e-6), (25e-6, 60e-6)])
def test_each_change_is_timed_from_its_own_edge(settles):
    time, outp, lp = record(*settles)
    to_low_power, to_normal = mode_change.mode_settling(time, outp, lp, VDD)
    assert to_low_power == pytest.approx(settles[0], abs=0.1e-6)
    assert to_normal == pytest.approx(settles[1], abs=0.1e-6)


def test_swapped_lp_fails():
    time, outp, lp = record(60e-6, 25e-6)
    with pytest.raises(pwm.MeasurementError):
        mode_change.mode_settling(time, outp, VDD - lp, VDD)


def test_main_prints_the_worse(tmp_path, monkeypatch, capsys):
    time, outp, lp = record(60e-6, 25e-6)
    np.savetxt(tmp_path / "mode_change.data", np.column_stack([time, outp, time, lp]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert mode_change.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settle_us"]) == pytest.approx(60, abs=0.1)
    assert float(figures["to_lp_settle_us"]) == pytest.approx(60, abs=0.1)
    assert float(figures["to_normal_settle_us"]) == pytest.approx(25, abs=0.1)


def test_main_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert mode_change.main() == 1
