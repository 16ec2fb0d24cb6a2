#!/usr/bin/env python3
"""Known-answer cases for the measurement section of benches/pi_supply.sp.

Each case runs that section, unchanged, on ideal clocks that swing with the bench's own rail and
whose phase in every slot and window is planted, so the push of each clock, code and direction is
known. A dead clock must stop the run with no figure printed. The committed schedule must be what
benches/pi_supply_lines.py writes today.
"""

import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import pi_supply_lines as lines  # noqa: E402
from deck_check import judge, run  # noqa: E402

DECK = os.path.join(HERE, "pi_supply.sp")
SCHEDULE = os.path.join(HERE, "pi_supply_lines.spice")
VDD = 1.8
NODES = ("ck_d", "ck_d_b", "ck_m")


def control_section():
    with open(DECK, encoding="ascii") as handle:
        text = handle.read()
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if not control:
        raise ValueError("pi_supply.sp has no control section")
    return control.group(0)


def schedule_is_current(workdir):
    path = os.path.join(workdir, "lines.spice")
    subprocess.run([sys.executable, os.path.join(HERE, "pi_supply_lines.py"), "-o", path], check=True)
    with open(path, encoding="ascii") as fresh, open(SCHEDULE, encoding="ascii") as committed:
        return fresh.read() == committed.read()


def phase_source(node, phases):
    """phases[j] = (a, b, c) in ps: the phase held in slot j before the fall, after it and after
    the rise. The phase moves over 20 ps inside each rail ramp and at each code change."""
    points = [(0.0, phases[0][0])]
    for j, (a, b, c) in enumerate(phases):
        base = lines.FIRST_NS + j * lines.SLOT_NS
        if j > 0:
            points += [(base, phases[j - 1][2]), (base + 0.02, a)]
        for at, before, after in ((lines.FALL_NS, a, b), (lines.RISE_NS, b, c)):
            points += [(base + at + 0.04, before), (base + at + 0.06, after)]
    text = " ".join(f"{time:.3f}n {value * 1e-12:.6e}" for time, value in points)
    return f"vphase_{node} phase_{node} 0 pwl({text})"


def build_deck(control, phases, dead=()):
    out = [
        "pi_supply_check: ideal clocks for the measurement section",
        f".param vdd={VDD}",
        f".include {SCHEDULE}",
    ]
    for node in NODES:
        out.append(phase_source(node, phases[node]))
        # A square wave at the rail, rising through half the rail at n ns plus the phase.
        wave = "0" if node in dead else f"v(vdd)*(0.5 + 0.5*tanh(6*sin(2*pi*(time - v(phase_{node}))/1e-9)))"
        out.append(f"b{node} {node} 0 v = {wave}")
    out.append(".csparam supply = {vdd}")
    out.append(".save v(vdd) v(code) v(ck_d) v(ck_d_b) v(ck_m) i(vrail)")
    out.append(".tran 10p {slot_stop}")
    out.append(control)
    out.append(".end")
    return "\n".join(out) + "\n"


def planted(down, up, base=300.0):
    """Per slot phases of one clock from its down and up pushes in ps."""
    return [(base + 40 * j, base + 40 * j + down[j], base + 40 * j + down[j] + up[j])
            for j in range(len(down))]


def cases():
    slots = len(lines.SCHEDULE_CODES)
    flat = [1.0] * slots
    rising = [2.0 + 0.5 * j for j in range(slots)]

    # The largest push sits at slot 3 on ck_d_b going down, with a near miss on the monitor.
    down_b = list(flat)
    down_b[3] = 9.0
    up_m = list(flat)
    up_m[6] = 8.5
    first = {
        "ck_d": planted(rising, flat),
        "ck_d_b": planted(down_b, flat, base=700.0),
        "ck_m": planted(flat, up_m, base=100.0),
    }
    # The same values in the other order: the monitor leads and the worst is a rise.
    up_m2 = list(flat)
    up_m2[6] = 9.0
    down_b2 = list(flat)
    down_b2[3] = 8.5
    second = {
        "ck_d": planted(rising, flat),
        "ck_d_b": planted(down_b2, flat, base=700.0),
        "ck_m": planted(flat, up_m2, base=100.0),
    }
    # A push that carries ck_d's phase across a whole period at slot 5, and negative pushes on
    # the monitor with its largest at the same slot.
    wrap_d = list(flat)
    wrap_d[5] = 12.0
    wrap_m = [-1.0] * slots
    wrap_m[5] = -12.0
    wrap = {
        "ck_d": planted(wrap_d, [0.5] * slots, base=995.0 - 40 * 5),
        "ck_d_b": planted(flat, flat, base=400.0),
        "ck_m": planted(wrap_m, flat, base=600.0),
    }
    # ck_d rises half a picosecond before each slot's first window opens, then after it.
    edge = {
        "ck_d": [(-0.5, 0.5, 1.5)] * slots,
        "ck_d_b": planted(flat, [3.0] + flat[1:], base=500.0),
        "ck_m": planted(flat, flat, base=200.0),
    }
    codes = lines.SCHEDULE_CODES
    return [
        ("worst on ck_d_b going down", first, (), {
            "edge_shift_ps": (8.95, 9.05), "edge_shift_code": (codes[3], codes[3]),
            "edge_shift_data_ps": (8.95, 9.05), "edge_shift_monitor_ps": (8.45, 8.55),
            "edge_shift_down_ps": (8.95, 9.05), "edge_shift_up_ps": (8.45, 8.55),
            "code0_phase_ps": (299.9, 300.1),
        }),
        ("worst on ck_m going up", second, (), {
            "edge_shift_ps": (8.95, 9.05), "edge_shift_code": (codes[6], codes[6]),
            "edge_shift_data_ps": (8.45, 8.55), "edge_shift_monitor_ps": (8.95, 9.05),
            "edge_shift_down_ps": (8.45, 8.55), "edge_shift_up_ps": (8.95, 9.05),
        }),
        ("negative pushes across a period", wrap, (), {
            "edge_shift_ps": (11.95, 12.05), "edge_shift_code": (codes[5], codes[5]),
            "edge_shift_data_ps": (11.95, 12.05), "edge_shift_monitor_ps": (11.95, 12.05),
            "edge_shift_down_ps": (11.95, 12.05), "edge_shift_up_ps": (0.95, 1.05),
        }),
        ("rise at a window's start", edge, (), {
            "edge_shift_ps": (2.95, 3.05), "edge_shift_code": (codes[0], codes[0]),
            "edge_shift_data_ps": (2.95, 3.05), "edge_shift_down_ps": (0.95, 1.05),
            "edge_shift_up_ps": (2.95, 3.05),
        }),
        ("dead monitor clock", first, ("ck_m",), None),
    ]


def main():
    control = control_section()
    passed = failed = 0
    with tempfile.TemporaryDirectory(prefix="pi_supply_check.") as workdir:
        if schedule_is_current(workdir):
            passed += 1
            print("pass schedule is current")
        else:
            failed += 1
            print("FAIL benches/pi_supply_lines.spice differs from what pi_supply_lines.py writes")
        for index, (name, phases, dead, expected) in enumerate(cases()):
            code, figures = run(build_deck(control, phases, dead), workdir, f"case{index}")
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
