# ==============================================================================
# test_rtl.py  conversion control in Icarus and in ngspice
# ==============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"

WINDOW_CYCLES = 16
WARMUP_CYCLES = 12
CAPTURE_CYCLES = 4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def build(target):
    result = subprocess.run(["make", "-f", "rtl/build.mk", target], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"make {target} failed:\n{result.stdout}\n{result.stderr}"


def measures(text):
    return {name: float(value) for name, value in
            re.findall(rf"(?m)^(\w+)\s+=\s+({NUMBER})(?:\s|$)", text)}


# ------------------------------------------------------------------------------
# Icarus testbench
# ------------------------------------------------------------------------------

def test_ctrl_bench():
    build("build/rtl/tb_ctrl.vvp")
    result = subprocess.run(["vvp", "-n", str(BUILD / "tb_ctrl.vvp")], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    summary = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", result.stdout)
    assert summary, f"no summary line:\n{output}"
    passed, failed = (int(count) for count in summary[-1])
    assert failed == 0 and passed > 0, output
    assert result.returncode == 0, output


# ------------------------------------------------------------------------------
# Co-simulation smoke test
# ------------------------------------------------------------------------------

def test_cosim_smoke():
    build("build/rtl/mobilitysense_ctrl.vvp")
    result = subprocess.run(["ngspice", "-b", str(SMOKE_DECK.relative_to(ROOT))], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    # ngspice exits 0 when Icarus can't load the image or a measure fails
    trouble = re.findall(r"(?im)^.*(error|unable to open|mismatched|failed|can not be reused).*$", output)
    assert not trouble, "\n".join(trouble)

    values = measures(result.stdout)
    window = WINDOW_CYCLES * values["clk_period"]
    for conversion in (1, 2):
        for code, period in (("temp_code", "osc_p_period"), ("vth_code", "osc_v_period")):
            expected = window / values[period]
            read = values[f"{code}_{conversion}"]
            assert read == round(read), f"{code}_{conversion} = {read} is not a whole count"
            assert abs(read - expected) <= 1.0, f"{code}_{conversion} = {read:.0f}, {expected:.2f} expected"

    assert values["done_time_1"] < values["done_time_2"]

    # MODE rises to PMOS inside the first window, so mode_p rises with the first done and the second
    # conversion waits the full warm-up
    assert (values["mode_out_1"], values["mode_out_2"]) == (0.0, 1.0)
    assert abs(values["mode_p_time"] - values["done_time_1"]) < 0.01 * values["clk_period"]
    cycles = (values["done_time_2"] - values["done_time_1"]) / values["clk_period"]
    assert abs(cycles - (WARMUP_CYCLES + WINDOW_CYCLES + CAPTURE_CYCLES)) < 0.1, f"{cycles:.2f} cycles between dones"
