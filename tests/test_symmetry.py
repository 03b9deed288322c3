import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import symmetry


def rows(text):
    return {key: (here, there, difference) for key, _, here, there, difference
            in symmetry.table(symmetry.couplings(text))}


def swapped(text):
    for first, second in [("ctlp", "ctln"), ("intp", "intn")]:
        text = text.replace(first, "@").replace(second, first).replace("@", second)
    return text


def test_known_case():
    table = rows((CASES / "dac_coupling.spice").read_text())
    assert table[("ctlp", "trim0_bar")] == pytest.approx((0.15, 2.30, 2.15))
    assert table[("intp", "trim2")] == pytest.approx((0.99, 0.18, 0.81))
    assert table[("intp", "sink_common")] == pytest.approx((0.29, 2.34, 2.05))
    assert table[("ctlp", "vss")] == pytest.approx((0.5, 0.5, 0.0))
    assert table[("ctlp", "trim1")] == pytest.approx((0.04, 0.0, 0.04))
    assert table[("ctln", "ctlp")][2] == 0.0
    assert not any("sink_common" in key and "vss" in key for key in table)


def test_worst_in_both_orders():
    text = (CASES / "dac_coupling.spice").read_text()
    for case in (text, swapped(text)):
        worst = symmetry.table(symmetry.couplings(case))[0]
        assert set(worst[0]) | set(worst[1]) == {"ctlp", "ctln", "trim0_bar"}
        assert worst[4] == pytest.approx(2.15)


def test_command_prints_worst():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "symmetry.py"),
                             str(CASES / "dac_coupling.spice")], capture_output=True, text=True, check=True)
    assert result.stdout.splitlines()[-1] == "coupling_asymmetry_ff = 2.1500"


@pytest.mark.parametrize("name", ["missing.spice", "dac_coupling_garbled.spice"])
def test_bad_input_fails(name):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "symmetry.py"), str(CASES / name)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "coupling_asymmetry_ff" not in result.stdout


def test_no_steering_net_fails():
    with pytest.raises(ValueError):
        symmetry.table(symmetry.couplings("C0 a b 1f\n"))
