import shutil
import subprocess
from pathlib import Path

import pytest

from adsm import demod_bench, demod_record, flow_activity

CASES = Path(__file__).parent / "cases"


def test_known_report():
    power, annotated, total = flow_activity.figures((CASES / "activity_power.log").read_text())
    assert power == {"slow": 913.832, "fast": 1320.031}
    assert (annotated, total) == (8600, 8642)


def test_garbled_report_fails():
    with pytest.raises(flow_activity.ReportError):
        flow_activity.figures((CASES / "activity_power_garbled.log").read_text())


def test_report_without_annotation_fails():
    text = (CASES / "activity_power.log").read_text().replace("Annotated 8600 pin activities.\n", "")
    with pytest.raises(flow_activity.ReportError):
        flow_activity.figures(text)


def test_no_annotated_pin_fails():
    text = (CASES / "activity_power.log").read_text()
    text = text.replace("Annotated 8600 pin", "Annotated 0 pin").replace("vcd          8600\n", "")
    with pytest.raises(flow_activity.ReportError):
        flow_activity.figures(text)


def test_zero_power_fails():
    text = (CASES / "activity_power.log").read_text().replace("= 913.832", "= 0.000")
    with pytest.raises(flow_activity.ReportError):
        flow_activity.figures(text)


def test_main_prints_no_figure_on_failure(tmp_path, capsys):
    assert flow_activity.main(["", str(tmp_path / "missing.log")]) == 1
    assert "=" not in capsys.readouterr().out


def test_committed_record_is_a_cut_of_the_sine():
    release, stop, initial, times, levels = demod_record.read_record(CASES / "demod_sine_tt.edges")
    assert release == demod_bench.RELEASE_FS
    assert stop == demod_bench.stop_fs(demod_bench.FIRST_CODE + demod_record.CODES)
    assert times.size > 0 and times[-1] < stop
    assert (levels[1:] != levels[:-1]).all()


def test_cut_keeps_a_prefix(tmp_path):
    source = tmp_path / "sine.edges"
    stop = demod_bench.stop_fs(demod_bench.FIRST_CODE + 4)
    times = [1000, stop // 2, stop - 1, stop + 1]
    demod_bench.write_record(source, times, [1, 0, 1, 0], stop + 2, 0)
    assert demod_record.cut(source, tmp_path / "cut.edges", 4) == 3
    assert demod_record.read_record(tmp_path / "cut.edges")[1] == stop


def test_cut_of_a_short_record_fails(tmp_path):
    source = tmp_path / "sine.edges"
    demod_bench.write_record(source, [1000], [1], demod_bench.stop_fs(8), 0)
    with pytest.raises(demod_record.RecordError):
        demod_record.cut(source, tmp_path / "cut.edges", 32)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_harness_dumps_the_dut_when_asked(tmp_path):
    harness = demod_bench.Harness(tmp_path)
    record = tmp_path / "high.edges"
    demod_bench.write_record(record, [1000], [1], demod_bench.stop_fs(1), 0)
    subprocess.run(["vvp", "-n", str(harness.image), f"+edges={record}", f"+codes={tmp_path / 'high.codes'}",
                    f"+vcd={tmp_path / 'high.vcd'}"], check=True, capture_output=True)
    header = (tmp_path / "high.vcd").read_text().split("$enddefinitions")[0]
    assert "$scope module adsm_demod_tb $end" in header
    assert "$scope module dut $end" in header
    assert " integrator1 " in header
