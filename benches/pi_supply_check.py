#!/usr/bin/env python3
"""Known-answer cases for the measurement sections of the pi_supply decks and its report.

Each deck case runs a deck's control section, unchanged, on ideal clocks that swing with the
bench's own rail and whose phase in every window is planted, so the push of each clock, code and
direction is known. A dead clock must stop the run with no figure printed. The report cases feed
benches/pi_supply_report.py made-up logs. The committed screen schedule must be what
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
import pi_supply_report as report  # noqa: E402
from deck_check import judge, run  # noqa: E402

DECK = os.path.join(HERE, "pi_supply_screen.sp")
SETTLED_DECK = os.path.join(HERE, "pi_supply_settled.sp")
SCHEDULE = os.path.join(HERE, "pi_supply_lines.spice")
VDD = 1.8
NODES = ("ck_d", "ck_d_b", "ck_m")


def control_section(deck=DECK):
    with open(deck, encoding="ascii") as handle:
        text = handle.read()
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if not control:
        raise ValueError(f"{os.path.basename(deck)} has no control section")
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


def ideal_deck(title, schedule, sources, saves, stop, control, dead=()):
    """A deck of ideal clocks, one phase source for each of NODES, around a control section."""
    out = [f"pi_supply_check: {title}", f".param vdd={VDD}", f".include {schedule}"]
    for node in NODES:
        out.append(sources[node])
        # A wave at the rail, rising through half the rail at n ns plus the phase, with edges of
        # about 80 ps like the clock path's, which a 10 ps step interpolates to 0.01 ps.
        wave = "0" if node in dead else f"v(vdd)*(0.5 + 0.5*tanh(3*sin(2*pi*(time - v(phase_{node}))/1e-9)))"
        out.append(f"b{node} {node} 0 v = {wave}")
    out += [".csparam supply = {vdd}", f".save {saves}", f".tran 10p {{{stop}}}", control, ".end"]
    return "\n".join(out) + "\n"


def build_deck(control, phases, dead=()):
    sources = {node: phase_source(node, phases[node]) for node in NODES}
    return ideal_deck("ideal clocks for the measurement section", SCHEDULE, sources,
                      "v(vdd) v(code) v(ck_d) v(ck_d_b) v(ck_m) i(vrail)", "slot_stop", control, dead)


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


SETTLED_ORDER = ("base_a", "base_b", "early_down", "settled_down", "early_up", "settled_up")


def settled_phase_source(node, phases):
    """phases: the phase in ps at each window of SETTLED_ORDER. It moves over 20 ps after each
    window's rise and inside each rail ramp."""
    windows = lines.SETTLED_WINDOWS_NS
    points = [(0.0, phases[0])]
    for k in range(1, len(SETTLED_ORDER)):
        if SETTLED_ORDER[k] == "early_down":
            at = lines.SETTLED_FALL_NS + 0.04
        elif SETTLED_ORDER[k] == "early_up":
            at = lines.SETTLED_RISE_NS + 0.04
        else:
            at = windows[SETTLED_ORDER[k - 1]] + 1.5
        points += [(at, phases[k - 1]), (at + 0.02, phases[k])]
    text = " ".join(f"{time:.3f}n {value * 1e-12:.6e}" for time, value in points)
    return f"vphase_{node} phase_{node} 0 pwl({text})"


def build_settled_deck(control, schedule, phases, dead=()):
    sources = {node: settled_phase_source(node, phases[node]) for node in NODES}
    return ideal_deck("ideal clocks for the settled deck's measurement section", schedule, sources,
                      "v(vdd) v(ck_d) v(ck_d_b) v(ck_m) i(vrail)", "settled_stop", control, dead)


def settled_cases():
    # base_a, base_b, early_down, settled_down, early_up, settled_up, in ps
    worst_b = {
        "ck_d": (300.0, 300.1, 303.0, 305.0, 301.0, 300.2),
        "ck_d_b": (700.0, 700.2, 713.5, 714.7, 702.0, 702.6),
        "ck_m": (100.0, 100.0, 104.0, 105.0, 96.0, 93.0),
    }
    # ck_d's settled fall carries it across a whole period, and the monitor moves the other way
    wrap = {
        "ck_d": (990.0, 990.0, 998.0, 1003.5, 992.0, 990.5),
        "ck_d_b": (400.0, 400.0, 401.0, 401.0, 400.0, 400.0),
        "ck_m": (600.0, 600.0, 590.0, 583.0, 599.0, 596.0),
    }
    return [
        ("settled fall on ck_d_b", worst_b, (), {
            "settled_code": (96, 96), "settled_shift_ps": (14.45, 14.55),
            "settled_down_ps": (14.45, 14.55), "settled_up_ps": (12.05, 12.15),
            "settled_data_ps": (14.45, 14.55), "settled_monitor_ps": (11.95, 12.05),
            "early_shift_ps": (13.25, 13.35), "start_drift_ps": (0.15, 0.25),
            "closure_ps": (6.95, 7.05),
        }),
        ("settled fall across a period", wrap, (), {
            "settled_shift_ps": (16.95, 17.05), "settled_down_ps": (16.95, 17.05),
            "settled_up_ps": (12.95, 13.05), "settled_data_ps": (13.45, 13.55),
            "settled_monitor_ps": (16.95, 17.05), "early_shift_ps": (15.95, 16.05),
            "start_drift_ps": (-0.05, 0.05), "closure_ps": (3.95, 4.05),
        }),
        ("dead data clock, settled", worst_b, ("ck_d_b",), None),
    ]


SCREEN_LOG = """code 0 down_ps 3.0 2.5 1.0 up_ps 2.0 2.0 1.0
code 16 down_ps 9.0 8.0 1.0 up_ps 8.5 8.5 1.0
code 32 down_ps 4.0 4.0 11.0 up_ps 4.0 4.0 4.0
code 48 down_ps 5.0 6.0 1.0 up_ps 6.0 10.0 1.0
edge_shift_ps = 11
edge_shift_code = 32
edge_shift_down_ps = 11
edge_shift_up_ps = 10
code0_phase_ps = 470
supply_current_ma = 12.5
"""


def settled_log(code, down, up, drop_node=None):
    rows = []
    for node in NODES:
        if node != drop_node:
            rows.append(f"settled code {code} node {node} drift_ps 0.1 early_down_ps {down - 1} "
                        f"down_ps {down} early_up_ps {up - 1} up_ps {up} closure_ps 0.2")
    figures = {"settled_code": code, "settled_shift_ps": max(down, up), "settled_down_ps": down,
               "settled_up_ps": up, "settled_data_ps": max(down, up), "settled_monitor_ps": 1.0,
               "early_shift_ps": max(down, up) - 1, "start_drift_ps": 0.1, "closure_ps": 0.2}
    rows += [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(rows) + "\n"


def report_cases(workdir):
    """(name, problems) of each case of the report tool."""
    def write(name, text):
        path = os.path.join(workdir, name)
        with open(path, "w", encoding="ascii") as handle:
            handle.write(text)
        return path

    screen = write("screen.log", SCREEN_LOG)
    results = []
    picked = report.pick(screen, 3)
    results.append(("pick the three worst screened codes",
                    [] if picked == [32, 48, 16] else [f"picked {picked}, expected [32, 48, 16]"]))
    logs = [write("s32.log", settled_log(32, 12.0, 11.0)), write("s48.log", settled_log(48, 13.0, 15.5)),
            write("s16.log", settled_log(16, 9.0, 9.5))]
    figures = report.figures_of(report.report(screen, logs))
    expected = {"edge_shift_ps": 15.5, "edge_shift_code": 48, "edge_shift_down_ps": 13.0,
                "edge_shift_up_ps": 15.5, "screen_shift_ps": 11.0, "screen_shift_code": 32,
                "settled_codes": 3, "code0_phase_ps": 470.0}
    problems = [f"{name} = {figures.get(name)}, expected {value}" for name, value in expected.items()
                if figures.get(name) is None or abs(figures[name] - value) > 1e-6]
    results.append(("report the worst settled code", problems))
    broken = write("s64.log", settled_log(64, 20.0, 1.0, drop_node="ck_m"))
    try:
        report.report(screen, logs + [broken])
        results.append(("a settled log missing a clock", ["reported, expected a failure"]))
    except report.ReportError:
        results.append(("a settled log missing a clock", []))
    return results


def main():
    control = control_section()
    results = []
    with tempfile.TemporaryDirectory(prefix="pi_supply_check.") as workdir:
        results.append(("schedule is current", [] if schedule_is_current(workdir) else
                        ["benches/pi_supply_lines.spice differs from what pi_supply_lines.py writes"]))
        for index, (name, phases, dead, expected) in enumerate(cases()):
            code, figures = run(build_deck(control, phases, dead), workdir, f"case{index}")
            results.append((name, judge(code, figures, expected)))

        settled_control = control_section(SETTLED_DECK)
        schedule = os.path.join(workdir, "settled_lines.spice")
        with open(schedule, "w", encoding="ascii") as handle:
            handle.write("\n".join(lines.settled_lines(96)))
        for index, (name, phases, dead, expected) in enumerate(settled_cases()):
            code, figures = run(build_settled_deck(settled_control, schedule, phases, dead), workdir,
                                f"settled{index}")
            results.append((name, judge(code, figures, expected)))

        results += report_cases(workdir)

    failed = 0
    for name, problems in results:
        if problems:
            failed += 1
            print(f"FAIL {name}: " + "; ".join(problems))
        else:
            print(f"pass {name}")
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
