#!/usr/bin/env python3
"""Checks that every res_high_po in the given netlists is drawn at a width
Magic's SKY130 generators draw (0.35, 0.69, 1.41, 2.85, 5.73 um) and at least
their 0.5 um minimum length. A netlist with no res_high_po fails, unless it is
named after --may-have-none."""

import re
import sys

GENERATOR_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
MIN_LENGTH_UM = 0.5
MODEL = "sky130_fd_pr__res_high_po"


class NetlistError(Exception):
    pass


def logical_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: cannot open the netlist ({error.strerror})")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise NetlistError(f"{where}: '{text}' is not a number")
    return value


def resistors(path):
    """Yields (where, name, width, length) for every res_high_po of the file."""
    found = []
    for number_, line in logical_lines(path):
        tokens = line.split()
        lowered = [token.lower() for token in tokens]
        if MODEL not in lowered:
            if any(token.startswith(MODEL) for token in lowered):
                raise NetlistError(f"{path}:{number_}: '{line}' names a fixed-width res_high_po model")
            continue
        where = f"{path}:{number_}"
        parameters = {}
        for token in tokens[lowered.index(MODEL) + 1:]:
            key, equals, value = token.partition("=")
            if not equals or not key:
                raise NetlistError(f"{where}: '{token}' is not a parameter")
            parameters[key.lower()] = value
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"{where}: {tokens[0]} has no {key}")
        found.append((where, tokens[0], number(parameters["w"], where), number(parameters["l"], where)))
    return found


def main(arguments):
    paths = []
    may_have_none = set()
    for index, argument in enumerate(arguments):
        if argument == "--may-have-none":
            continue
        if argument.startswith("-"):
            print(f"res_widths: unknown option '{argument}'", file=sys.stderr)
            return 2
        paths.append(argument)
        if index > 0 and arguments[index - 1] == "--may-have-none":
            may_have_none.add(argument)
    if not paths or arguments[-1] == "--may-have-none":
        print("usage: res_widths.py [--may-have-none] NETLIST...", file=sys.stderr)
        return 2
    problems = []
    total = 0
    try:
        for path in paths:
            found = resistors(path)
            if not found and path not in may_have_none:
                raise NetlistError(f"{path}: no {MODEL} in the netlist")
            for where, name, width, length in found:
                if not any(abs(width - drawn) < 1e-6 for drawn in GENERATOR_WIDTHS_UM):
                    problems.append(f"{where}: {name} w={width:g} is not a generator width")
                if length < MIN_LENGTH_UM - 1e-9:
                    problems.append(f"{where}: {name} l={length:g} is below the generators' {MIN_LENGTH_UM} um")
            total += len(found)
            print(f"{path}: {len(found)} resistors")
    except NetlistError as error:
        print(f"res_widths: error: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"res_widths: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"{total} resistors, every one at a generator width")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
