import pytest

from adsm import loop


def test_plain_dc_searches_at_the_default_tolerance():
    options = loop.arguments(["dc"])
    assert options.code is None
    assert options.reltol == loop.RELTOL


def test_held_code_and_tolerance():
    options = loop.arguments(["dc", "--code", "4", "--reltol", "1e-4"])
    assert options.code == 4
    assert options.reltol == "1e-4"


@pytest.mark.parametrize("code", ["0", "7"])
def test_both_ends_of_the_trim_range(code):
    assert loop.arguments(["dc", "--code", code]).code == int(code)


@pytest.mark.parametrize("argv", [
    ["dc", "--code", "8"],
    ["dc", "--code", "-1"],
    ["dc", "--code", "3.5"],
    ["dc", "--code", "three"],
    ["dc", "--code"],
    ["dc", "--reltol", "0"],
    ["dc", "--reltol", "-1e-4"],
    ["dc", "--reltol", "1e-4x"],
    ["dc", "--reltol", "nan"],
    ["dc", "--reltol", "2"],
    ["sine", "--code", "3"],
    ["ac"],
    [],
])
def test_wrong_arguments_fail(argv, capsys):
    with pytest.raises(SystemExit) as exited:
        loop.arguments(argv)
    assert exited.value.code == 2


def test_held_code_runs_only_itself_at_27_c(monkeypatch):
    bench = loop.Bench(None, "1e-4")
    calls = []
    monkeypatch.setattr(bench, "measure", lambda code, prefix: calls.append((code, prefix)) or (0.78, -0.74))
    monkeypatch.setattr(loop.trim, "search", lambda measure: pytest.fail("a held code must not search"))
    assert bench.hold(4) == 4
    assert calls == [(4, "held")]
    assert loop.trim.depth_drift(bench.search_runs, 4, 0.80, -0.76) == pytest.approx(0.02)


def test_sine_in_lp():
    assert loop.arguments(["sine", "--lp"]).lp
    assert not loop.arguments(["sine"]).lp


@pytest.mark.parametrize("plus, minus", [(18.2e3, 24.9e3), (24.9e3, 18.2e3)])
def test_slowest_carrier_in_both_orders(plus, minus):
    carriers = {"lp_plus": plus, "lp_minus": minus, "corner_plus": 9e3}
    assert loop.slowest_carrier(carriers, ("lp_plus", "lp_minus")) == pytest.approx(18.2e3)


def test_slowest_carrier_needs_every_run():
    with pytest.raises(loop.pwm.MeasurementError, match="lp_minus"):
        loop.slowest_carrier({"lp_plus": 18.2e3}, ("lp_plus", "lp_minus"))
