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
