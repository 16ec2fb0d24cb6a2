#!/usr/bin/env python3
"""Model parameter file from the block decks of benches/model_params.sh."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pi_step_lines import line_states  # noqa: E402

BOLTZMANN = 1.380649e-23
PERIOD_S = 1e-9
CODES_PI = 128
LSB_S = PERIOD_S / CODES_PI
CTLE_CODES = 16
VGA_GAINS = 7
DAC_CODES = range(-64, 64)
NOISE_CODES = (0, 5, 10, 15)
QUADRANT_CODES = (32, 64, 96, 128)
SUPPLY_CODES = (0, 15)

# The slicer integrates its input pair's current noise; gamma = 1 is the
# short-channel value, above the long-channel 2/3.
NOISE_GAMMA = 1.0

# A code change must come at least this long before the edge it moves, so
# that the edge is formed by one code only (the ramps take about 300 ps).
PI_MIN_LEAD_S = 350e-12

# The clock deck moves the data PI's code while the clocks run, as the lane's
# logic does. After PI_WARM_S at code 0 each code takes effect PI_GAP_S after
# the edge of the code before and is timed on the next rise of ck_d or ck_d_b,
# so the sweep times two codes a period, about 480 ps after their change. A
# code that swaps a phase enable (32, 64, 96 and the return to 0) disturbs the
# edges after it and is timed on its fifth.
# The first clock edges kick the PI's bias node by about 12 mV, which takes
# 20 ns to bleed off on its own. The deck clamps the node to its operating
# point through 500 ohm until PI_CLAMP_S, and the edges then lie within
# 0.15 ps of where they lie after 20 ns unclamped.
PI_CLAMP_S = 5e-9
PI_WARM_S = 9.15e-9
PI_GAP_S = 20e-12
PI_SWAP_EDGES = 5
PI_LINE_EDGE_S = 20e-12
PI_RELEASE_S = 1.75e-9
PI_PUSH_DELAY_S = 3.55e-9
PI_PUSH_V = -0.05
PI_PUSH_RUN_S = 4.6e-9

# The offset decks start at code 0 from the operating point and then jump
# between codes. The bias has not settled by then, but the difference between
# the lane's loads and the estimates settles within one edge. Each code's edge
# is its last before the next change and at least OFFSET_LEAD_S after its own,
# which makes code 0's the second after the operating point. OFFSET_TIMES_S
# holds each change and then the end of the run. Every code after 0 is timed
# on the first edge after its change, 0.64 to 1.14 ns later, and each edge
# lies at least 100 ps inside its window at the three corners.
OFFSET_CODES = (0, 40, 72, 104)
OFFSET_TIMES_S = (2e-9, 2.95e-9, 4.1e-9, 5.4e-9)
OFFSET_LEAD_S = 450e-12
OFFSET_LIMIT_S = 50e-12


class ParameterError(Exception):
    pass


# Results of the decks

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def number(text, where):
    if not NUMBER.match(text):
        raise ParameterError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ParameterError(f"{where}: '{text}' is not finite")
    return value


# key: (number of label words, fixed count of numbers or None for one or more)
RESULT_KEYS = {
    "op": (1, 1),
    "fe_freq_hz": (0, None),
    "fe_code": (1, None),
    "fe_noise_v": (1, 1),
    "supply_offset": (1, 1),
    "vga_gain": (1, 1),
    "stage_dc_in_v": (0, None),
    "stage_dc": (2, None),
    "stage_dc_vga": (1, None),
    "stage_dc_vga_in_v": (0, None),
    "dac": (1, 2),
    "slicer_trip": (1, 1),
    "slicer_threshold_v": (0, 1),
    "slicer_gm_time": (0, 1),
    "slicer_integration_s": (0, 1),
    "pi_sweep": (0, 3),
    "pi_change": (1, 1),
    "pi_push_step_v": (0, 1),
    "pi_monitor_load_f": (1, 1),
    "clock_path_ma": (0, 1),
    "offset_schedule": (1, 4),
    "offset_ma": (1, 1),
    "ripple_v": (0, 1),
}


def read_results(paths):
    """Every 'mp' line of the decks' logs, keyed by name and labels."""
    results = {}
    for path in paths:
        try:
            with open(path, encoding="ascii", errors="replace") as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise ParameterError(f"cannot read {path}: {error}") from error
        for line_number, line in enumerate(lines, 1):
            words = line.split()
            if not words or words[0] != "mp":
                continue
            where = f"{path}:{line_number}"
            if len(words) < 2:
                raise ParameterError(f"{where}: empty result line")
            key = words[1]
            if key == "fail":
                raise ParameterError(f"{where}: the deck reports a failure: {' '.join(words[2:])}")
            if key not in RESULT_KEYS:
                raise ParameterError(f"{where}: unknown result '{key}'")
            labels, count = RESULT_KEYS[key]
            if len(words) < 2 + labels + 1:
                raise ParameterError(f"{where}: '{key}' has too few fields")
            label = tuple(words[2:2 + labels])
            values = [number(text, where) for text in words[2 + labels:]]
            if count is not None and len(values) != count:
                raise ParameterError(f"{where}: '{key}' needs {count} numbers, has {len(values)}")
            name = (key,) + label
            if name in results:
                raise ParameterError(f"{where}: '{' '.join(name)}' given twice")
            results[name] = values
    return results


def take(results, *name):
    if name not in results:
        raise ParameterError(f"no result '{' '.join(name)}' from the decks")
    return results[name]


def scalar(results, *name):
    return take(results, *name)[0]


def integer_label(results, key, expected):
    """Values of results keyed by an integer label, which must be exactly the expected set."""
    found = {}
    for name, values in results.items():
        if name[0] != key:
            continue
        if not re.fullmatch(r"-?\d+", name[-1]):
            raise ParameterError(f"'{' '.join(name)}': label is not an integer")
        found[int(name[-1])] = values
    if sorted(found) != sorted(expected):
        missing = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        raise ParameterError(f"'{key}': codes missing {missing}, unexpected {extra}")
    return found


# Front end

def front_end(results):
    freq = take(results, "fe_freq_hz")
    if len(freq) < 64 or freq[0] > 10e6 * 1.001 or freq[-1] < 8e9:
        raise ParameterError("fe_freq_hz needs at least 64 points from 10 MHz to 8 GHz")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise ParameterError("fe_freq_hz is not increasing")
    codes = integer_label(results, "fe_code", range(CTLE_CODES))
    gains = {}
    for code, values in codes.items():
        if len(values) != 2 * len(freq):
            raise ParameterError(f"fe_code {code} has {len(values)} numbers for {len(freq)} frequencies")
        gains[code] = [complex(values[2 * k], values[2 * k + 1]) for k in range(len(freq))]
        if min(abs(g) for g in gains[code]) <= 0:
            raise ParameterError(f"fe_code {code} has a zero gain")
    return freq, gains


def vga_gain_db(results):
    gains = integer_label(results, "vga_gain", range(VGA_GAINS))
    if min(values[0] for values in gains.values()) <= 0:
        raise ParameterError("a VGA gain is not positive")
    reference = gains[0][0]
    return [20 * math.log10(gains[g][0] / reference) for g in range(VGA_GAINS)]


def gain_at(freq, gain, hertz):
    """|gain| at a frequency, interpolated on log frequency."""
    if not freq[0] <= hertz <= freq[-1]:
        raise ParameterError(f"{hertz:g} Hz lies outside the front-end sweep")
    for k in range(1, len(freq)):
        if freq[k] >= hertz:
            share = math.log(hertz / freq[k - 1]) / math.log(freq[k] / freq[k - 1])
            return abs(gain[k - 1]) + share * (abs(gain[k]) - abs(gain[k - 1]))
    raise ParameterError("unreachable")


def worst(values):
    """Largest of a mapping's values, with its key."""
    key = max(values, key=lambda k: values[k])
    return key, values[key]


def stage_dc(results):
    inputs = take(results, "stage_dc_in_v")
    if len(inputs) < 21 or abs(inputs[0] + 0.6) > 1e-6 or abs(inputs[-1] - 0.6) > 1e-6:
        raise ParameterError("stage_dc_in_v needs at least 21 points from -0.6 to +0.6 V")
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise ParameterError("stage_dc_in_v is not increasing")
    curves = {}
    for stage in ("ctle1", "ctle2"):
        found = {}
        for name, values in results.items():
            if name[:2] == ("stage_dc", stage):
                if not re.fullmatch(r"\d+", name[2]):
                    raise ParameterError(f"stage_dc {stage}: code '{name[2]}' is not an integer")
                found[int(name[2])] = values
        if sorted(found) != list(range(CTLE_CODES)):
            raise ParameterError(f"stage_dc {stage} does not have codes 0 to 15")
        curves[stage] = found
    # The ramps are sampled on each deck's own time steps, so the points agree to rounding only.
    vga_inputs = take(results, "stage_dc_vga_in_v")
    if len(vga_inputs) != len(inputs) or any(abs(a - b) > 1e-9 for a, b in zip(vga_inputs, inputs)):
        raise ParameterError("the VGA's DC sweep has other input points than the CTLE stages'")
    curves["vga"] = integer_label(results, "stage_dc_vga", [0])
    for stage, found in curves.items():
        for code, values in found.items():
            if len(values) != len(inputs):
                raise ParameterError(f"stage_dc {stage} {code} has {len(values)} points, not {len(inputs)}")
            if not values[-1] > values[0]:
                raise ParameterError(f"stage_dc {stage} {code} does not rise with its input")
    return inputs, curves


# Slicers and threshold DAC

def slicer(results, temp_c, fe_noise_v):
    trips = integer_label(results, "slicer_trip", range(5))
    after_zero, after_one, threshold, trim_plus, trim_minus = (trips[k][0] for k in range(5))
    if max(abs(trips[k][0]) for k in range(5)) > 1:
        raise ParameterError("a slicer trip lies beyond 1 V")
    # A trip at input x means the slicer decides as if x were added to the input with its sign
    # changed, so the offset is -x. Both histories count equally.
    offset_v = -(after_zero + after_one) / 2
    step_v = (trim_minus - trim_plus) / 2
    if step_v <= 0:
        raise ParameterError(f"trim step {step_v * 1e3:.3f} mV: a positive code must act like a positive input")
    threshold_v = scalar(results, "slicer_threshold_v")
    if threshold_v <= 0:
        raise ParameterError("the threshold test difference is not positive")
    ratio = (threshold - after_zero) / threshold_v
    if not 0 < ratio < 2:
        raise ParameterError(f"threshold-to-input ratio {ratio:.3f} is outside 0 to 2")
    gm_time = scalar(results, "slicer_gm_time")
    if gm_time <= 0:
        raise ParameterError("the slicer's gm integral is not positive")
    own_v = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * NOISE_GAMMA / gm_time)
    total_v = math.sqrt(own_v ** 2 + fe_noise_v ** 2)
    return {
        "offset_mv": offset_v * 1e3,
        "step_mv": step_v * 1e3,
        "ratio": ratio,
        "own_noise_mv": own_v * 1e3,
        "noise_mv": total_v * 1e3,
    }


def threshold_dac(results, ratio):
    codes = integer_label(results, "dac", DAC_CODES)
    outputs = [codes[c][0] for c in DAC_CODES]
    if max(abs(v) for v in outputs) > 2:
        raise ParameterError("a DAC output is beyond any supply")
    if not outputs[-1] > 0 > outputs[0]:
        raise ParameterError("the DAC's end codes do not straddle zero")
    return [ratio * v * 1e3 for v in outputs]


# Clock path

def read_wave(path):
    """Time and columns of an ngspice wrdata file with one scale and named vectors."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    if not lines:
        raise ParameterError(f"{path} is empty")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise ParameterError(f"{path}: the first line does not name the columns")
    columns = [[] for _ in names]
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise ParameterError(f"{path}:{line_number}: {len(words)} columns, not {len(names)}")
        for column, word in zip(columns, words):
            column.append(number(word, f"{path}:{line_number}"))
    times = columns[0]
    if len(times) < 4 or any(b <= a for a, b in zip(times, times[1:])):
        raise ParameterError(f"{path}: time does not rise through at least four points")
    return {name: column for name, column in zip(names, columns)}


def rising_crossings(times, values):
    """Times where values rises through zero, from a cubic through the four nearest points."""
    found = []
    for k in range(1, len(values)):
        if not values[k - 1] < 0 <= values[k]:
            continue
        first = min(max(k - 2, 0), len(values) - 4)
        xs = times[first:first + 4]
        ys = values[first:first + 4]

        def cubic(t):
            total = 0.0
            for i in range(4):
                term = ys[i]
                for j in range(4):
                    if j != i:
                        term *= (t - xs[j]) / (xs[i] - xs[j])
                total += term
            return total

        low, high = times[k - 1], times[k]
        if cubic(low) >= 0 or cubic(high) < 0:
            # the cubic strays outside this interval, so the chord answers
            found.append(low - values[k - 1] * (high - low) / (values[k] - values[k - 1]))
            continue
        for _ in range(60):
            middle = (low + high) / 2
            if cubic(middle) < 0:
                low = middle
            else:
                high = middle
        found.append((low + high) / 2)
    return found


def first_in(crossings, start, stop, what):
    for t in crossings:
        if start <= t < stop:
            return t
    raise ParameterError(f"no {what} between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")


def pi_sweep_changes(results):
    """Times of the sweep's code changes, from the deck's log: index 1..128, the last back to code 0."""
    found = integer_label(results, "pi_change", range(1, CODES_PI + 1))
    changes = [found[j][0] for j in range(1, CODES_PI + 1)]
    if any(b <= a for a, b in zip(changes, changes[1:])):
        raise ParameterError("the sweep's code changes do not follow each other in time")
    return changes


def pi_edges_from_wave(wave, changes, release, push):
    """ck_d rise of every code, the edges around the supply step and the half-rate spacing.

    A code timed on ck_d_b is moved back by half a period less the offset between the two
    halves at code 0, with its change. With equal loads on the sweep's ck_d and ck_d_b that
    offset is a few hundredths of a ps; a clock buffer whose halves differ keeps its own.
    """
    for name in ("v(ck_d)", "v(ck_d_b)", "v(vdd)"):
        if name not in wave:
            raise ParameterError(f"the clock path waveform has no {name}")
    times = wave["time"]
    rises = rising_crossings(times, [v - r / 2 for v, r in zip(wave["v(ck_d)"], wave["v(vdd)"])])
    rises_b = rising_crossings(times, [v - r / 2 for v, r in zip(wave["v(ck_d_b)"], wave["v(vdd)"])])
    start = [t for t in rises if t < changes[0]]
    if not start:
        raise ParameterError("no ck_d rise at code 0 before the sweep")
    edges = {0: (start[-1], start[-1] - PERIOD_S)}
    earlier = [t for t in rises_b if t < start[-1]]
    if not earlier:
        raise ParameterError("no ck_d_b rise at code 0 before the sweep")
    mirror = start[-1] - earlier[-1] - PERIOD_S / 2
    if abs(mirror) > PERIOD_S / 4:
        raise ParameterError(f"ck_d and ck_d_b lie {mirror * 1e12:+.2f} ps off half a period at code 0")
    both = sorted([(t, 0.0) for t in rises] + [(t, PERIOD_S / 2 - mirror) for t in rises_b])
    for index, change in enumerate(changes[:-1], 1):
        count = PI_SWAP_EDGES if index in QUADRANT_CODES else 1
        later = [(t, shift) for t, shift in both if t > change]
        if len(later) < count or later[count - 1][0] >= changes[index]:
            raise ParameterError(f"no clock edge for code {index} between its change and the next")
        rise, shift = later[count - 1]
        edges[index] = (rise - shift, change - shift)
    mirrored = [t for t in rises if t < release][-2:]
    if len(mirrored) != 2 or mirrored[0] <= changes[-1]:
        raise ParameterError("no two ck_d rises at code 0 before ck_d's share of the estimate goes")
    spacing = [first_in(rises_b, t, t + PERIOD_S, "ck_d_b rise") - t for t in mirrored]
    before = [t for t in rises if t < push][-2:]
    if len(before) != 2 or before[0] <= release:
        raise ParameterError("no two ck_d rises on ck_d's own estimate before the supply step")
    after = [first_in(rises, push + 3.4e-9, push + 4.4e-9, "ck_d rise after the step")]
    return edges, before, after, spacing


def clock_delay_from_wave(wave, code0_rise):
    """ck_d's rise at code 0 after the latest ck_i rise at the pin, and that ck_i rise."""
    for name in ("v(ck_i)", "v(vdd)"):
        if name not in wave:
            raise ParameterError(f"the clock path waveform has no {name}")
    times = wave["time"]
    rises = rising_crossings(times, [v - r / 2 for v, r in zip(wave["v(ck_i)"], wave["v(vdd)"])])
    before = [t for t in rises if code0_rise - PERIOD_S < t <= code0_rise]
    if len(before) != 1:
        raise ParameterError(f"{len(before)} ck_i rises in the period before code 0's ck_d rise, not one")
    return code0_rise - before[0], before[0]


def offset_rises(wave, what):
    for name in (what, "v(vdd)"):
        if name not in wave:
            raise ParameterError(f"an offset deck's waveform has no {name}")
    return rising_crossings(wave["time"], [v - r / 2 for v, r in zip(wave[what], wave["v(vdd)"])])


def nearest(rises, time, what):
    """The rise nearest to a time, which must lie within a quarter period of it."""
    if rises:
        found = min(rises, key=lambda t: abs(t - time))
        if abs(found - time) < PERIOD_S / 4:
            return found
    raise ParameterError(f"no {what} near {time * 1e9:.4f} ns")


def offset_edges(wave, schedule):
    """ck_d rise of each offset code, the last before the next change, and the ck_d_b rise after code 0's."""
    rises = offset_rises(wave, "v(ck_d)")
    rises_b = offset_rises(wave, "v(ck_d_b)")
    edges = {}
    for index, code in enumerate(OFFSET_CODES):
        start = offset_change_time(index, schedule) + OFFSET_LEAD_S
        end = offset_change_time(index + 1, schedule)
        found = [t for t in rises if start <= t < end]
        if not found:
            raise ParameterError(f"no ck_d rise for offset code {code} "
                                 f"between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
        edges[code] = found[-1]
    code0_b = first_in(rises_b, edges[0], edges[0] + PERIOD_S, "ck_d_b rise after offset code 0")
    return edges, code0_b


def load_offsets(results, lane_wave, estimate_wave):
    """ck_d's shift from the estimated loads to the lane's at each offset code, and ck_d_b's at code 0.

    The lane deck's edges are the ones nearest to the estimate deck's, so an edge near the end
    of a code's window cannot pair with the next cycle's.
    """
    schedule = take(results, "offset_schedule", "lane")
    if take(results, "offset_schedule", "est") != schedule:
        raise ParameterError("the two offset decks ran different schedules")
    if len(schedule) != len(OFFSET_TIMES_S) or any(abs(a - b) > 1e-15 for a, b in zip(schedule, OFFSET_TIMES_S)):
        raise ParameterError("the offset decks' schedule is not the one of the offset codes")
    estimate, estimate_b = offset_edges(estimate_wave, schedule)
    rises = offset_rises(lane_wave, "v(ck_d)")
    rises_b = offset_rises(lane_wave, "v(ck_d_b)")
    offsets = {code: nearest(rises, t, f"ck_d rise for offset code {code}") - t for code, t in estimate.items()}
    offset_b = nearest(rises_b, estimate_b, "ck_d_b rise after offset code 0") - estimate_b
    for what, shift in list(offsets.items()) + [("ck_d_b", offset_b)]:
        if abs(shift) > OFFSET_LIMIT_S:
            raise ParameterError(f"the lane's loads move the edge of {what} by {shift * 1e12:.1f} ps "
                                 "from the estimates, beyond any trust in the sweep")
    return offsets, offset_b


def offset_at(offsets, code):
    """Offset at a code, linear between the measured codes around the circle."""
    codes = sorted(offsets)
    lower = max(c for c in codes if c <= code)
    later = [c for c in codes if c > code]
    upper = later[0] if later else codes[0] + CODES_PI
    share = (code - lower) / (upper - lower)
    return offsets[lower] + share * (offsets[upper % CODES_PI] - offsets[lower])


def pi_phases(edges):
    """Sampling edge of each code relative to code 0, unwrapped, from absolute ck_d rises.

    edges maps code -> (ck_d rise, time of the change to that code). The input clock has its
    edges on whole periods, so each rise is taken modulo the period and the steps between
    codes are unwrapped to within half a period.
    """
    if sorted(edges) != list(range(CODES_PI)):
        raise ParameterError("pi_edge does not have codes 0 to 127")
    for code in range(1, CODES_PI):
        rise, change = edges[code]
        if not PI_MIN_LEAD_S <= rise - change < PI_SWAP_EDGES * PERIOD_S / 2 + PI_MIN_LEAD_S:
            raise ParameterError(f"code {code}: its edge comes {(rise - change) * 1e12:.0f} ps after the code change")
    phase = [edges[c][0] % PERIOD_S for c in range(CODES_PI)]
    unwrapped = [0.0]
    for code in range(1, CODES_PI):
        step = phase[code] - phase[code - 1]
        step -= PERIOD_S * round(step / PERIOD_S)
        unwrapped.append(unwrapped[-1] + step)
    turn = phase[0] - phase[CODES_PI - 1]
    turn -= PERIOD_S * round(turn / PERIOD_S)
    closing = turn + unwrapped[-1]
    if abs(closing - PERIOD_S) > PERIOD_S / 4:
        raise ParameterError(f"the 128 codes turn the phase by {closing * 1e12:.1f} ps, not one period")
    steps = [(b - a) / LSB_S for a, b in zip(unwrapped, unwrapped[1:])] + [turn / LSB_S]
    return {
        "phase_ps": [u * 1e12 for u in unwrapped],
        "dnl_lsb": max(abs(s - 1) for s in steps),
    }


def supply_push(before, after, step_v):
    """Edge shift per mV of a supply step, from ck_d rises before and after it."""
    if len(before) < 1 or len(after) < 1 or step_v == 0:
        raise ParameterError("supply push needs edges before and after a non-zero step")
    first = sum(t % PERIOD_S for t in before) / len(before)
    second = sum(t % PERIOD_S for t in after) / len(after)
    shift = second - first
    shift -= PERIOD_S * round(shift / PERIOD_S)
    return shift * 1e12 / (step_v * 1e3)


def clock_path(results, wave, lane_wave, estimate_wave):
    """PI phases, clock delay and spacing from the sweep with the lane loads' offset added.

    The supply push comes from the sweep alone, on the estimated loads.
    """
    first, release, push = take(results, "pi_sweep")
    changes = pi_sweep_changes(results)
    if abs(changes[0] - first) > 1e-15:
        raise ParameterError("the sweep's first change is not the one of its schedule")
    edges, before, after, spacing = pi_edges_from_wave(wave, changes, release, push)
    offsets, offset_b = load_offsets(results, lane_wave, estimate_wave)
    edges = {code: (rise + offset_at(offsets, code), change) for code, (rise, change) in edges.items()}
    pi = pi_phases(edges)
    pi["push_ps_per_mv"] = supply_push(before, after, scalar(results, "pi_push_step_v"))
    spacing = [s + offset_b - offsets[0] for s in spacing]
    if not all(0 < s < PERIOD_S for s in spacing):
        raise ParameterError("ck_d_b does not rise within a period after ck_d")
    pi["spacing_ps"] = sum(spacing) / len(spacing) * 1e12
    pi["load_offset_ps"] = offsets[0] * 1e12
    pi["load_offset_spread_ps"] = (max(offsets.values()) - min(offsets.values())) * 1e12
    delay, ck_i_rise = clock_delay_from_wave(wave, edges[0][0])
    pi["clock_delay_ps"] = delay * 1e12
    pi["ck_i_rise_ps"] = (ck_i_rise % PERIOD_S) * 1e12
    return pi


# The parameter file

KEY_COUNTS = {
    "corner": None, "vdd_v": 1, "temp_c": 1, "fe_freq_hz": None, "fe_code": None,
    "vga_gain_db": VGA_GAINS, "stage_dc_in_v": None, "stage_dc": None,
    "slicer_offset_mv": 4, "slicer_trim_step_mv": 1, "slicer_trim_table_mv": 64,
    "slicer_noise_mv_rms": 1, "thr_dac_mv": 128, "pi_phase_ps": CODES_PI,
    "clock_delay_ps": 1, "half_rate_spacing_ps": 1, "supply_push_ps_per_mv": 1, "supply_offset_mv_per_mv": 1,
    "supply_ripple_mvpp": 1,
}
OPTIONAL_KEYS = {"slicer_trim_table_mv"}


def text(values):
    return " ".join(f"{v:.7g}" for v in values)


def assemble(results, wave, offset_waves, corner, vdd_v, temp_c):
    """Lines of the parameter file and the figures printed beside it."""
    freq, gains = front_end(results)
    vga_db = vga_gain_db(results)
    inputs, curves = stage_dc(results)
    noise = integer_label(results, "fe_noise_v", NOISE_CODES)
    noise_code, fe_noise_v = worst({code: values[0] for code, values in noise.items()})
    slicers = slicer(results, temp_c, fe_noise_v)
    dac = threshold_dac(results, slicers["ratio"])
    pi = clock_path(results, wave, *offset_waves)
    rejection = integer_label(results, "supply_offset", SUPPLY_CODES)
    _, supply_offset = worst({code: values[0] for code, values in rejection.items()})
    ripple_mvpp = scalar(results, "ripple_v") * 1e3
    if ripple_mvpp <= 0:
        raise ParameterError("the supply ripple is not positive")

    lines = [
        f"# model parameters at {corner}, from transistor block decks (benches/model_params.sh)",
        f"corner {corner}",
        f"vdd_v {vdd_v:.7g}",
        f"temp_c {temp_c:.7g}",
        "fe_freq_hz " + text(freq),
    ]
    for code in range(CTLE_CODES):
        pairs = [part for g in gains[code] for part in (g.real, g.imag)]
        lines.append(f"fe_code {code} " + text(pairs))
    lines.append("vga_gain_db " + text(vga_db))
    lines.append("stage_dc_in_v " + text(inputs))
    for stage in ("ctle1", "ctle2"):
        for code in range(CTLE_CODES):
            lines.append(f"stage_dc {stage} {code} " + text(curves[stage][code]))
    lines.append("stage_dc vga 0 " + text(curves["vga"][0]))
    lines.append("# a slicer decides on input + offset + trim code x step - threshold, all in mV at its input")
    lines.append("slicer_offset_mv " + text([slicers["offset_mv"]] * 4))
    lines.append("slicer_trim_step_mv " + text([slicers["step_mv"]]))
    lines.append("slicer_noise_mv_rms " + text([slicers["noise_mv"]]))
    lines.append("thr_dac_mv " + text(dac))
    lines.append("pi_phase_ps " + text(pi["phase_ps"]))
    lines.append("clock_delay_ps " + text([pi["clock_delay_ps"]]))
    lines.append("half_rate_spacing_ps " + text([pi["spacing_ps"]]))
    lines.append("supply_push_ps_per_mv " + text([pi["push_ps_per_mv"]]))
    lines.append("supply_offset_mv_per_mv " + text([supply_offset]))
    lines.append("supply_ripple_mvpp " + text([ripple_mvpp]))

    boost = 20 * math.log10(gain_at(freq, gains[15], 1e9) / abs(gains[15][0]))
    figures = {
        "fe_dc_gain_db_code0": 20 * math.log10(abs(gains[0][0])),
        "fe_boost_db_code15": boost,
        "vga_range_db": vga_db[-1],
        "fe_noise_mv_rms": fe_noise_v * 1e3,
        "fe_noise_worst_code": noise_code,
        "slicer_own_noise_mv_rms": slicers["own_noise_mv"],
        "slicer_noise_mv_rms": slicers["noise_mv"],
        "slicer_offset_mv": slicers["offset_mv"],
        "slicer_trim_step_mv": slicers["step_mv"],
        "thr_ratio": slicers["ratio"],
        "thr_dac_step_mv": (dac[-1] - dac[0]) / 127,
        "pi_dnl_lsb": pi["dnl_lsb"],
        "clock_delay_ps": pi["clock_delay_ps"],
        "clock_load_offset_ps": pi["load_offset_ps"],
        "clock_load_offset_spread_ps": pi["load_offset_spread_ps"],
        "ck_i_rise_ps": pi["ck_i_rise_ps"],
        "half_rate_spacing_ps": pi["spacing_ps"],
        "supply_push_ps_per_mv": pi["push_ps_per_mv"],
        "supply_offset_mv_per_mv": supply_offset,
        "supply_ripple_mvpp": ripple_mvpp,
    }
    return lines, figures


def read_model_params(path):
    """Parse and check a parameter file; every rule of the interface is enforced."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    found = {}
    fe_codes = {}
    stages = {}
    for line_number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{line_number}"
        key, rest = words[0], words[1:]
        if key not in KEY_COUNTS:
            raise ParameterError(f"{where}: unknown key '{key}'")
        if key == "corner":
            if len(rest) != 1:
                raise ParameterError(f"{where}: corner takes one name")
            values = rest
        elif key == "fe_code":
            code = int(number(rest[0], where)) if rest else -1
            if code not in range(CTLE_CODES) or code in fe_codes:
                raise ParameterError(f"{where}: bad or repeated fe_code")
            fe_codes[code] = [number(t, where) for t in rest[1:]]
            continue
        elif key == "stage_dc":
            if len(rest) < 2 or rest[0] not in ("ctle1", "ctle2", "vga"):
                raise ParameterError(f"{where}: stage_dc needs a stage and a code")
            label = (rest[0], int(number(rest[1], where)))
            if label in stages:
                raise ParameterError(f"{where}: stage_dc {rest[0]} {rest[1]} repeated")
            stages[label] = [number(t, where) for t in rest[2:]]
            continue
        else:
            values = [number(t, where) for t in rest]
        if key in found:
            raise ParameterError(f"{where}: '{key}' repeated")
        count = KEY_COUNTS[key]
        if count is not None and len(values) != count:
            raise ParameterError(f"{where}: '{key}' needs {count} values, has {len(values)}")
        found[key] = values
    missing = [k for k in KEY_COUNTS if k not in found and k not in OPTIONAL_KEYS
               and k not in ("fe_code", "stage_dc")]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    freq = found["fe_freq_hz"]
    if len(freq) < 64 or freq[0] > 10e6 * 1.001 or freq[-1] < 8e9:
        raise ParameterError(f"{path}: fe_freq_hz needs at least 64 points from 10 MHz to 8 GHz")
    if sorted(fe_codes) != list(range(CTLE_CODES)):
        raise ParameterError(f"{path}: fe_code lines for codes 0 to 15 are needed")
    if any(len(v) != 2 * len(freq) for v in fe_codes.values()):
        raise ParameterError(f"{path}: an fe_code line has the wrong count")
    inputs = found["stage_dc_in_v"]
    if len(inputs) < 21:
        raise ParameterError(f"{path}: stage_dc_in_v needs at least 21 points")
    wanted = {(s, c) for s in ("ctle1", "ctle2") for c in range(CTLE_CODES)} | {("vga", 0)}
    if set(stages) != wanted:
        raise ParameterError(f"{path}: stage_dc lines must be ctle1 and ctle2 at codes 0 to 15 and vga 0")
    if any(len(v) != len(inputs) for v in stages.values()):
        raise ParameterError(f"{path}: a stage_dc line has the wrong count")
    found["fe_code"] = fe_codes
    found["stage_dc"] = stages
    return found


# Deck inputs written before a deck runs

LINE_PINS = dict([(f"w{k}", f"wd{k}") for k in range(32)]
                 + [("en_i", "qd_i"), ("en_q", "qd_q"), ("en_ib", "qd_ib"), ("en_qb", "qd_qb")])


def pwl_lines(changes):
    """PWL sources for the data PI's weights and enables, from (time, code) changes after code 0."""
    lines = []
    for name, pin in LINE_PINS.items():
        level = line_states(0)[name]
        points = [(0.0, level)]
        for when, code in changes:
            new = line_states(code)[name]
            if new == level:
                continue
            points.append((when, level))
            points.append((when + PI_LINE_EDGE_S, new))
            level = new
        text_points = " ".join(f"{t * 1e9:.6f}n {'{vdd}' if v else '0'}" for t, v in points)
        lines.append(f"v{pin} {pin} 0 pwl({text_points})")
    return lines


def offset_change_time(index, times=OFFSET_TIMES_S):
    """When the offset decks change to their index-th code (0 being code 0 from the start, and
    the last index the end of the run)."""
    return 0.0 if index == 0 else times[index - 1]


def next_rise(clock):
    """Control lines that run on to the clock's next rise and leave its time in edge."""
    return [
        f"stop when {clock} < $&half",
        "resume",
        "delete all",
        f"stop when {clock} > $&half",
        "resume",
        "delete all",
        f"meas tran edge when {clock}=$&half rise=last",
    ]


def write_pi_sweep(path):
    """The data PI's control lines at code 0 and the control block that sweeps them.

    The block stops the transient on each clock edge, reads its time and sets the next code's
    change PI_GAP_S after it by rewriting the changed lines' PWL sources. After the return to
    code 0 it releases ck_d's share of ck_d_b's estimate, steps the supply and runs
    PI_PUSH_RUN_S more.
    """
    lines = [
        "* Generated by benches/model/model_params.py (pi-sweep): the data PI's control lines at code 0",
        "* and the control block that steps them through codes 1 to 127 and back to 0, one code on",
        "* each clock edge.",
    ]
    state = line_states(0)
    for name, pin in LINE_PINS.items():
        lines.append(f"v{pin} {pin} 0 pwl(0 {'{vdd}' if state[name] else '0'})")
    lines.append(f"vclamp_keep clamp_keep 0 pwl(0 1 {PI_CLAMP_S * 1e9:.6g}n 1 "
                 f"{(PI_CLAMP_S + PI_LINE_EDGE_S) * 1e9:.6g}n 0)")
    lines += [
        ".control",
        "set num_threads=1",
        "let half = supply / 2",
        "",
        "* code 0 until the first ck_d rise after the warm-up",
        f"stop when time > {PI_WARM_S:.9g}",
        "run",
        "delete all",
    ] + next_rise("v(ck_d)") + [
        f"let first = edge + {PI_GAP_S:.9g}",
    ]
    # Stopping on the level after the opposite one catches the next rise wherever the stop falls.
    clock = "v(ck_d)"
    for index in range(1, CODES_PI + 1):
        code = index % CODES_PI
        new = line_states(code)
        lines += [
            "",
            f"* code {code}",
            f"let change = edge + {PI_GAP_S:.9g}",
            "let now = time[length(time) - 1]",
            "if change < now + 1e-12",
            "  let change = now + 1e-12",
            "end",
            f"let change_end = change + {PI_LINE_EDGE_S:.9g}",
        ]
        for name, pin in LINE_PINS.items():
            if new[name] != state[name]:
                old_level = "$&supply" if state[name] else "0"
                new_level = "$&supply" if new[name] else "0"
                lines.append(f"alter @v{pin}[pwl] = [ 0 {old_level} $&change {old_level} $&change_end {new_level} ]")
        state = new
        lines.append(f"echo mp pi_change {index} $&change")
        count = PI_SWAP_EDGES if index in QUADRANT_CODES else 1
        for _ in range(count):
            clock = "v(ck_d_b)" if clock == "v(ck_d)" else "v(ck_d)"
            lines += next_rise(clock)

    # The spacing comes from the return's ck_d rise and the next, with ck_d_b's after each,
    # while both clocks carry ck_d_b's estimate. Then ck_d's share of it goes, and the supply
    # steps after two more ck_d rises, with ck_d on its own estimate.
    lines += [
        "",
        "* spacing, release of ck_d's share of ck_d_b's estimate, supply step",
    ]
    if clock == "v(ck_d_b)":
        lines += next_rise("v(ck_d)")
    lines += [
        f"let release = edge + {PI_RELEASE_S:.9g}",
        f"let release_end = release + {PI_LINE_EDGE_S:.9g}",
        "alter @vmirror_keep[pwl] = [ 0 1 $&release 1 $&release_end 0 ]",
        f"let push_step = edge + {PI_PUSH_DELAY_S:.9g}",
        "let push_end = push_step + 100e-12",
        f"let push_low = supply + {PI_PUSH_V:.9g}",
        "alter @vrail[pwl] = [ 0 $&supply $&push_step $&supply $&push_end $&push_low ]",
        "alter @vrail_bias[pwl] = [ 0 $&supply $&push_step $&supply $&push_end $&push_low ]",
        f"let sweep_end = push_step + {PI_PUSH_RUN_S:.9g}",
        "stop when time > $&sweep_end",
        "resume",
        "delete all",
        "echo mp pi_sweep $&first $&release $&push_step",
        f"echo mp pi_push_step_v {PI_PUSH_V:.9g}",
        ".endc",
    ]
    # Two codes a period and more edges at each enable swap, with room for the warm-up's last
    # period, the gaps and the supply step; the control block stops the run at its end.
    sweep_s = CODES_PI * PERIOD_S / 2 + PERIOD_S + len(QUADRANT_CODES) * (PI_SWAP_EDGES - 1) * PERIOD_S / 2
    stop_s = PI_WARM_S + 2 * PERIOD_S + sweep_s + CODES_PI * PI_GAP_S + PI_PUSH_DELAY_S + PI_PUSH_RUN_S + PERIOD_S
    lines.append(f".param sweep_stop={stop_s:.9g}")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def write_offset_lines(path, codes=OFFSET_CODES, times=OFFSET_TIMES_S):
    """PWL sources for the offset decks: code 0, then each later code from its time in times."""
    lines = [
        "* Generated by benches/model/model_params.py (offset-lines): the data PI's control lines hold",
        f"* code 0, then change to codes {' '.join(str(c) for c in codes[1:])}"
        f" at {' '.join(f'{t * 1e12:.6g}' for t in times[:-1])} ps.",
    ]
    lines += pwl_lines([(offset_change_time(k, times), code) for k, code in enumerate(codes) if k > 0])
    names = [f"offset_change{k}" for k in range(1, len(codes))] + ["offset_stop"]
    lines.append(".param " + " ".join(f"{name}={t:.9g}" for name, t in zip(names, times)))
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def write_nodeset(raw_path, out_path):
    """.nodeset lines for every circuit node of an ASCII operating-point raw file."""
    try:
        with open(raw_path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read {raw_path}: {error}") from error
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError as error:
        raise ParameterError(f"{raw_path}: not an ASCII raw file") from error
    names = []
    for line in lines[start + 1:values_at]:
        words = line.split()
        if len(words) < 3:
            raise ParameterError(f"{raw_path}: bad variable line '{line}'")
        names.append((words[1], words[2]))
    numbers = " ".join(lines[values_at + 1:]).split()
    if len(numbers) != len(names) + 1 or numbers[0] != "0":
        raise ParameterError(f"{raw_path}: {len(numbers) - 1} values for {len(names)} variables")
    out = ["* Generated by benches/model/model_params.py (nodeset) from the front end's operating point"]
    for (name, kind), value in zip(names, numbers[1:]):
        if kind != "voltage" or "#" in name or not name.startswith("v("):
            continue
        out.append(f".nodeset {name}={number(value, raw_path):.9g}")
    if len(out) < 2:
        raise ParameterError(f"{raw_path}: no node voltages")
    with open(out_path, "w", encoding="ascii") as handle:
        handle.write("\n".join(out) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("pi-sweep")
    sweep.add_argument("--output", required=True)
    offset_lines = commands.add_parser("offset-lines")
    offset_lines.add_argument("--output", required=True)
    seed = commands.add_parser("nodeset")
    seed.add_argument("raw")
    seed.add_argument("output")
    build = commands.add_parser("assemble")
    build.add_argument("--corner", required=True)
    build.add_argument("--vdd", type=float, required=True)
    build.add_argument("--temp", type=float, required=True)
    build.add_argument("--output", required=True)
    build.add_argument("--wave", required=True)
    build.add_argument("--offset-waves", nargs=2, required=True, metavar=("LANE", "ESTIMATE"))
    build.add_argument("logs", nargs="+")
    check = commands.add_parser("check")
    check.add_argument("file")
    value = commands.add_parser("value")
    value.add_argument("log")
    value.add_argument("name", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.command == "pi-sweep":
            write_pi_sweep(args.output)
        elif args.command == "offset-lines":
            write_offset_lines(args.output)
        elif args.command == "nodeset":
            write_nodeset(args.raw, args.output)
        elif args.command == "assemble":
            results = read_results(args.logs)
            offset_waves = [read_wave(path) for path in args.offset_waves]
            body, figures = assemble(results, read_wave(args.wave), offset_waves, args.corner, args.vdd, args.temp)
            draft = args.output + ".draft"
            with open(draft, "w", encoding="ascii") as handle:
                handle.write("\n".join(body) + "\n")
            read_model_params(draft)
            os.replace(draft, args.output)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
        elif args.command == "value":
            results = read_results([args.log])
            print(" ".join(f"{v:.9g}" for v in take(results, *args.name)))
        else:
            read_model_params(args.file)
    except ParameterError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
