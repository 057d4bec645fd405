# ==============================================================================
# test_demo.py  figures from a signoff sim line
# ==============================================================================

import pytest

from mobilitysense import demo


def test_single_figures_and_ranges():
    values = demo.parse("trim_gain=278.2, f_p_khz=86.533..86.668, temp_code_2=42")
    assert values == {"trim_gain": 278.2, "temp_code_2": 42.0}


@pytest.mark.parametrize("line", ["trim_gain", "trim_gain=abc"])
def test_garbled(line):
    with pytest.raises(SystemExit, match="unreadable"):
        demo.parse(line)


def trim_figures():
    from mobilitysense import decoder
    trim = decoder.trim((80.0e3, 93.0e3), (94.0e3, 98.0e3))
    return {"trim_gain": trim.gain, "trim_offset_k": trim.offset_k, "trim_vgs_low_v": trim.vgs_low, "trim_vgs_high_v": trim.vgs_high}


def test_report_gives_resolution_beside_each_reading():
    conversion = {"temp_code_2": 44.0, "vth_code_2": 47.0, "f_p_khz": 88.0, "f_v_khz": 95.0}
    lines = demo.report(trim_figures(), conversion)
    readings = [line for line in lines if line.startswith("from the")]
    assert len(readings) == 2
    for line in readings:
        assert "C per count at N = 4" in line and "C per count at N = 10" in line


def test_report_names_missing_figures():
    with pytest.raises(SystemExit, match="f_p_khz"):
        demo.report(trim_figures(), {"temp_code_2": 44.0, "vth_code_2": 47.0, "f_v_khz": 95.0})


def test_progress_lines_per_run(tmp_path, capsys):
    progress = demo.Progress(tmp_path)
    folder = tmp_path / "trim" / "spec" / "trim" / "tt_temp_27"
    folder.mkdir(parents=True)
    progress.poll()
    (folder / "trim_10c.sp").write_text("* deck\n")
    progress.poll()
    (folder / "trim_60c.sp").write_text("* deck\n")
    progress.poll()
    progress.finish()
    lines = [line.split("] ", 1)[1] for line in capsys.readouterr().out.strip().split("\n")]
    assert lines == ["trim: ngspice run trim_10c started", "trim: ngspice run trim_10c ended",
                     "trim: ngspice run trim_60c started", "trim: ngspice run trim_60c ended"]
