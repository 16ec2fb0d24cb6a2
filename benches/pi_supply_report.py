#!/usr/bin/env python3
"""Pick the settled codes from the pi_supply screen, and print the bench's figures.

    pi_supply_report.py pick SCREEN_LOG COUNT
    pi_supply_report.py report SCREEN_LOG SETTLED_LOG...

pick prints the COUNT codes whose worst shift in the screen is largest, largest first. report
prints the settled push as edge_shift_ps, which sign-off judges, with the screen's figures beside
it under screen_ names.
"""

import re
import sys

SCREEN_LINE = re.compile(r"^code (\S+) down_ps (\S+) (\S+) (\S+) up_ps (\S+) (\S+) (\S+)$")
SETTLED_LINE = re.compile(r"^settled code (\S+) node (\S+) drift_ps (\S+) early_down_ps (\S+) "
                          r"down_ps (\S+) early_up_ps (\S+) up_ps (\S+) closure_ps (\S+)$")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class ReportError(Exception):
    pass


def read_lines(path):
    with open(path, encoding="utf-8", errors="replace") as handle:
        return [line.strip() for line in handle]


def figures_of(lines):
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def screen_codes(path):
    """Worst shift of each screened code, in schedule order."""
    lines = read_lines(path)
    shifts = {}
    for line in lines:
        match = SCREEN_LINE.match(line)
        if match:
            code = int(round(float(match.group(1))))
            shifts[code] = max(float(value) for value in match.groups()[1:])
    figures = figures_of(lines)
    if not shifts or "edge_shift_ps" not in figures:
        raise ReportError(f"{path} holds no finished screen")
    return shifts, figures


def pick(path, count):
    shifts, _ = screen_codes(path)
    if not 1 <= count <= len(shifts):
        raise ReportError(f"cannot pick {count} of {len(shifts)} screened codes")
    ranked = sorted(shifts, key=lambda code: -shifts[code])
    return ranked[:count]


def settled(path):
    lines = read_lines(path)
    nodes = {}
    for line in lines:
        match = SETTLED_LINE.match(line)
        if match:
            values = [float(value) for value in match.groups()[2:]]
            nodes[match.group(2)] = dict(zip(
                ("drift", "early_down", "down", "early_up", "up", "closure"), values))
    figures = figures_of(lines)
    needed = ("settled_code", "settled_shift_ps", "settled_down_ps", "settled_up_ps",
              "settled_data_ps", "settled_monitor_ps", "early_shift_ps", "start_drift_ps",
              "closure_ps")
    missing = [name for name in needed if name not in figures]
    if missing or sorted(nodes) != ["ck_d", "ck_d_b", "ck_m"]:
        raise ReportError(f"{path} holds no finished settled run")
    return int(round(figures["settled_code"])), nodes, figures


def report(screen_path, settled_paths):
    _, screen = screen_codes(screen_path)
    runs = [settled(path) for path in settled_paths]
    if not runs:
        raise ReportError("no settled run to report")
    codes = [code for code, _, _ in runs]
    if len(set(codes)) != len(codes):
        raise ReportError("a code was read settled twice")

    out = []
    for code, nodes, figures in sorted(runs, key=lambda run: -run[2]["settled_shift_ps"]):
        out.append(f"settled code {code}: {figures['settled_shift_ps']:.2f} ps "
                   f"(down {figures['settled_down_ps']:.2f}, up {figures['settled_up_ps']:.2f}), "
                   f"2 ns after the step {figures['early_shift_ps']:.2f} ps, "
                   f"start-up drift {figures['start_drift_ps']:.2f} ps")
    worst_code, _, worst = max(runs, key=lambda run: run[2]["settled_shift_ps"])
    top = {name: max(run[2][name] for run in runs)
           for name in ("settled_down_ps", "settled_up_ps", "settled_data_ps", "settled_monitor_ps",
                        "early_shift_ps", "start_drift_ps", "closure_ps")}
    out += [
        f"edge_shift_ps = {worst['settled_shift_ps']:.4f}",
        f"edge_shift_code = {worst_code}",
        f"edge_shift_down_ps = {top['settled_down_ps']:.4f}",
        f"edge_shift_up_ps = {top['settled_up_ps']:.4f}",
        f"edge_shift_data_ps = {top['settled_data_ps']:.4f}",
        f"edge_shift_monitor_ps = {top['settled_monitor_ps']:.4f}",
        f"edge_shift_early_ps = {top['early_shift_ps']:.4f}",
        f"start_drift_ps = {top['start_drift_ps']:.4f}",
        f"closure_ps = {top['closure_ps']:.4f}",
        f"settled_codes = {len(runs)}",
    ]
    for name in ("edge_shift_ps", "edge_shift_code", "edge_shift_down_ps", "edge_shift_up_ps"):
        out.append(f"screen_{name[len('edge_'):]} = {screen[name]:g}")
    for name in ("code0_phase_ps", "supply_current_ma"):
        if name not in screen:
            raise ReportError(f"{screen_path} has no {name}")
        out.append(f"{name} = {screen[name]:g}")
    return out


def main(argv):
    try:
        if len(argv) == 3 and argv[0] == "pick":
            print(" ".join(str(code) for code in pick(argv[1], int(argv[2]))))
        elif len(argv) >= 3 and argv[0] == "report":
            print("\n".join(report(argv[1], argv[2:])))
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except (OSError, ValueError, ReportError) as error:
        print(f"pi_supply_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
