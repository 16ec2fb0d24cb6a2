#!/usr/bin/env python3
"""Known answers of benches/model/model_params.py."""

import bisect
import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import model_params as mp  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model_params")
PERIOD = 1e-9
LSB = PERIOD / 128


def pi_edges(phase_ps, insertion_s=380e-12):
    """Absolute ck_d rises of a PI whose code c sits phase_ps[c] after code 0, with their changes.

    The code changes about 480 ps before its edge, and the codes that swap an enable one period
    earlier still.
    """
    edges = {}
    for code in range(128):
        rise = (21 + code // 2) * PERIOD + insertion_s + phase_ps[code] * 1e-12
        lead = 480e-12 + (PERIOD if code in (32, 64, 96) else 0.0)
        edges[code] = (rise, rise - lead if code else rise - PERIOD)
    return edges


def sweep_schedule(phase_ps, insertion_s=397e-12, push_shift_s=10e-12, release_shift_s=-12e-12):
    """Code changes, release, supply step and ck_d and ck_d_b rises of the deck's sweep.

    The rises come every half period, ck_d's and ck_d_b's in turn, each shifted by the phase of
    the code in force. Each code takes effect mp.PI_GAP_S after the edge before it, as the
    control block sets it, and holds for one edge, or mp.PI_SWAP_EDGES at an enable swap.
    ck_d moves by release_shift_s when its share of ck_d_b's estimate goes.
    """
    first_rise = math.ceil((mp.PI_WARM_S - insertion_s) / PERIOD) * PERIOD + insertion_s
    phases = {}
    changes = []
    position = 0
    for index in range(1, 129):
        changes.append(first_rise + position * PERIOD / 2 + phases.get(position, 0.0) * 1e-12 + mp.PI_GAP_S)
        for _ in range(mp.PI_SWAP_EDGES if index in mp.QUADRANT_CODES else 1):
            position += 1
            phases[position] = phase_ps[index] if index < 128 else 1000.0
    back = first_rise + position * PERIOD / 2 + 1e-9
    release = back + mp.PI_RELEASE_S
    push = back + mp.PI_PUSH_DELAY_S
    rises, rises_b = [], []
    for position in range(-2 * round(first_rise / PERIOD), round(2 * (push + 5e-9 - first_rise) / PERIOD)):
        phase = 0.0 if position <= 0 else phases.get(position, 1000.0)
        rise = first_rise + position * PERIOD / 2 + phase * 1e-12
        if rise > push:
            rise += push_shift_s
        if rise > release and position % 2 == 0:
            rise += release_shift_s
        if rise >= 0:
            (rises if position % 2 == 0 else rises_b).append(rise)
    return changes, release, push, rises, rises_b


def synthetic_wave(phase_ps, insertion_s=397e-12, push_shift_s=10e-12, drop=None, ck_i_s=27e-12):
    """wrdata text of ck_d, ck_d_b, the rail and ck_i: tanh pulses on an uneven time grid.

    drop removes the ck_d or ck_d_b rise nearest to that time.
    """
    _, _, push, rises, rises_b = sweep_schedule(phase_ps, insertion_s, push_shift_s)
    if drop is not None:
        both = min(rises + rises_b, key=lambda r: abs(r - drop))
        (rises if both in rises else rises_b).remove(both)

    def pulses(t, edges):
        total = 0.0
        for r in edges:
            if r - 0.2e-9 < t < r + 0.7e-9:
                total += 0.5 * (math.tanh((t - r) / 25e-12) - math.tanh((t - r - 0.5e-9) / 25e-12))
        return total

    def within(t, edges):
        edges = edges[bisect.bisect_left(edges, t - 1.3e-9):bisect.bisect_right(edges, t + 1.3e-9)]
        return [r for r in edges if abs(r - t) < 1.2e-9]

    lines = [" time            v(ck_d)         v(ck_d_b)       v(vdd)          v(ck_i)"]
    t = 0.0
    k = 0
    while t < push + 5e-9:
        rail = 1.8 if t < push else 1.75
        near = within(t, rises)
        near_b = within(t, rises_b)
        near_i = [PERIOD * round(t / PERIOD) + k * PERIOD + ck_i_s for k in (-1, 0, 1)]
        lines.append(f" {t:.12e} {rail * pulses(t, near):.9e} {rail * pulses(t, near_b):.9e} {rail:.6e}"
                     f" {1.8 * pulses(t, near_i):.9e}")
        t += (4 + 3 * ((k * 7) % 5)) * 1e-12
        k += 1
    return "\n".join(lines) + "\n"


def sweep_log(phase_ps, insertion_s=397e-12):
    changes, release, push, _, _ = sweep_schedule(phase_ps, insertion_s)
    lines = [f"mp pi_change {j} {t:.15g}" for j, t in enumerate(changes, 1)]
    lines.append(f"mp pi_sweep {changes[0]:.15g} {release:.15g} {push:.15g}")
    return "\n".join(lines) + "\n"


LINEAR = [c * 1000 / 128 for c in range(128)]


def offset_wave(offsets_ps, offset_b_ps=0.0, insertion_s=397e-12, spacing_s=507e-12, drop=None):
    """wrdata text of an offset deck: each code's ck_d rises shifted by its offset in offsets_ps."""
    codes = mp.OFFSET_CODES
    stop = mp.offset_change_time(len(codes))
    changes = [mp.offset_change_time(k) for k in range(len(codes) + 1)]
    rises = []
    rises_b = []
    for cycle in range(round(stop / PERIOD) + 1):
        for index, code in enumerate(codes):
            edge = cycle * PERIOD + insertion_s + code * LSB + offsets_ps.get(code, 0.0) * 1e-12
            if changes[index] + 0.35e-9 <= edge < changes[index + 1] + 0.35e-9:
                rises.append(edge)
                shift_b = (offset_b_ps - offsets_ps.get(0, 0.0)) * 1e-12 if code == 0 else 0.0
                rises_b.append(edge + spacing_s + shift_b)
    if drop is not None:
        rises.remove(min(rises, key=lambda r: abs(r - drop)))

    def pulses(t, edges):
        return sum(0.5 * (math.tanh((t - r) / 25e-12) - math.tanh((t - r - 0.5e-9) / 25e-12))
                   for r in edges if r - 0.2e-9 < t < r + 0.7e-9)

    lines = [" time            v(ck_d)         v(ck_d_b)       v(vdd)"]
    t = 0.0
    k = 0
    while t < stop:
        lines.append(f" {t:.12e} {1.8 * pulses(t, rises):.9e} {1.8 * pulses(t, rises_b):.9e} 1.8")
        t += (4 + 3 * ((k * 7) % 5)) * 1e-12
        k += 1
    return "\n".join(lines) + "\n"


def offset_log(tag, schedule=None):
    values = schedule or mp.OFFSET_TIMES_S
    return (f"mp offset_schedule {tag} " + " ".join(f"{v:.12g}" for v in values)
            + f"\nmp offset_ma {tag} {0.9 if tag == 'lane' else 0.0}\n")


def synthetic_log(ripple_v=0.042, trim_minus=0.0035, noise_codes=(0, 5, 10, 15)):
    """One log holding every result the decks print, consistent with known parameters."""
    lines = []
    freq = [10e6 * 1000 ** (k / 72) for k in range(73)]
    lines.append("mp fe_freq_hz " + " ".join(f"{f:.9g}" for f in freq))
    for code in range(16):
        pairs = []
        for f in freq:
            gain = (8 - 0.4 * code) * complex(1, f / 5e9) / complex(1, f / 2e9) ** 2
            pairs += [gain.real, gain.imag]
        lines.append(f"mp fe_code {code} " + " ".join(f"{v:.9g}" for v in pairs))
    for gain in range(7):
        lines.append(f"mp vga_gain {gain} {10 ** (gain * 0.5 / 20):.9g}")
    inputs = [-0.6 + 0.025 * k for k in range(49)]
    lines.append("mp stage_dc_in_v " + " ".join(f"{x:.9g}" for x in inputs))
    lines.append("mp stage_dc_vga_in_v " + " ".join(f"{x:.9g}" for x in inputs))
    for code in range(16):
        for stage, gain in (("ctle1", 3), ("ctle2", 2)):
            values = [math.tanh(gain * x) for x in inputs]
            lines.append(f"mp stage_dc {stage} {code} " + " ".join(f"{v:.9g}" for v in values))
    lines.append("mp stage_dc_vga 0 " + " ".join(f"{0.2 * math.tanh(5 * x):.9g}" for x in inputs))
    for code in noise_codes:
        lines.append(f"mp fe_noise_v {code} {1e-3 + code * 1e-5:.9g}")
    for code in (0, 15):
        lines.append(f"mp supply_offset {code} {1e-4 * (1 + code / 15):.9g}")
    for code in range(-64, 64):
        lines.append(f"mp dac {code} {0.012 * code + 0.001:.9g} 1.24")
    lines.append("mp slicer_trip 0 0.001")
    lines.append("mp slicer_trip 1 0.002")
    lines.append("mp slicer_trip 2 0.2165")
    lines.append("mp slicer_trip 3 -0.0025")
    lines.append(f"mp slicer_trip 4 {trim_minus}")
    lines.append("mp slicer_threshold_v 0.385")
    lines.append("mp slicer_gm_time 3.6e-14")
    lines.append("mp slicer_integration_s 3e-11")
    lines.append("mp pi_monitor_load_f i 3e-14")
    lines.append("mp pi_push_step_v -0.05")
    lines.append("mp clock_path_ma 4.2")
    lines.append(f"mp ripple_v {ripple_v}")
    return "\n".join(lines) + "\n" + sweep_log(LINEAR)


class TempFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w", encoding="ascii") as handle:
            handle.write(text)
        return path


class PiPhases(unittest.TestCase):
    def test_ideal_steps(self):
        phases = [c * 1000 / 128 for c in range(128)]
        result = mp.pi_phases(pi_edges(phases))
        for c in (0, 1, 31, 32, 64, 127):
            self.assertAlmostEqual(result["phase_ps"][c], phases[c], places=6)
        self.assertAlmostEqual(result["dnl_lsb"], 0, places=6)

    def test_worst_step_in_either_place(self):
        # one step of 1.5 LSB early or late in the sweep, the rest shrunk to close the turn
        for where in (3, 120):
            steps = [1.0] * 128
            steps[where] = 1.5
            steps[(where + 60) % 128] = 0.5
            phases = [sum(steps[:c]) * 1000 / 128 for c in range(128)]
            result = mp.pi_phases(pi_edges(phases))
            self.assertAlmostEqual(result["dnl_lsb"], 0.5, places=6)
            self.assertAlmostEqual(result["phase_ps"][where + 1] - result["phase_ps"][where], 1.5 * 1000 / 128, places=6)

    def test_wraps_at_the_period(self):
        # insertion delays that put the early codes' edges just before a period boundary
        phases = [c * 1000 / 128 for c in range(128)]
        result = mp.pi_phases(pi_edges(phases, insertion_s=995e-12))
        self.assertAlmostEqual(result["phase_ps"][127], 127 * 1000 / 128, places=6)

    def test_edge_too_close_to_the_change(self):
        edges = pi_edges([c * 1000 / 128 for c in range(128)])
        rise, change = edges[40]
        edges[40] = (change + 100e-12, change)
        with self.assertRaises(mp.ParameterError):
            mp.pi_phases(edges)

    def test_missing_code(self):
        edges = pi_edges([c * 1000 / 128 for c in range(128)])
        del edges[77]
        with self.assertRaises(mp.ParameterError):
            mp.pi_phases(edges)


class SupplyPush(unittest.TestCase):
    def test_later_edge_for_a_lower_supply(self):
        # 10 ps later after a 50 mV drop is -0.2 ps per mV of supply
        value = mp.supply_push([141.38e-9, 142.38e-9], [151.39e-9, 152.39e-9], -0.05)
        self.assertAlmostEqual(value, -0.2, places=6)

    def test_shift_across_the_period_boundary(self):
        value = mp.supply_push([141.995e-9], [152.005e-9], -0.05)
        self.assertAlmostEqual(value, -0.2, places=6)

    def test_no_edges(self):
        with self.assertRaises(mp.ParameterError):
            mp.supply_push([], [1e-9], -0.05)


class Slicer(TempFiles):
    def results(self, **kwargs):
        return mp.read_results([self.write("log", synthetic_log(**kwargs))])

    def test_signs_and_noise(self):
        fe_noise = 1e-3
        slicer = mp.slicer(self.results(), 27.0, fe_noise)
        # trips at +1 and +2 mV: the decision acts as if 1.5 mV were taken off the input
        self.assertAlmostEqual(slicer["offset_mv"], -1.5, places=9)
        # trim +1 trips at -2.5 mV and -1 at +3.5 mV: 3 mV a code, positive like the input
        self.assertAlmostEqual(slicer["step_mv"], 3.0, places=9)
        self.assertAlmostEqual(slicer["ratio"], (0.2165 - 0.001) / 0.385, places=9)
        # 4 k T / G at 300.15 K and G = 3.6e-14 S s
        own = 6.7857e-4
        self.assertAlmostEqual(slicer["own_noise_mv"], own * 1e3, delta=0.0005)
        self.assertAlmostEqual(slicer["noise_mv"], math.hypot(own, fe_noise) * 1e3, delta=0.0005)

    def test_trim_of_the_wrong_sign(self):
        with self.assertRaises(mp.ParameterError):
            mp.slicer(self.results(trim_minus=-0.004), 27.0, 1e-3)

    def test_worst_pick_in_either_order(self):
        self.assertEqual(mp.worst({0: 1.0, 15: 2.0}), (15, 2.0))
        self.assertEqual(mp.worst({0: 2.0, 15: 1.0}), (0, 2.0))


class FrontEnd(unittest.TestCase):
    def test_gain_between_points(self):
        freq = [1e9, 2e9]
        gain = [complex(1, 0), complex(0, 3)]
        self.assertAlmostEqual(mp.gain_at(freq, gain, math.sqrt(2) * 1e9), 2.0)
        with self.assertRaises(mp.ParameterError):
            mp.gain_at(freq, gain, 3e9)


class ResultLines(TempFiles):
    def test_garbled_number(self):
        path = self.write("log", "mp op vcm_v 1.2.4\n")
        with self.assertRaises(mp.ParameterError):
            mp.read_results([path])

    def test_glued_note(self):
        path = self.write("log", "mp ripple_v 0.04Note: Starting dynamic gmin stepping\n")
        with self.assertRaises(mp.ParameterError):
            mp.read_results([path])

    def test_failure_line(self):
        path = self.write("log", "mp fail no ck_d edge for code 12\n")
        with self.assertRaises(mp.ParameterError):
            mp.read_results([path])

    def test_unknown_and_repeated(self):
        with self.assertRaises(mp.ParameterError):
            mp.read_results([self.write("a", "mp nonsense 1\n")])
        with self.assertRaises(mp.ParameterError):
            mp.read_results([self.write("b", "mp ripple_v 1\nmp ripple_v 2\n")])

    def test_missing_file(self):
        with self.assertRaises(mp.ParameterError):
            mp.read_results([os.path.join(self.folder.name, "absent.log")])

    def test_case_files(self):
        for name in sorted(os.listdir(CASES)):
            if name.startswith("garbled_"):
                with self.subTest(name=name), self.assertRaises(mp.ParameterError):
                    results = mp.read_results([os.path.join(CASES, name)])
                    mp.assemble(results, {}, ({}, {}), "tt_27C_1v80", 1.8, 27.0)


class WaveEdges(TempFiles):
    def test_crossing_between_samples(self):
        times = [k * 13e-12 for k in range(40)]
        values = [math.tanh((t - 200.3e-12) / 20e-12) for t in times]
        found = mp.rising_crossings(times, values)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0], 200.3e-12, delta=0.05e-12)

    def edges(self, wave, phases=LINEAR, insertion_s=397e-12):
        changes, release, push, _, _ = sweep_schedule(phases, insertion_s)
        return mp.pi_edges_from_wave(wave, changes, release, push)

    def test_table_push_and_spacing(self):
        steps = [1.0] * 128
        steps[5], steps[70] = 1.4, 0.6
        phases = [sum(steps[:c]) * 1000 / 128 for c in range(128)]
        wave = mp.read_wave(self.write("wave.txt", synthetic_wave(phases)))
        edges, before, after, spacing = self.edges(wave, phases)
        result = mp.pi_phases(edges)
        for c in (1, 5, 6, 32, 33, 64, 70, 71, 96, 127):
            self.assertAlmostEqual(result["phase_ps"][c], phases[c], delta=0.05)
        self.assertAlmostEqual(result["dnl_lsb"], 0.4, delta=0.01)
        self.assertAlmostEqual(mp.supply_push(before, after, -0.05), -0.2, delta=0.002)
        for s in spacing:
            self.assertAlmostEqual(s, 500e-12, delta=0.05e-12)

    def test_codes_on_both_clocks(self):
        # odd codes of an even sweep come on ck_d_b, and each edge follows its change by about 480 ps
        wave = mp.read_wave(self.write("wave.txt", synthetic_wave(LINEAR)))
        edges, _, _, _ = self.edges(wave)
        for code in range(1, 128):
            rise, change = edges[code]
            lead = rise - change - ((mp.PI_SWAP_EDGES - 1) * PERIOD / 2 if code in (32, 64, 96) else 0.0)
            self.assertAlmostEqual(lead, PERIOD / 2 + LSB - mp.PI_GAP_S, delta=0.1e-12, msg=f"code {code}")

    def delay_ck_d_b(self, wave, delay_s):
        times, values = wave["time"], wave["v(ck_d_b)"]
        late, k = [], 0
        for t in times:
            while k + 1 < len(times) and times[k + 1] <= t - delay_s:
                k += 1
            if t - delay_s <= times[0]:
                late.append(values[0])
            else:
                span = times[k + 1] - times[k]
                late.append(values[k] + (values[k + 1] - values[k]) * (t - delay_s - times[k]) / span)
        wave["v(ck_d_b)"] = late

    def test_clock_halves_offset(self):
        # ck_d_b 15 ps late (the synthetic schedule sets each code 20 ps after the edge it expects):
        # codes timed on it keep their phases, and the spacing carries the 15 ps
        wave = mp.read_wave(self.write("wave.txt", synthetic_wave(LINEAR)))
        self.delay_ck_d_b(wave, 15e-12)
        edges, _, _, spacing = self.edges(wave)
        result = mp.pi_phases(edges)
        # the delayed clock is resampled linearly, which moves a crossing by up to 0.2 ps
        for c in (1, 2, 33, 64, 65, 127):
            self.assertAlmostEqual(result["phase_ps"][c], LINEAR[c], delta=0.25, msg=f"code {c}")
        for s in spacing:
            self.assertAlmostEqual(s, 515e-12, delta=0.25e-12)

    def test_clock_halves_far_apart(self):
        wave = mp.read_wave(self.write("wave.txt", synthetic_wave(LINEAR)))
        self.delay_ck_d_b(wave, 300e-12)
        with self.assertRaises(mp.ParameterError):
            self.edges(wave)

    def test_clock_delay(self):
        for ck_i_s, delay_s in ((27e-12, 370e-12), (613e-12, 784e-12)):
            with self.subTest(ck_i_s=ck_i_s):
                wave = mp.read_wave(self.write("wave.txt", synthetic_wave(LINEAR, ck_i_s=ck_i_s)))
                edges, _, _, _ = self.edges(wave)
                delay, rise = mp.clock_delay_from_wave(wave, edges[0][0])
                self.assertAlmostEqual(delay, delay_s, delta=0.05e-12)
                self.assertAlmostEqual(rise % PERIOD, ck_i_s, delta=0.05e-12)

    def test_clock_delay_without_ck_i(self):
        text = synthetic_wave(LINEAR).replace("v(ck_i)", "v(ck_q)")
        wave = mp.read_wave(self.write("wave.txt", text))
        edges, _, _, _ = self.edges(wave)
        with self.assertRaises(mp.ParameterError):
            mp.clock_delay_from_wave(wave, edges[0][0])

    def test_missing_edge(self):
        changes, _, _, _, _ = sweep_schedule(LINEAR)
        wave = mp.read_wave(self.write("wave.txt", synthetic_wave(LINEAR, drop=changes[49] + 0.48e-9)))
        with self.assertRaises(mp.ParameterError):
            self.edges(wave)

    def test_broken_files(self):
        good = [" time v(ck_d) v(ck_d_b) v(vdd)", " 0 0 0 1.8", " 1e-12 0 0 1.8", " 2e-12 0 0 1.8", " 3e-12 0 0 1.8"]
        cases = {
            "garbled": good[:3] + [" 2e-12 0 0.0.1 1.8"] + good[4:],
            "short line": good[:3] + [" 2e-12 0 1.8"] + good[4:],
            "backwards": good[:3] + [" 0.5e-12 0 0 1.8"] + good[4:],
            "no header": good[1:],
            "empty": [],
        }
        for name, lines in cases.items():
            with self.subTest(name=name), self.assertRaises(mp.ParameterError):
                mp.read_wave(self.write("wave.txt", "\n".join(lines) + "\n"))
        with self.assertRaises(mp.ParameterError):
            self.edges(mp.read_wave(self.write("w.txt", "\n".join(good).replace("v(ck_d_b)", "v(x)"))))


class LoadOffsets(TempFiles):
    OFFSETS = {0: -8.7, 40: -8.8, 72: -9.1, 104: -8.5}

    def results(self, lane=None, est=None):
        return mp.read_results([self.write("lane.log", lane or offset_log("lane")),
                                self.write("est.log", est or offset_log("est"))])

    def waves(self, offsets=None, offset_b_ps=-9.9, drop=None):
        lane = offset_wave(offsets or self.OFFSETS, offset_b_ps, drop=drop)
        return (mp.read_wave(self.write("lane.txt", lane)), mp.read_wave(self.write("est.txt", offset_wave({}))))

    def test_known_offsets(self):
        offsets, offset_b = mp.load_offsets(self.results(), *self.waves())
        for code, shift in self.OFFSETS.items():
            self.assertAlmostEqual(offsets[code] * 1e12, shift, delta=0.05)
        self.assertAlmostEqual(offset_b * 1e12, -9.9, delta=0.05)

    def test_interpolation_around_the_circle(self):
        offsets = {code: shift * 1e-12 for code, shift in self.OFFSETS.items()}
        self.assertAlmostEqual(mp.offset_at(offsets, 40) * 1e12, -8.8, places=9)
        self.assertAlmostEqual(mp.offset_at(offsets, 20) * 1e12, -8.75, places=9)
        self.assertAlmostEqual(mp.offset_at(offsets, 88) * 1e12, -8.8, places=9)
        self.assertAlmostEqual(mp.offset_at(offsets, 116) * 1e12, -8.6, places=9)

    def test_broken_inputs(self):
        stop = mp.offset_change_time(len(mp.OFFSET_CODES))
        drop = mp.offset_change_time(3) - 0.05e-9
        cases = {
            "schedules differ": (self.results(est=offset_log("est", (2e-9, 3e-9, 4e-9, stop))), self.waves()),
            "other schedule": (self.results(lane=offset_log("lane", (3e-9, 4e-9, 5e-9, stop)),
                                            est=offset_log("est", (3e-9, 4e-9, 5e-9, stop))), self.waves()),
            "missing edge": (self.results(), self.waves(drop=drop)),
            "offset too large": (self.results(), self.waves(offsets={0: -8.7, 40: -60.0, 72: -9.1, 104: -8.5})),
        }
        for name, (results, waves) in cases.items():
            with self.subTest(name=name), self.assertRaises(mp.ParameterError):
                mp.load_offsets(results, *waves)
        lane_only = mp.read_results([self.write("lane.log", offset_log("lane"))])
        with self.assertRaises(mp.ParameterError):
            mp.load_offsets(lane_only, *self.waves())
        lane, est = self.waves()
        del lane["v(ck_d_b)"]
        with self.assertRaises(mp.ParameterError):
            mp.load_offsets(self.results(), lane, est)
        with self.assertRaises(mp.ParameterError):
            mp.read_results([self.write("bad.log", "mp offset_schedule lane 2e-9 3e-9 4e-9\n")])


class ParameterFile(TempFiles):
    wave = None
    offset_waves = None

    def build(self):
        if ParameterFile.wave is None:
            ParameterFile.wave = synthetic_wave(LINEAR)
            ParameterFile.offset_waves = (offset_wave(LoadOffsets.OFFSETS, -9.9), offset_wave({}))
        logs = [synthetic_log(), offset_log("lane"), offset_log("est")]
        results = mp.read_results([self.write(f"log{k}", text) for k, text in enumerate(logs)])
        wave = mp.read_wave(self.write("wave.txt", ParameterFile.wave))
        offset_waves = [mp.read_wave(self.write(f"offset{k}.txt", text))
                        for k, text in enumerate(ParameterFile.offset_waves)]
        lines, figures = mp.assemble(results, wave, offset_waves, "tt_27C_1v80", 1.8, 27.0)
        return lines, figures

    def test_round_trip(self):
        lines, figures = self.build()
        path = self.write("model_params.txt", "\n".join(lines) + "\n")
        found = mp.read_model_params(path)
        self.assertEqual(found["corner"], ["tt_27C_1v80"])
        self.assertEqual(len(found["thr_dac_mv"]), 128)
        self.assertEqual(len(found["fe_code"]), 16)
        self.assertEqual(len(found["stage_dc"]), 33)
        self.assertAlmostEqual(found["supply_ripple_mvpp"][0], 42.0, places=4)
        self.assertAlmostEqual(found["supply_push_ps_per_mv"][0], -0.2, delta=0.002)
        # the lane's loads: ck_d 8.7 ps and ck_d_b 9.9 ps earlier at code 0, and code 72 0.4 ps
        # earlier than code 0
        self.assertAlmostEqual(found["half_rate_spacing_ps"][0], 500.0 - 1.2, delta=0.1)
        self.assertAlmostEqual(found["clock_delay_ps"][0], 370.0 - 8.7, delta=0.1)
        self.assertAlmostEqual(found["pi_phase_ps"][72], 72 * 1000 / 128 - 0.4, delta=0.1)
        self.assertAlmostEqual(figures["clock_load_offset_spread_ps"], 0.6, delta=0.1)
        # code -64 at -0.767 V times the ratio, and the worst noise at code 15
        ratio = (0.2165 - 0.001) / 0.385
        self.assertAlmostEqual(found["thr_dac_mv"][0], ratio * (0.012 * -64 + 0.001) * 1e3, places=3)
        self.assertEqual(figures["fe_noise_worst_code"], 15)
        self.assertAlmostEqual(figures["vga_range_db"], 3.0, places=6)
        self.assertAlmostEqual(figures["supply_offset_mv_per_mv"], 2e-4, places=9)

    def test_broken_files(self):
        lines, _ = self.build()
        cases = {
            "unknown key": lines + ["extra_key 1"],
            "missing key": [l for l in lines if not l.startswith("supply_ripple_mvpp")],
            "wrong count": [l + " 1" if l.startswith("thr_dac_mv") else l for l in lines],
            "not a number": [l.replace("vdd_v 1.8", "vdd_v 1.8V") for l in lines],
            "missing code": [l for l in lines if not l.startswith("fe_code 7 ")],
            "repeated stage": lines + [l for l in lines if l.startswith("stage_dc vga")],
        }
        for name, broken in cases.items():
            with self.subTest(name=name):
                path = self.write("broken.txt", "\n".join(broken) + "\n")
                with self.assertRaises(mp.ParameterError):
                    mp.read_model_params(path)

    def test_missing_noise_code(self):
        results = mp.read_results([self.write("log", synthetic_log(noise_codes=(0, 5, 10)))])
        with self.assertRaises(mp.ParameterError):
            mp.assemble(results, {}, ({}, {}), "tt_27C_1v80", 1.8, 27.0)


class DeckInputs(TempFiles):
    def test_nodeset(self):
        raw = self.write("op.raw", "\n".join([
            "Title: test", "Plotname: Operating Point", "Flags: real", "No. Variables: 4",
            "No. Points: 1", "Variables:", "\t0\tv(vdd)\tvoltage", "\t1\tv(xa.tail_gate)\tvoltage",
            "\t2\tv(m.xa.msky130#body)\tvoltage", "\t3\ti(vsupply)\tcurrent", "Values:",
            " 0\t1.8", "\t0.7457", "\t0.1", "\t-0.011", ""]))
        out = os.path.join(self.folder.name, "nodeset.spice")
        mp.write_nodeset(raw, out)
        with open(out, encoding="ascii") as handle:
            lines = [l for l in handle.read().splitlines() if not l.startswith("*")]
        self.assertEqual(lines, [".nodeset v(vdd)=1.8", ".nodeset v(xa.tail_gate)=0.7457"])

    def test_nodeset_short_values(self):
        raw = self.write("op.raw", "Variables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(a)\tvoltage\nValues:\n 0\t1.8\n")
        with self.assertRaises(mp.ParameterError):
            mp.write_nodeset(raw, os.path.join(self.folder.name, "nodeset.spice"))

    def test_pi_sweep(self):
        out = os.path.join(self.folder.name, "pi_sweep.spice")
        mp.write_pi_sweep(out)
        with open(out, encoding="ascii") as handle:
            text = handle.read()
        levels = {}
        for line in text.splitlines():
            if line.startswith("v"):
                name, rest = line.split(" ", 1)
                levels[name[1:]] = rest.split("(")[1].split()[1].rstrip(")") != "0"
        # the alter lines of each code turn the previous code's lines into its own
        code = 0
        waits = 0
        echoes = 0
        for line in text.splitlines():
            if line.startswith("* code "):
                code = int(line.split()[2])
            elif line.startswith("alter @vwd") or line.startswith("alter @vqd"):
                pin = line.split("@v")[1].split("[")[0]
                levels[pin] = line.split()[-2] != "0"
            elif line.startswith("echo mp pi_change"):
                echoes += 1
                wanted = mp.line_states(code)
                weight = sum(levels[f"wd{k}"] for k in range(32))
                self.assertEqual(weight, sum(wanted[f"w{k}"] for k in range(32)), f"code {code}")
                for name, pin in (("en_i", "qd_i"), ("en_q", "qd_q"), ("en_ib", "qd_ib"), ("en_qb", "qd_qb")):
                    self.assertEqual(levels[pin], bool(wanted[name]), f"code {code} {name}")
            elif line.startswith("meas tran edge"):
                waits += 1
        self.assertEqual(echoes, 128)
        # code 0, 124 codes of one edge, four swaps of three, and the ck_d rise before the step
        self.assertEqual(waits, 1 + 124 + 4 * mp.PI_SWAP_EDGES)
        self.assertIn("echo mp pi_sweep $&first $&release $&push_step", text)

    def test_offset_lines(self):
        out = os.path.join(self.folder.name, "offset_lines.spice")
        mp.write_offset_lines(out)
        sources = {}
        with open(out, encoding="ascii") as handle:
            text = handle.read()
        for line in text.splitlines():
            if line.startswith("v"):
                name, rest = line.split(" ", 1)
                words = rest[rest.index("(") + 1:rest.rindex(")")].split()
                sources[name[1:]] = [(float(t[:-1]) * 1e-9, v != "0") for t, v in zip(words[::2], words[1::2])]
        for index, code in enumerate(mp.OFFSET_CODES):
            t = mp.offset_change_time(index) + 0.5e-9
            wanted = mp.line_states(code)
            for k in range(32):
                level = [value for when, value in sources[f"wd{k}"] if when <= t][-1]
                self.assertEqual(level, bool(wanted[f"w{k}"]), f"code {code} w{k}")
        self.assertIn(".param offset_change1=2e-09 offset_change2=2.95e-09 offset_change3=4.1e-09 offset_stop=5.4e-09",
                      text)


if __name__ == "__main__":
    unittest.main()
