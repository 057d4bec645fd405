# ==============================================================================
# resistor.py  res_xhigh_po card values and coefficient restore
# ==============================================================================

# Unit resistor
UNIT_W_UM = 0.35
UNIT_L_UM = 73.0

# Card constants
TNOM_C = 25.0
TC2_BODY = 2.7e-6
TC1_HEAD = -4.3e-4
TC2_HEAD = -1.3e-5
SHEET_OHM_SQ = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}
HEAD_FACTOR = {"typical": 1.0, "high": 1.125, "low": 0.875}


def sheet(res="typical"):
    """Sheet resistance of the body in ohms per square at a resistor corner."""
    return SHEET_OHM_SQ[res_key(res)]


def tc1_body(sheet):
    return -1.47e-3 - 5e-7 * sheet


def body_ratio(temp_c, sheet=SHEET_OHM_SQ["typical"]):
    """r(T) of the card's body resistance, relative to 25 C."""
    dt = temp_c - TNOM_C
    return 1.0 + tc1_body(sheet) * dt + TC2_BODY * dt * dt


def unit_resistance(temp_c, res="typical", w=UNIT_W_UM, l=UNIT_L_UM):
    """One unit's resistance in ohms as the card states it, coefficient included."""
    sheet_ohm = sheet(res)
    crowding = 0.0672 * max(0.69 - w, 0.0)
    w_eff = w - 0.056
    body = sheet_ohm * (l - 0.0592) / (w_eff - crowding)
    head = 188.2 / (w_eff - crowding + 1.41) * HEAD_FACTOR[res_key(res)]
    dt = temp_c - TNOM_C
    head_ratio = 1.0 + TC1_HEAD * dt + TC2_HEAD * dt * dt
    return body * body_ratio(temp_c, sheet_ohm) + 2.0 * head * head_ratio


def restore_line(temp_c, res="typical"):
    """The .param line that puts the card's body coefficient back for one run.

    ngspice drops the coefficient of the behavioural body resistor, so the sheet value is scaled by r(T)
    instead. Only the kit's own form of the line is honoured; a plain number is ignored silently.
    """
    sheet_ohm = sheet(res)
    value = sheet_ohm * body_ratio(temp_c, sheet_ohm)
    return (f".param sw_sky130_fd_pr__res_xhigh_po_rs = {{{value:.4f}+corner_factor*0.0}}"
            " + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)")


def res_key(res):
    key = {"": "typical", "typ": "typical", "nom": "typical", "typical": "typical",
           "high": "high", "low": "low"}.get(res or "")
    if key is None:
        raise ValueError(f"unknown resistor corner {res!r}")
    return key
