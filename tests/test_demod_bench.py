import shutil

import numpy as np
import pytest

from adsm import demod_bench

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


def test_logic_matches_reference_on_a_square(tmp_path):
    harness = demod_bench.Harness(tmp_path)
    rising = np.arange(20e-9, 1.2e-3, 1 / 77e3)
    result = harness.run("square", rising, rising + 0.3 / 77e3, 8)
    assert len(result[0]) == 8
    assert demod_bench.differences(*result) == 0


def test_a_changed_code_is_counted(tmp_path):
    harness = demod_bench.Harness(tmp_path)
    logic_edges, logic_codes, valid_edges, reference = harness.run("high", *demod_bench.held_record(1), 6)
    reference[4] += 1
    assert demod_bench.differences(logic_edges, logic_codes, valid_edges, reference) == 1
