import pytest

from adsm import spice


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt adsm_bias vdd vss ibias\n"
                       "xm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                       ".ends\n")
    return spice.Corner("tt", 27.0, 1.8, header, netlist, tmp_path, "")


def option_line(text):
    return next(line for line in text.splitlines() if line.startswith(".option"))


def tran_line(text):
    return next(line.strip() for line in text.splitlines() if line.strip().startswith("tran "))


def test_deck_defaults_to_the_search_setting(corner):
    text = spice.deck(corner, "case", 27.0, 1.8, 3, "dc 1.2", "dc 0.8", "500u")
    assert "reltol=4e-4" in option_line(text)
    assert tran_line(text) == "tran 200n 500u"


def test_deck_takes_step_and_reltol_of_the_run(corner):
    text = spice.deck(corner, "case", 27.0, 1.8, 3, "dc 1.2", "dc 0.8", "500u", "20n", "1e-4")
    assert "reltol=1e-4" in option_line(text)
    assert "4e-4" not in option_line(text)
    assert tran_line(text) == "tran 20n 500u"
    assert "@step@" not in text and "@reltol@" not in text


def test_deck_without_the_bias_cell_fails(corner):
    corner.netlist.write_text(".subckt adsm_gm a b\n.ends\n")
    with pytest.raises(spice.SimulationError):
        spice.deck(corner, "case", 27.0, 1.8, 3, "dc 1.2", "dc 0.8", "500u")


@pytest.mark.parametrize("switch, sampled", [("0", False), ("1", True)])
def test_mismatch_sample_from_the_header(corner, switch, sampled):
    corner.header.write_text(f"* tt\n.param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n.temp 27\n")
    assert corner.sampled is sampled


def test_header_without_the_mismatch_switch_fails(corner):
    with pytest.raises(spice.SimulationError, match="mismatch"):
        corner.sampled
