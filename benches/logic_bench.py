# ==============================================================================
# logic_bench.py  conversion control in Icarus at the model's rates
# ==============================================================================
"""Command bench: the conversion control's self-checking and reset testbenches in Icarus.

The oscillator rates are the model's at each of its temperatures and corners, and every expected code is the
decoder's. The MODE input steps through its four values, changing both while idle and during conversions with
start held high. The figures are the failed checks of both testbenches, the values of N converted and checked,
and the outputs found unknown after reset.
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from mobilitysense import decoder, model

from .command import BenchError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mobilitysense_ctrl.sv"
TESTBENCHES = ROOT / "tests" / "rtl"

# Tools and time-outs
IVERILOG = "iverilog"
VVP = "vvp"
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 900

# Stimulus
N_VALUES = range(decoder.N_MIN, decoder.N_MAX + 1)
N_BELOW = (0, 3)
N_ABOVE = (11, 15)
OVER_RANGE = 1.25
PHASE_LIMIT_NS = 10000.0
PHASE_START = 0.137
PHASE_STEPS = (0.618034, 0.414214)
COLUMNS = "label n run_p run_v period_p_ns period_v_ns phase_p_ns phase_v_ns code_p code_v drop mode mode_out"
LINE_CHARS = 255

# MODE input and the channel it selects. Any six steps in a row, wrapping round, hold every code and every
# pair of channels in turn (NMOS then NMOS, NMOS then PMOS and so on), because the shortest sequence of the
# plan has six conversions.
MODE_NMOS = 0
MODE_PMOS = 1
MODE_RETENTION = 2
MODE_SPARE = 3
MODE_STEPS = (MODE_PMOS, MODE_PMOS, MODE_NMOS, MODE_RETENTION, MODE_SPARE)

# Summaries
LOGIC_NAMES = ("rows", "conversions", "checks", "failures", "n_values_checked", "mode_changes")
RESET_NAMES = ("checks", "failures", "samples", "unknown_outputs")


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Conversion:
    """One conversion: the n input, each channel's rate (0 Hz for a stopped oscillator), whether start
    falls in the middle of its window, and the MODE input in force when it starts."""
    label: str
    n: int
    f_p_hz: float
    f_v_hz: float
    drop: bool = False
    mode: int = MODE_NMOS

    @property
    def exponent(self):
        return min(max(self.n, decoder.N_MIN), decoder.N_MAX)

    @property
    def code_p(self):
        return decoder.frequency_to_code(self.f_p_hz, self.exponent)

    @property
    def code_v(self):
        return decoder.frequency_to_code(self.f_v_hz, self.exponent)

    @property
    def mode_out(self):
        return channel(self.mode)


def channel(mode):
    """The channel that MODE selects. The retention and spare codes run the NMOS channel."""
    return MODE_PMOS if mode == MODE_PMOS else MODE_NMOS


def model_rates():
    """The model's rates at every temperature and corner, checked for use as stimulus."""
    try:
        rates = model.logic_rates()
    except (model.ModelError, OSError) as error:
        raise BenchError(f"model.logic_rates() gives no rates: {error}") from None
    return checked_rates(rates)


def checked_rates(rates):
    rates = list(rates)
    if not rates:
        raise BenchError("the model gives no rates")
    for rate in rates:
        label = getattr(rate, "label", None)
        if not isinstance(label, str) or not label.strip() or label.strip().startswith("#"):
            raise BenchError(f"rate label {label!r} is not a usable name")
        for name in ("f_p_hz", "f_v_hz"):
            value = getattr(rate, name, None)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0.0:
                raise BenchError(f"{name} of {label} is {value!r}, not a positive rate")
    return rates


def over_range_hz(exponent):
    """A rate that overfills the code at N by the margin OVER_RANGE."""
    full = (decoder.CODE_FULL + 1) * decoder.periods_per_count(exponent) * decoder.CLOCK_HZ / 2 ** exponent
    return OVER_RANGE * full


def with_modes(sequences):
    """The sequences joined, with MODE taken in turn from MODE_STEPS. A step is skipped where a sequence would
    start in the channel that the one before ended in, so that every start from idle changes the channel."""
    conversions = []
    step = 0
    for sequence in sequences:
        while conversions and channel(MODE_STEPS[step % len(MODE_STEPS)]) == conversions[-1].mode_out:
            step += 1
        for conversion in sequence:
            conversions.append(replace(conversion, mode=MODE_STEPS[step % len(MODE_STEPS)]))
            step += 1
    return conversions


def plan(rates):
    """Conversions in order. Each value of N gets one sequence with start held high, ended by start falling
    mid-window: every rate, n outside 4 to 10 at the ends, channels swapped, another N, one oscillator
    stopped, saturation, and the closing conversion. MODE steps through MODE_STEPS."""
    rates = checked_rates(rates)
    sequences = []
    for index, exponent in enumerate(N_VALUES):
        conversions = []

        def pick(offset):
            return rates[(index + offset) % len(rates)]

        # Every rate
        for offset in range(len(rates)):
            rate = pick(offset)
            conversions.append(Conversion(rate.label, exponent, rate.f_p_hz, rate.f_v_hz))

        # n outside the range
        spare = N_BELOW if exponent == decoder.N_MIN else N_ABOVE if exponent == decoder.N_MAX else ()
        for offset, value in enumerate(spare):
            rate = pick(offset + 1)
            conversions.append(Conversion(rate.label, value, rate.f_p_hz, rate.f_v_hz))

        # Channels swapped
        rate = pick(1)
        conversions.append(Conversion(rate.label + "_swapped", exponent, rate.f_v_hz, rate.f_p_hz))

        # Another N, then back
        other = decoder.N_MIN + (exponent - decoder.N_MIN + 3) % len(N_VALUES)
        rate = pick(2)
        conversions.append(Conversion(rate.label, other, rate.f_p_hz, rate.f_v_hz))

        # One oscillator stopped, then that channel over range
        rate = pick(3)
        over = over_range_hz(exponent)
        if index % 2 == 0:
            conversions.append(Conversion(rate.label + "_v_stopped", exponent, rate.f_p_hz, 0.0))
            conversions.append(Conversion(rate.label + "_v_over", exponent, rate.f_p_hz, over))
        else:
            conversions.append(Conversion(rate.label + "_p_stopped", exponent, 0.0, rate.f_v_hz))
            conversions.append(Conversion(rate.label + "_p_over", exponent, over, rate.f_v_hz))

        # Start falls mid-window
        rate = pick(4)
        conversions.append(Conversion(rate.label, exponent, rate.f_p_hz, rate.f_v_hz, drop=True))
        sequences.append(conversions)
    return with_modes(sequences)


def reset_plan(rates):
    """The reset testbench's two conversions: the first after power-up, then the one that follows a reset
    in the middle of a conversion. Both run in PMOS mode, so that reset meets mode_p and mode_out high."""
    rates = checked_rates(rates)
    return [Conversion(rates[0].label, decoder.N_MIN, rates[0].f_p_hz, rates[0].f_v_hz, mode=MODE_PMOS),
            Conversion(rates[-1].label, decoder.N_MAX, rates[-1].f_p_hz, rates[-1].f_v_hz, mode=MODE_PMOS)]


# ------------------------------------------------------------------------------
# Stimulus file
# ------------------------------------------------------------------------------

def phase_ns(period_ns, fraction):
    """Delay to the first edge after a retune. It stays short of the next window's opening edge, so the
    wave is uniform through the window."""
    return fraction * min(period_ns / 2.0, PHASE_LIMIT_NS)


def stimulus_line(conversion, index):
    label = re.sub(r"\s+", "_", conversion.label.strip())
    fields = [label, str(conversion.n)]
    periods, phases, codes = [], [], []
    # Irrational steps keep the two channels and successive rows at unrelated phases
    for rate, code, step in zip((conversion.f_p_hz, conversion.f_v_hz), (conversion.code_p, conversion.code_v),
                                PHASE_STEPS):
        period = 1e9 / rate if rate > 0.0 else 0.0
        fields.append("1" if rate > 0.0 else "0")
        periods.append(f"{period:.4f}")
        phases.append(f"{phase_ns(period, (PHASE_START + step * (index + 1)) % 1.0):.3f}")
        codes.append(str(code if rate > 0.0 else 0))
    modes = [str(conversion.mode), str(conversion.mode_out)]
    return " ".join(fields + periods + phases + codes + ["1" if conversion.drop else "0"] + modes)


def write_stimulus(conversions, path):
    lines = ["# mobilitysense_ctrl stimulus, one conversion a row", f"# {COLUMNS}"]
    lines += [stimulus_line(conversion, index) for index, conversion in enumerate(conversions)]
    long = [line for line in lines if len(line) > LINE_CHARS]
    if long:
        raise BenchError(f"stimulus line longer than the testbenches' {LINE_CHARS} characters: {long[0]!r}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def summary(text, bench, names):
    """The figures of the testbench's one summary line, "BENCH: name = count, ...", as integers."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(f"{bench}:")]
    if len(lines) != 1:
        raise BenchError(f"{bench} printed {len(lines)} summary lines, one expected")
    found = {}
    for part in lines[0][len(bench) + 1:].split(","):
        match = re.fullmatch(r"\s*(\w+) = (\d+)\s*", part)
        if not match:
            raise BenchError(f"{bench} summary is unreadable: {lines[0]!r}")
        found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{bench} summary lacks {', '.join(missing)}: {lines[0]!r}")
    return found


def failed_lines(text):
    return [line.strip() for line in text.splitlines() if line.startswith("FAIL")]


def tool(arguments, timeout, log, cwd):
    try:
        done = subprocess.run(arguments, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{arguments[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{arguments[0]} ran past its time-out of {timeout} s in {cwd}") from None
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{arguments[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def run_testbench(bench, stimulus, folder, names):
    """Compile and run one testbench on a stimulus file; return its summary and its FAIL lines."""
    image = folder / f"{bench}.vvp"
    tool([IVERILOG, "-g2012", "-Wall", "-s", bench, "-o", str(image), str(RTL), str(TESTBENCHES / f"{bench}.sv")],
         COMPILE_TIMEOUT_S, folder / f"{bench}_compile.log", folder)
    text = tool([VVP, "-n", str(image), f"+stimulus={stimulus}"], RUN_TIMEOUT_S, folder / f"{bench}.log", folder)
    return summary(text, bench, names), failed_lines(text)


def measure(rates, folder):
    """Both testbenches at the rates given; return the three figures and the FAIL lines."""
    folder = Path(folder).resolve()
    conversions = plan(rates)
    logic_stimulus = write_stimulus(conversions, folder / "logic_stimulus.txt")
    reset_stimulus = write_stimulus(reset_plan(rates), folder / "reset_stimulus.txt")

    logic, logic_failed = run_testbench("tb_logic", logic_stimulus, folder, LOGIC_NAMES)
    if logic["rows"] != len(conversions):
        raise BenchError(f"tb_logic read {logic['rows']} of {len(conversions)} rows")
    if logic["checks"] == 0:
        raise BenchError("tb_logic made no checks")
    if logic["mode_changes"] == 0:
        raise BenchError("tb_logic ran no conversion after a change of mode")

    reset, reset_failed = run_testbench("tb_reset", reset_stimulus, folder, RESET_NAMES)
    if reset["samples"] == 0:
        raise BenchError("tb_reset sampled no outputs")

    figures = {
        "failures": logic["failures"] + reset["failures"],
        "n_values_checked": logic["n_values_checked"],
        "unknown_outputs": reset["unknown_outputs"],
    }
    return figures, logic_failed + reset_failed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("logic bench needs SIGNOFF_DIR, the folder for its stimulus, images and logs")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures, failed = measure(model_rates(), folder)
    except BenchError as error:
        raise SystemExit(f"logic bench: {error}")
    for line in failed:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
