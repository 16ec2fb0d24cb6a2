"""Shared parts of the known-answer checks of the benches' measurement sections.

run() writes a deck and runs it in ngspice, returning the exit code and every 'name = value'
figure that it printed. judge() compares that with a case's expected ranges; an expected value of
None means the run must fail and print no figure.
"""

import os
import re
import subprocess


def run(deck_text, workdir, name):
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True,
                            timeout=600, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def judge(code, figures, expected):
    """The problems of one case's run, empty if it gave what was expected."""
    problems = []
    if expected is None:
        if code == 0 or figures:
            problems.append(f"exit {code} with {len(figures)} figures, expected a failure")
        return problems
    if code != 0:
        problems.append(f"exit {code}")
    for figure, (low, high) in expected.items():
        value = figures.get(figure)
        if value is None or not low <= value <= high:
            problems.append(f"{figure} = {value}, expected {low} .. {high}")
    return problems
