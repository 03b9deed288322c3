import numpy as np
import pytest

from adsm import powerdown, pwm

VDD = 1.8


def square(time, starts, period, high=VDD):
    """A 50 % square wave of the given period from each start, low elsewhere."""
    phase = np.mod(time - starts, period)
    return np.where((time >= starts) & (phase < period / 2), high, 0.0)


def test_average_current_is_the_mean_into_vdd():
    time = np.linspace(0, 100e-6, 1001)
    branch = np.where(time < 50e-6, -3e-6, -5e-9)
    assert powerdown.average_current(time, branch, 80e-6, 100e-6) == pytest.approx(5e-9)
    assert powerdown.average_current(time, branch, 40e-6, 60e-6) == pytest.approx(1.5025e-6, rel=1e-2)


def test_average_current_without_samples_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(pwm.MeasurementError):
        powerdown.average_current(time, -np.ones(11), 20e-6, 40e-6)


def test_pulse_window_finds_both_edges():
    time = np.linspace(0, 200e-6, 2001)
    pd = np.where((time > 100e-6) & (time < 160e-6), VDD, 0.0)
    rise, fall = powerdown.pulse_window(time, pd, VDD)
    assert rise == pytest.approx(100.05e-6)
    assert fall == pytest.approx(159.95e-6)


def test_pulse_window_swapped_edges_fail():
    time = np.linspace(0, 200e-6, 2001)
    pd = np.where((time > 100e-6) & (time < 160e-6), 0.0, VDD)
    with pytest.raises(pwm.MeasurementError):
        powerdown.pulse_window(time, pd, VDD)


def test_outputs_held_in_both_orders():
    time = np.linspace(0, 100e-6, 1001)
    low = np.zeros_like(time)
    high = np.full_like(time, VDD)
    assert powerdown.outputs_held(time, low, high, 10e-6, 90e-6, VDD)
    assert not powerdown.outputs_held(time, high, low, 10e-6, 90e-6, VDD)
    glitch = low.copy()
    glitch[500] = VDD / 2
    assert not powerdown.outputs_held(time, glitch, high, 10e-6, 90e-6, VDD)
    assert powerdown.outputs_held(time, glitch, high, 60e-6, 90e-6, VDD)


def test_wakeup_counts_from_the_fall_of_pd():
    time = np.arange(0, 600e-6, 50e-9)
    running = square(time, 0.0, 10e-6) * (time < 100e-6)
    waking = square(time, 190e-6, 10e-6)
    rise = powerdown.wakeup_time(time, running + waking, VDD, 100e-6, 160e-6)
    assert rise == pytest.approx(30e-6, abs=0.1e-6)


def test_wakeup_without_activity_before_pd_fails():
    time = np.arange(0, 600e-6, 50e-9)
    with pytest.raises(pwm.MeasurementError):
        powerdown.wakeup_time(time, square(time, 190e-6, 10e-6), VDD, 100e-6, 160e-6)


def test_operating_currents(tmp_path):
    path = tmp_path / "op.data"
    path.write_text(" 1.8 -2e-09  1.8 -7e-09  1.8 -3e-09  1.8 -1e-09  1.8 1.8\n")
    currents, pd = powerdown.operating_currents(path, 4)
    assert list(currents) == pytest.approx([2e-9, 7e-9, 3e-9, 1e-9])
    assert pd == pytest.approx(1.8)


@pytest.mark.parametrize("text", ["", " 1.8 -2e-09  1.8 nan  1.8 -3e-09  1.8 -1e-09  1.8 1.8\n",
                                  " 1.8 -2e-09  1.8 -3e-09\n", "garbled\n"])
def test_operating_currents_garbled_fails(tmp_path, text):
    path = tmp_path / "op.data"
    path.write_text(text)
    with pytest.raises(pwm.MeasurementError):
        powerdown.operating_currents(path, 4)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(pwm.MeasurementError):
        powerdown.read_columns(tmp_path / "absent.data", 3)


def write_bench(folder, cases, op_currents, pd_currents, wake_periods):
    """wrdata files of a whole bench: loops at 10 us, pd from 100 us to 160 us."""
    time = np.arange(0, 1300e-6, 100e-9)
    pd = np.where((time > 100e-6) & (time < 160e-6), VDD, 0.0)
    np.savetxt(folder / "powerdown_pd.data", np.column_stack([time, pd]))
    row = []
    for current in op_currents:
        row += [VDD, -current]
    np.savetxt(folder / "powerdown_op.data", [row + [VDD, VDD]])
    for (case, name), current, start in zip(cases.items(), pd_currents, wake_periods):
        outp = square(time, 0.0, 10e-6) * (time < 100e-6) + square(time, start, 10e-6)
        outn = VDD - outp
        supply = np.where((time > 101e-6) & (time < 161e-6), -current, -3e-6)
        np.savetxt(folder / name, np.column_stack([time, outp, time, outn, time, supply]))


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


@pytest.mark.parametrize("mode", ["normal", "lp"])
@pytest.mark.parametrize("order", [1, -1])
def test_main_picks_the_worst(tmp_path, monkeypatch, capsys, order, mode):
    prefix, cases = powerdown.MODES[mode]
    currents = [4e-9, 9e-9][::order]
    op = [8e-9, 3e-9][::order]
    starts = [170e-6, 240e-6][::order]
    write_bench(tmp_path, cases, op, currents, starts)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert powerdown.main(["powerdown", mode]) == 0
    result = figures(capsys.readouterr().out)
    assert result[f"{prefix}pd_current_na"] == pytest.approx(9, abs=0.01)
    assert result[f"{prefix}pd_current_op_na"] == pytest.approx(8, abs=0.01)
    assert result[f"{prefix}wakeup_us"] == pytest.approx(240 - 160 + 0.05, abs=0.2)
    assert result[f"{prefix}outputs_held"] == 1


def test_main_missing_file_fails(tmp_path, monkeypatch):
    prefix, cases = powerdown.MODES["lp"]
    write_bench(tmp_path, cases, [1e-9] * 2, [1e-9] * 2, [200e-6] * 2)
    (tmp_path / "powerdown_low.data").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert powerdown.main(["powerdown", "lp"]) == 1


def test_main_unknown_mode_fails():
    assert powerdown.main(["powerdown", "sleep"]) == 2
