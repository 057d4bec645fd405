# ==============================================================================
# test_resistor.py  card values of the unit resistor
# ==============================================================================

import pytest

from mobilitysense import resistor


def test_unit_matches_flat_simulation_at_25c():
    # ngspice-45 reads 538.26 kOhm at 25 C for the unit, where the coefficient plays no part
    assert resistor.unit_resistance(25.0) == pytest.approx(538.26e3, rel=2e-4)


def test_coefficient_sign_and_size():
    assert resistor.tc1_body(2000.0) == pytest.approx(-2.47e-3)
    assert resistor.unit_resistance(70.0) < resistor.unit_resistance(0.0)
    assert resistor.body_ratio(70.0) == pytest.approx(1 - 2.47e-3 * 45 + 2.7e-6 * 45 ** 2)


def test_corners_order():
    assert resistor.unit_resistance(27.0, "low") < resistor.unit_resistance(27.0) < resistor.unit_resistance(27.0, "high")


def test_restore_line_form():
    line = resistor.restore_line(70.0, "high")
    assert line.startswith(".param sw_sky130_fd_pr__res_xhigh_po_rs = {")
    assert "corner_factor" in line and "GAUSS(0,0.04,1)" in line
    value = float(line.split("{")[1].split("+")[0])
    assert value == pytest.approx(2300.0 * resistor.body_ratio(70.0, 2300.0))


def test_unknown_corner():
    with pytest.raises(ValueError):
        resistor.unit_resistance(27.0, "nokit")
