#!/usr/bin/env python3
"""Known-answer cases for the measurement section of benches/pi_step.sp.

Each case runs that section, unchanged, on ideal clocks whose phase follows the bench's code
schedule, with runts, notches and missing pulses planted where the answer is known. A dead clock
must stop the run with no figure printed.
"""

import os
import re
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck_check import judge, run  # noqa: E402
from pi_step_lines import code_sequence  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pi_step.sp")
VDD = 1.8
PERIOD = 1e-9
LSB = PERIOD / 128
DELAY = 400e-12
LAG = 200e-12


def seconds(text):
    scale = {"n": 1e-9, "p": 1e-12, "": 1.0}
    match = re.fullmatch(r"([0-9.eE+-]+)([np]?)", text)
    if not match:
        raise ValueError(f"cannot read time {text!r}")
    return float(match.group(1)) * scale[match.group(2)]


def read_deck():
    with open(DECK, encoding="ascii") as handle:
        text = handle.read()
    params = re.search(r"^\.param first=(\S+) word=(\S+)$", text, re.M)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if not params or not control:
        raise ValueError("pi_step.sp has no schedule parameters or no control section")
    first, word = seconds(params.group(1)), seconds(params.group(2))
    for name, value in (("first", first), ("word", word)):
        let = re.search(rf"^let {name} = (\S+)$", control.group(0), re.M)
        if not let or abs(float(let.group(1)) - value) > 1e-15:
            raise ValueError(f"control section's {name} differs from the .param line")
    stop = re.search(r"^\.tran \S+ \{first \+ 256\*word \+ (\S+)\}$", text, re.M)
    if not stop:
        raise ValueError("pi_step.sp has no .tran line of the expected form")
    return first, word, first + 256 * word + seconds(stop.group(1)), control.group(0)


def unwrapped_codes():
    codes = code_sequence()
    unwrapped = [0]
    for before, after in zip(codes, codes[1:]):
        unwrapped.append(unwrapped[-1] + (1 if (after - before) % 128 == 1 else -1))
    return unwrapped


def step_start(first, word, j):
    return first + (j - 1) * word


def rise_after(first, word, j, lag=0.0, divide=1):
    """First rise after the start of step j of a clock that lags ck_d and divides it."""
    unwrapped = unwrapped_codes()[j]
    start = step_start(first, word, j)
    base = DELAY + 25e-12 + lag + unwrapped * LSB
    k = -(-(start - base) // (divide * PERIOD))
    return base + k * divide * PERIOD


def pulse_source(name, windows):
    points = ["0 0"]
    for begin, end in windows:
        points += [f"{begin:.6e} 0", f"{begin + 10e-12:.6e} 1", f"{end:.6e} 1", f"{end + 10e-12:.6e} 0"]
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def build_deck(first, word, stop, control, faults):
    unwrapped = unwrapped_codes()
    # The phase ramps over 20 ps, slower than time itself, so a step during an edge cannot turn
    # it back across the threshold.
    phase = ["0 0"]
    for j in range(1, len(unwrapped)):
        t = step_start(first, word, j)
        phase += [f"{t:.6e} {unwrapped[j - 1]}", f"{t + 20e-12:.6e} {unwrapped[j]}"]

    def square(period, shift, divide, invert=False):
        sign = "-" if invert else "+"
        return (f"(0.5 {sign} 0.5*tanh(5*sin(2*pi*(time - {shift:.6e})/{period:.6e}"
                f" - 2*pi*v(phase)/{128 * divide})))")

    ck_d = square(PERIOD, DELAY + 25e-12, 1)
    ck_d_b = square(PERIOD, DELAY + 25e-12, 1, invert=True)
    ck250 = square(4 * PERIOD, DELAY + 25e-12 + LAG, 4)
    ck62 = square(16 * PERIOD, DELAY + 25e-12 + 2 * LAG, 16)
    lines = [
        "pi_step_check: ideal clocks for the measurement section",
        f".param vdd={VDD}",
        f"vrail vdd 0 {VDD}",
        f"vck_i ck_i 0 pulse(0 {VDD} 1n 50p 50p 450p 1n)",
        f"vphase phase 0 pwl({' '.join(phase)})",
    ]
    # Only the planted faults get a source, because every term in the expressions costs time.
    for name, wave in (("ck_d", ck_d), ("ck_d_b", ck_d_b), ("ck250", ck250), ("ck62", ck62)):
        if name in faults.get("dead", []):
            wave = "0"
        for kind, sign in (("extra", "+"), ("notch", "-")):
            windows = faults.get(f"{kind}_{name}", [])
            if windows:
                lines.append(pulse_source(f"{kind}_{name}", windows))
                wave += f" {sign} v({kind}_{name})"
        lines.append(f"b{name} {name} 0 v = {VDD}*(time > 1e-9)*max(0, min(1, {wave}))")
    lines.append(".save v(vdd) v(ck_i) v(ck_d) v(ck_d_b) v(ck250) v(ck62)")
    # At 10 ps every checked figure lies within 0.1 ps of a run at 2 ps.
    lines.append(f".tran 10p {stop:.6e}")
    lines.append(control)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def cases(first, word):
    # ck_d is high for 500 ps from each rise and ck_d_b is its complement.
    early = rise_after(first, word, 50)
    late = rise_after(first, word, 180)
    runt_d = (early + 0.71e-9, early + 0.79e-9)
    runt_b = (early + 0.21e-9, early + 0.29e-9)
    notch_d = (late + 0.19e-9, late + 0.31e-9)
    notch_b = (late + 0.69e-9, late + 0.81e-9)
    gone = rise_after(first, word, 100)
    slow_gone = rise_after(first, word, 160, lag=2 * LAG, divide=16)

    def planted(window):
        return [(window[0] - 5e-12, window[1] - 5e-12)]

    return [
        ("clean", {}, {
            "min_pulse_ps": (488, 500), "min_high_ps": (488, 500), "min_low_ps": (488, 500),
            "code0_high_ps": (498, 502), "code0_low_ps": (498, 502), "pulse_dip_ps": (0, 12),
            "min_pulse_comp_ps": (488, 500),
            "edge_count_error": (0, 0), "edge_count_error_comp": (0, 0),
            "divider_errors": (0, 0), "ck62_errors": (0, 0), "divider_lag_spread_ps": (0, 17),
            "period_error_ps": (6, 10), "insertion_delay_ps": (398, 402),
            "insertion_delay_spread_ps": (0, 8), "ck250_edges": (130, 134),
        }),
        ("runt on ck_d, notch on ck_d_b", {
            "extra_ck_d": planted(runt_d), "notch_ck_d_b": planted(notch_b),
        }, {
            "min_pulse_ps": (75, 85), "min_high_ps": (75, 85), "min_low_ps": (200, 220),
            "min_pulse_time_ns": (runt_d[0] * 1e9 - 0.01, runt_d[0] * 1e9 + 0.01),
            "min_pulse_comp_ps": (115, 125), "pulse_dip_ps": (400, 440),
            "edge_count_error": (1, 1), "edge_count_error_comp": (1, 1),
            "divider_errors": (1, 1), "ck62_errors": (0, 0),
        }),
        ("notch on ck_d, runt on ck_d_b", {
            "notch_ck_d": planted(notch_d), "extra_ck_d_b": planted(runt_b),
        }, {
            "min_pulse_ps": (115, 125), "min_low_ps": (115, 125), "min_high_ps": (180, 200),
            "min_pulse_time_ns": (notch_d[0] * 1e9 - 0.01, notch_d[0] * 1e9 + 0.01),
            "min_pulse_comp_ps": (75, 85),
            "edge_count_error": (1, 1), "edge_count_error_comp": (1, 1), "divider_errors": (1, 1),
        }),
        ("missing ck_d pulse, missing ck62 pulse", {
            "notch_ck_d": [(gone - 0.1e-9, gone + 0.6e-9)],
            "notch_ck62": [(slow_gone - 0.5e-9, slow_gone + 8.5e-9)],
        }, {
            "edge_count_error": (-1, -1), "edge_count_error_comp": (0, 0),
            "divider_errors": (1, 1), "ck62_errors": (1, 1), "min_pulse_ps": (488, 500),
        }),
        ("dead ck_d", {"dead": ["ck_d"]}, None),
        ("dead ck250", {"dead": ["ck250"]}, None),
    ]


def main():
    first, word, stop, control = read_deck()
    passed = failed = 0
    with tempfile.TemporaryDirectory(prefix="pi_step_check.") as workdir:
        for index, (name, faults, expected) in enumerate(cases(first, word)):
            code, figures = run(build_deck(first, word, stop, control, faults), workdir, f"case{index}")
            problems = judge(code, figures, expected)
            if problems:
                failed += 1
                print(f"FAIL {name}: " + "; ".join(problems))
            else:
                passed += 1
                print(f"pass {name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
