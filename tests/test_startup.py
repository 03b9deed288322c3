import numpy as np
import pytest

from adsm import pwm, spice, startup


def test_settles_after_the_slow_periods():
    early = np.array([20e-6, 50e-6, 70e-6])
    steady = 80e-6 + 10e-6 * np.arange(20)
    assert startup.settle_time(np.concatenate([early, steady]), 11e-6) == pytest.approx(59e-6)


def test_steady_from_the_ramp():
    rising = 15e-6 + 10e-6 * np.arange(30)
    assert startup.settle_time(rising, 11e-6) == pytest.approx(4e-6)


def test_edges_before_the_ramp_end_do_not_count():
    rising = np.concatenate([[1e-6, 2e-6], 15e-6 + 10e-6 * np.arange(30)])
    assert startup.settle_time(rising, 11e-6) == pytest.approx(4e-6)


def test_no_limit_cycle_fails():
    with pytest.raises(pwm.MeasurementError):
        startup.settle_time(np.array([20e-6, 30e-6]), 11e-6)


def test_still_drifting_fails():
    rising = np.cumsum(10e-6 * 1.05 ** np.arange(30))
    with pytest.raises(pwm.MeasurementError):
        startup.settle_time(rising, 0.0)


def test_vx_settles_after_its_last_excursion():
    time = np.arange(100) * 1e-6
    vx = np.where(np.arange(100) < 40, 0.5, 0.74)
    assert startup.settle_within(time, vx, 11e-6) == pytest.approx(29e-6)


def test_vx_tolerance_is_one_percent():
    time = np.arange(100) * 1e-6
    vx = np.where(np.arange(100) < 40, 0.74 * 1.02, 0.74)
    assert startup.settle_within(time, vx, 11e-6) == pytest.approx(29e-6)
    vx = np.where(np.arange(100) < 40, 0.74 * 1.005, 0.74)
    assert startup.settle_within(time, vx, 11e-6) == 0.0


def test_vx_still_moving_fails():
    time = np.arange(100) * 1e-6
    vx = 0.5 + 0.003 * np.arange(100)
    vx[-1] = 0.5
    with pytest.raises(pwm.MeasurementError):
        startup.settle_within(time, vx, 11e-6)


def test_vx_garbled_fails():
    with pytest.raises(pwm.MeasurementError):
        startup.settle_within([0.0, 1e-6], [0.7, float("nan")], 0.0)


def write_startup(folder, low_power_starts):
    """Records of every case: normal loops steady from 40 us, low-power loops at 20 us from their own start."""
    time = np.arange(0, 1200e-6, 100e-9)
    steady = np.full_like(time, 0.74)
    for name in startup.RAMP_ENDS:
        outp = np.where((time >= 40e-6) & (np.mod(time - 40e-6, 10e-6) < 5e-6), 1.8, 0.0)
        np.savetxt(folder / name, np.column_stack([time, outp]))
        np.savetxt(folder / name.replace(".data", ".vx"), np.column_stack([time, steady]))
        np.savetxt(folder / name.replace(".data", ".vbp"), np.column_stack([time, steady]))
    for name, start in zip(startup.LOW_POWER_RAMP_ENDS, low_power_starts):
        outp = np.where((time >= start) & (np.mod(time - start, 20e-6) < 10e-6), 1.8, 0.0)
        np.savetxt(folder / name, np.column_stack([time, outp]))


@pytest.mark.parametrize("starts", [(100e-6, 311e-6, 200e-6), (311e-6, 200e-6, 100e-6)])
def test_lp_startup_is_the_slowest_low_power_case(tmp_path, monkeypatch, capsys, starts):
    write_startup(tmp_path, starts)
    monkeypatch.setattr(startup, "simulate", lambda lp: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert startup.main(["startup", "lp"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["lp_startup_us"]) == pytest.approx(300, abs=0.2)
    assert startup.main(["startup"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["settle_us"]) == pytest.approx(29, abs=0.2)
    assert "lp_startup_us" not in figures


def test_missing_low_power_record_fails(tmp_path, monkeypatch):
    write_startup(tmp_path, (100e-6, 200e-6, 300e-6))
    (tmp_path / "startup_low_full.data").unlink()
    monkeypatch.setattr(startup, "simulate", lambda lp: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert startup.main(["startup", "lp"]) == 1


def test_unknown_startup_argument_fails():
    assert startup.main(["startup", "sleep"]) == 2


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    return spice.Corner("tt", 27.0, 1.8, header, tmp_path / "netlist.spice", tmp_path, "")


def test_code_two_case_sets_only_its_middle_bit(corner):
    text = startup.deck(corner, "startup_fast_full_code2", 11e-6, "700u", False)
    assert "rtrim0 0 trim0" in text and "rtrim1 vdd trim1" in text and "rtrim2 0 trim2" in text
    assert "vinp sourcep 0 dc 1.2" in text and "vinn sourcen 0 dc 0.8" in text
    assert "rlp 0 lp" in text and "reltol" not in text


def test_low_power_case_holds_lp_high_at_its_tolerance(corner):
    text = startup.deck(corner, "startup_low", 11e-6, "1200u", True)
    assert "rtrim0 vdd trim0" in text and "rtrim1 vdd trim1" in text and "rtrim2 0 trim2" in text
    assert "rlp vdd lp" in text and "reltol=4e-4" in text and "tran 100n 1200u uic" in text
    assert "@" not in text


def test_simulation_failure_fails_the_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")

    def broken(lp):
        raise spice.SimulationError("startup_fast: ngspice exit 1")

    monkeypatch.setattr(startup, "simulate", broken)
    assert startup.main(["startup"]) == 1
