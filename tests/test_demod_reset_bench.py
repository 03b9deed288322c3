import shutil
import subprocess

import pytest

from adsm import demod_reset_bench

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


def test_no_unknown_outputs_after_reset(tmp_path):
    assert demod_reset_bench.unknown_outputs(tmp_path) == 0


def test_integrator_out_of_reset_is_counted(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    shutil.copy(demod_reset_bench.RTL, rtl)
    patch = demod_reset_bench.ROOT / "tests" / "faults" / "cic_integrator_reset.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    assert demod_reset_bench.unknown_outputs(tmp_path / "run", rtl=rtl / "adsm_demod.sv") > 0
