# ==============================================================================
# test_meas.py
# Tests of the converter benches' measurements
# ==============================================================================
"""Tests of tools/quarc_meas.py."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import quarc_meas as qm  # noqa: E402

VDD = 1.8
VREF = 1.2
LSB = VREF / 256


def write(text):
    f = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    f.write(text)
    f.close()
    return f.name


class Reading(unittest.TestCase):
    def test_reads_columns_by_name(self):
        p = write("time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
        t = qm.read_table(p)
        self.assertEqual(list(t["b"]), [2, 4, 6])
        self.assertAlmostEqual(t["time"][2], 2e-9)

    def test_voltage_names_and_inner_nodes(self):
        t = qm.read_table(write("time v(xq.x) v(eoc)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n"))
        self.assertEqual(list(t["x"]), [1, 3, 5])
        self.assertEqual(list(t["xq.x"]), [1, 3, 5])
        self.assertEqual(list(t["eoc"]), [2, 4, 6])

    def test_missing_file_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.read_table("/nonexistent/quarc.dat")

    def test_garbled_line_fails(self):
        p = write("time a\n0 1\n1e-9 x1\n2e-9 3\n")
        with self.assertRaises(qm.MeasureError):
            qm.read_table(p)

    def test_short_row_fails(self):
        p = write("time a b\n0 1 2\n1e-9 3\n2e-9 3 4\n")
        with self.assertRaises(qm.MeasureError):
            qm.read_table(p)

    def test_nan_fails(self):
        p = write("time a\n0 1\n1e-9 nan\n2e-9 3\n")
        with self.assertRaises(qm.MeasureError):
            qm.read_table(p)

    def test_empty_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.read_table(write("time a\n"))

    def test_missing_column_fails(self):
        t = qm.read_table(write("time a\n0 1\n1 2\n2 3\n"))
        with self.assertRaises(qm.MeasureError):
            qm.column(t, "eoc")


class Events(unittest.TestCase):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.0])

    def test_rising_edge_at_known_time(self):
        r = qm.crossings(self.t, self.v, 0.9, rising=True)
        self.assertEqual(len(r), 1)
        self.assertAlmostEqual(r[0], 0.5)

    def test_falling_edge_is_not_rising(self):
        f = qm.crossings(self.t, self.v, 0.9, rising=False)
        self.assertEqual(len(f), 1)
        self.assertAlmostEqual(f[0], 2.5)

    def test_bits_msb_first(self):
        self.assertEqual(qm.bits_to_code([VDD] + [0] * 7, VDD), 128)
        self.assertEqual(qm.bits_to_code([0] * 7 + [VDD], VDD), 1)

    def test_undecided_bit_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.bits_to_code([0.9] + [0] * 7, VDD)

    def test_sample_outside_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.sample(self.t, self.v, 5.0)


def conversion_table(pairs, period=500e-9):
    """A register run: each conversion samples at RST_TOP's fall (h4) and
    posts at EOC's rise 425 ns later; returns a table as read_table gives."""
    dt = 1e-9
    n = int((len(pairs) + 1) * period / dt) + 100
    t = np.arange(n) * dt
    rst = np.zeros(n)
    eoc = np.zeros(n)
    vin = np.zeros(n)
    bits = np.zeros((8, n))
    for i, (v, code) in enumerate(pairs):
        ts = (i + 0.2) * period          # sampling instant
        te = ts + 425e-9                 # posted
        rst[(t > ts - 75e-9) & (t < ts)] = VDD
        vin[(t > ts - 100e-9) & (t < ts + 100e-9)] = v
        eoc[(t > te) & (t < te + 50e-9)] = VDD
        for b in range(8):
            if code >> (7 - b) & 1:
                bits[b, (t > te - 2e-9) & (t < te + period - 2e-9)] = VDD
    table = {"time": t, "rst_top": rst, "eoc": eoc, "vins": vin,
             # Y swings 0.5 V +- 0.1 V; VDDA delivers 90 uW, VREF 20 uW, VCM
             # sinks 10 uW on average (a square wave about its mean)
             "y": 0.5 + 0.1 * np.sin(2 * np.pi * t / 300e-9),
             "p_vdda": np.full(n, 90e-6),
             "p_vref": 20e-6 + 10e-6 * np.sign(np.sin(2 * np.pi * t / 50e-9)),
             "p_vcm": np.full(n, -10e-6)}
    for b in range(8):
        table[f"dout{7 - b}"] = bits[b]
    return table


class Conversions(unittest.TestCase):
    def test_pairs_code_with_its_own_input(self):
        pairs = [(0.3, 64), (0.9, 192), (0.01, 2)]
        got = qm.conversions(conversion_table(pairs), VDD)
        self.assertEqual([(round(v, 3), c) for _, v, c in got], pairs)

    def test_no_eoc_fails(self):
        tab = conversion_table([(0.3, 64)])
        tab["eoc"][:] = 0
        with self.assertRaises(qm.MeasureError):
            qm.conversions(tab, VDD)

    def test_predicted_code(self):
        self.assertEqual(qm.predicted_code(16.5 * LSB, VREF), 16)
        self.assertEqual(qm.predicted_code(15.5 * LSB, VREF), 15)
        self.assertEqual(qm.predicted_code(VREF - 0.5 * LSB, VREF), 255)
        self.assertEqual(qm.predicted_code(-0.01, VREF), 0)
        self.assertEqual(qm.predicted_code(1.5, VREF), 255)

    def test_code_error_sign(self):
        convs = [(0, 16.5 * LSB, 17), (0, 100.5 * LSB, 99)]
        self.assertEqual(qm.code_errors(convs, VREF), [1, -1])

    def test_convert_figure_is_worst_magnitude(self):
        vins = [(c + 0.5) * LSB for c in range(16)]
        codes = list(range(16))
        codes[5] += 2
        codes[9] -= 1
        tab = conversion_table(list(zip(vins, codes)))
        self.assertEqual(qm.figures("convert", tab, VDD, VREF)["code_error_max_lsb"], 2)
        codes = list(range(16))
        codes[5] -= 1
        codes[9] += 2
        tab = conversion_table(list(zip(vins, codes)))
        self.assertEqual(qm.figures("convert", tab, VDD, VREF)["code_error_max_lsb"], 2)

    def test_convert_power_and_y_range(self):
        vins = [(c + 0.5) * LSB for c in range(16)]
        figs = qm.figures("convert", conversion_table(list(zip(vins, range(16)))), VDD, VREF)
        # 90 + 20 + |-10| uW: a sinking source counts by its magnitude
        self.assertAlmostEqual(figs["power_uw"], 120.0, delta=0.6)
        # 120 uW over the 500 ns between EOCs
        self.assertAlmostEqual(figs["energy_pj"], 60.0, delta=0.3)
        self.assertAlmostEqual(figs["y_min_v"], 0.4, places=3)
        self.assertAlmostEqual(figs["y_max_v"], 0.6, places=3)

    def test_power_interval_known_answer(self):
        t = np.linspace(0, 1e-6, 1001)
        tab = {"time": t, "p_vdda": np.where(t < 0.5e-6, 100e-6, 300e-6),
               "p_vref": np.zeros_like(t), "p_vcm": np.zeros_like(t)}
        self.assertAlmostEqual(qm.average_power(tab, 0.25e-6, 0.75e-6) * 1e6, 200, delta=0.5)
        self.assertAlmostEqual(qm.average_power(tab, 0.6e-6, 0.9e-6) * 1e6, 300, delta=0.5)
        with self.assertRaises(qm.MeasureError):
            qm.average_power(tab, 0.5e-6, 0.5e-6)
        with self.assertRaises(qm.MeasureError):
            qm.average_power(tab, 0.5e-6, 2e-6)

    def test_power_column_missing_fails(self):
        vins = [(c + 0.5) * LSB for c in range(16)]
        tab = conversion_table(list(zip(vins, range(16))))
        del tab["p_vref"]
        with self.assertRaises(qm.MeasureError):
            qm.figures("convert", tab, VDD, VREF)

    def test_convert_wrong_count_fails(self):
        tab = conversion_table([(0.3, 64)] * 15)
        with self.assertRaises(qm.MeasureError):
            qm.figures("convert", tab, VDD, VREF)


def park_table(parks, i_vdda=40e-9, i_vref=-5e-9, dt=5e-9, park_vdda=None):
    """EN high 1 us, then low for each park in turn with 1 us of EN high between;
    CLK at 20 MHz throughout. VDDA draws i_vdda parked (or park_vdda[k] in park k)
    plus a clock-coupled square wave of zero mean; 10 uA while EN is high. VREF
    draws i_vref parked."""
    total = 1e-6 + sum(p + 1e-6 for p in parks)
    t = np.arange(0, total + dt / 2, dt)
    en = np.full(t.size, VDD)
    base = np.full(t.size, i_vdda)
    t0 = 1e-6
    for k, p in enumerate(parks):
        inside = (t >= t0) & (t < t0 + p)
        en[inside] = 0
        if park_vdda is not None:
            base[inside] = park_vdda[k]
        t0 += p + 1e-6
    clk = np.where((t % 50e-9) < 25e-9, VDD, 0.0)
    iv = np.where(en > 0, 10e-6, base + 30e-9 * np.where(clk > 0, 1.0, -1.0))
    ir = np.where(en > 0, 1e-6, i_vref)
    return {"time": t, "en": en, "clk": clk, "i_vdda": iv, "i_vref": ir}


class Parked(unittest.TestCase):
    def test_mean_value_known_answer(self):
        t = np.linspace(0, 1e-6, 1001)
        tab = {"time": t, "a": np.where(t < 0.5e-6, 1.0, 3.0)}
        self.assertAlmostEqual(qm.mean_value(tab, "a", 0.25e-6, 0.75e-6), 2.0, places=2)
        with self.assertRaises(qm.MeasureError):
            qm.mean_value(tab, "a", 0.5e-6, 2e-6)

    def test_known_current_over_whole_cycles(self):
        total, each = qm.parked_current(park_table([4e-6]), VDD)
        # 40 nA plus the |-5 nA| that VREF sinks; the clock's square wave averages out
        self.assertAlmostEqual(total * 1e9, 45.0, delta=0.5)
        self.assertAlmostEqual(each["i_vdda"] * 1e9, 40.0, delta=0.5)
        self.assertAlmostEqual(each["i_vref"] * 1e9, -5.0, delta=0.1)

    def test_longest_park_in_either_order(self):
        for parks in ((0.5e-6, 4e-6), (4e-6, 0.5e-6)):
            total, _ = qm.parked_current(park_table(parks), VDD)
            self.assertAlmostEqual(total * 1e9, 45.0, delta=0.5)

    def test_longest_park_with_unequal_currents_in_either_order(self):
        # 200 nA in a 2.6 us park, 40 nA in a 4 us one: the 4 us park is read
        for parks, cur in (((2.6e-6, 4e-6), (200e-9, 40e-9)),
                           ((4e-6, 2.6e-6), (40e-9, 200e-9))):
            total, _ = qm.parked_current(park_table(parks, park_vdda=cur), VDD)
            self.assertAlmostEqual(total * 1e9, 45.0, delta=0.5)

    def test_parked_figures_in_na(self):
        figs = qm.parked_figures(park_table([4e-6]), VDD)
        self.assertAlmostEqual(figs["parked_na"], 45.0, delta=0.5)
        self.assertAlmostEqual(figs["parked_vdda_na"], 40.0, delta=0.5)
        self.assertAlmostEqual(figs["parked_vref_na"], -5.0, delta=0.1)

    def test_settle_time_left_out(self):
        # a current that is 1 uA for the first 1.5 us of the park is not averaged in
        tab = park_table([4e-6])
        t = tab["time"]
        tab["i_vdda"] = np.where((t >= 1e-6) & (t < 2.5e-6), 1e-6, tab["i_vdda"])
        total, _ = qm.parked_current(tab, VDD)
        self.assertAlmostEqual(total * 1e9, 45.0, delta=0.5)

    def test_short_park_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.parked_current(park_table([1.5e-6]), VDD)

    def test_no_park_fails(self):
        tab = park_table([4e-6])
        tab["en"][:] = VDD
        with self.assertRaises(qm.MeasureError):
            qm.parked_current(tab, VDD)

    def test_missing_current_fails(self):
        tab = park_table([4e-6])
        del tab["i_vref"]
        with self.assertRaises(qm.MeasureError):
            qm.parked_current(tab, VDD)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(qm.worst_signed([0.1, -0.3, 0.2]), -0.3)
        self.assertEqual(qm.worst_signed([0.2, -0.3, 0.1]), -0.3)
        self.assertEqual(qm.worst_signed([0.4, -0.3]), 0.4)
        self.assertEqual(qm.worst_signed([-0.3, 0.4]), 0.4)

    def test_empty_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.worst_signed([])


def search_pairs(threshold, lo, span, below, above, steps=qm.SEARCH_STEPS):
    """(vin, code) of a bisection as benches/include/search.sv runs it over lo ... lo + span,
    the transition at threshold (code `below` under it, `above` at or over it)."""
    a, b, out = 0, 256, []
    for _ in range(steps):
        mid = (a + b) // 2
        v = lo + mid * span / 256
        code = above if v >= threshold else below
        out.append((v, code))
        if code == above:
            b = mid
        else:
            a = mid
    return out


def ideal_windows(extra):
    """Windows of X levels with unit steps lsbx except transitions in extra
    (k -> extra step in LSB), plus the 0 -> 255 window."""
    lsbx = 4.2e-3
    step = {k: lsbx * (1 + extra.get(k, 0)) for k in range(1, 256)}
    full = sum(step.values())
    wins = [[(0, 0.6 - full / 2), (255, 0.6 + full / 2)]]
    for w in range(17):
        lo, hi = max(0, 16 * w - 8), min(255, 16 * w + 8)
        x = 0.6
        win = [(lo, x)]
        for c in range(lo + 1, hi + 1):
            x += step[c]
            win.append((c, x))
        wins.append(win)
    return wins


class Dnl(unittest.TestCase):
    def test_known_carry_dnl(self):
        d = qm.dnl_from_windows(ideal_windows({64: 0.3}))
        self.assertEqual(len(d), 255)
        # endpoint LSB is 1 + 0.3/255 of the unit step
        self.assertAlmostEqual(d[64], 1.3 / (1 + 0.3 / 255) - 1, places=9)
        self.assertAlmostEqual(qm.carry_dnl(d), d[64])

    def test_negative_carry_kept_negative(self):
        d = qm.dnl_from_windows(ideal_windows({64: -0.2, 128: 0.1}))
        self.assertLess(qm.carry_dnl(d), -0.19)
        d = qm.dnl_from_windows(ideal_windows({64: 0.1, 128: -0.2}))
        self.assertLess(qm.carry_dnl(d), -0.19)

    def test_no_full_scale_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.dnl_from_windows(ideal_windows({})[1:])

    def test_by_steps_ignores_the_direct_step(self):
        # unit steps of 1 + extra; the direct step 2 % over their sum
        wins = ideal_windows({64: 0.3, 200: -0.1})
        (c0, x0), (c1, x1) = wins[0]
        mid, half = (x0 + x1) / 2, (x1 - x0) / 2 * 1.02
        wins[0] = [(c0, mid - half), (c1, mid + half)]
        d, large = qm.dnl_by_steps(qm.dnl_from_windows(wins))
        mean = (255 + 0.3 - 0.1) / 255
        self.assertAlmostEqual(d[64], 1.3 / mean - 1, places=9)
        self.assertAlmostEqual(d[200], 0.9 / mean - 1, places=9)
        self.assertAlmostEqual(d[5], 1 / mean - 1, places=9)
        self.assertAlmostEqual(sum(d.values()), 0, places=9)
        self.assertAlmostEqual(large, 255 * 0.02, places=6)

    def test_by_steps_direct_step_short_is_negative(self):
        wins = ideal_windows({})
        (c0, x0), (c1, x1) = wins[0]
        wins[0] = [(c0, x0), (c1, x0 + (x1 - x0) * 0.99)]
        d, large = qm.dnl_by_steps(qm.dnl_from_windows(wins))
        self.assertAlmostEqual(large, -2.55, places=6)
        self.assertAlmostEqual(max(abs(v) for v in d.values()), 0, places=9)

    def test_by_steps_needs_every_transition(self):
        d = qm.dnl_from_windows(ideal_windows({}))
        del d[100]
        with self.assertRaises(qm.MeasureError):
            qm.dnl_by_steps(d)
        with self.assertRaises(qm.MeasureError):
            qm.dnl_by_steps({})

    def test_missing_carry_fails(self):
        d = qm.dnl_from_windows(ideal_windows({}))
        del d[48]
        with self.assertRaises(qm.MeasureError):
            qm.carry_dnl(d)

    def test_window_levels_from_waveforms(self):
        # reset 0..10 ns, then codes 15 (10..35 ns) and 16 (35..60 ns);
        # reset 60..70, then 0 and 255
        t = np.arange(0, 121) * 1e-9
        rst = np.where((t < 10e-9) | ((t >= 60e-9) & (t < 70e-9)), VDD, 0.0)
        code = np.where(t < 35e-9, 15, np.where(t < 60e-9, 16, np.where(t < 95e-9, 0, 255)))
        x = 0.6 + np.where(t < 35e-9, 0.0, np.where(t < 60e-9, 0.004, np.where(t < 95e-9, -0.5, 0.57)))
        tab = {"time": t, "rst_top": rst, "x": x}
        for b in range(8):
            tab[f"b{7 - b}"] = ((code >> (7 - b)) & 1) * VDD
        w = qm.window_levels(tab, VDD)
        self.assertEqual([[c for c, _ in win] for win in w], [[15, 16], [0, 255]])
        self.assertAlmostEqual(w[0][1][1] - w[0][0][1], 0.004)
        self.assertAlmostEqual(w[1][1][1] - w[1][0][1], 1.07)

    def test_passing_code_of_unequal_edges_left_out(self):
        # 3 (10..35 ns) -> 7 for 2 ns (b2 rose before b1, b0 fell) -> 4
        t = np.arange(0, 61) * 1e-9
        rst = np.where(t < 10e-9, VDD, 0.0)
        code = np.where(t < 35e-9, 3, np.where(t < 37e-9, 7, 4))
        tab = {"time": t, "rst_top": rst, "x": 0.6 + 0.001 * (t > 36e-9)}
        for b in range(8):
            tab[f"b{7 - b}"] = ((code >> (7 - b)) & 1) * VDD
        w = qm.window_levels(tab, VDD)
        self.assertEqual([[c for c, _ in win] for win in w], [[3, 4]])


class Transition(unittest.TestCase):
    def test_bisection_bracket(self):
        thr = 5.3e-3
        convs = [(0, v, 1 if v >= thr else 0) for v in (0.0, 10e-3, 5e-3, 7.5e-3, 6e-3, 5.5e-3, 5.2e-3)]
        self.assertAlmostEqual(qm.transition(convs, 1), (5.2e-3 + 5.5e-3) / 2)

    def test_unbracketed_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.transition([(0, 0.01, 3), (0, 0.02, 5)], 1)

    def test_bracket_outside_window_fails(self):
        # every step of the search came out below: the only input above is
        # far away (another search's), so no transition is reported
        convs = [(0, v, 0) for v in (0.01, 0.02, 0.025, 0.029)] + [(0, 1.19, 255)]
        with self.assertRaises(qm.MeasureError):
            qm.transition(convs, 1)

    def test_gain_searches_kept_apart(self):
        # transition 1 at 1.5 LSB, transition 255 at 256.5 LSB (both one LSB
        # late: no gain error); a mix-up of the two searches' inputs would
        # fail the bracket test
        pairs = (search_pairs(1.5 * LSB, -0.020, 0.050, 0, 1)
                 + search_pairs(255.5 * LSB, 255 * LSB - 0.080, 0.160, 254, 255))
        g = qm.figures("gain", conversion_table(pairs), VDD, VREF)["gain_error_pct"]
        self.assertAlmostEqual(g, 0.0, delta=0.06)

    def test_transition_either_order(self):
        thr = 5.3e-3
        vins = (0.0, 10e-3, 5e-3, 7.5e-3, 6e-3, 5.5e-3, 5.2e-3)
        convs = [(0, v, 1 if v >= thr else 0) for v in vins]
        want = (5.2e-3 + 5.5e-3) / 2
        self.assertAlmostEqual(qm.transition(convs, 1), want)
        self.assertAlmostEqual(qm.transition(convs[::-1], 1), want)

    def test_offset_sign(self):
        # transition 1 found 2 mV above its ideal VREF/256; 2 mV below
        for shift in (2e-3, -2e-3):
            pairs = search_pairs(LSB + shift, -0.020, 0.050, 0, 1)
            tab = conversion_table(pairs)
            got = qm.figures("offset", tab, VDD, VREF)["offset_mv"]
            self.assertAlmostEqual(got, shift * 1e3, delta=0.2)

    def test_offset_wrong_count_fails(self):
        pairs = search_pairs(LSB, -0.020, 0.050, 0, 1)
        for cut in (pairs[:-1], pairs + [pairs[-1]]):
            with self.assertRaises(qm.MeasureError):
                qm.figures("offset", conversion_table(cut), VDD, VREF)

    def test_gain_sign(self):
        # a converter 1 % too steep (transitions closer together), and 1 %
        # too shallow
        for g, want in ((1.01, 1.0), (0.99, -1.0)):
            t1, t255 = LSB / g, 255 * LSB / g
            pairs = (search_pairs(t1, -0.020, 0.050, 0, 1)
                     + search_pairs(t255, 255 * LSB - 0.080, 0.160, 254, 255))
            got = qm.figures("gain", conversion_table(pairs), VDD, VREF)["gain_error_pct"]
            self.assertAlmostEqual(got, want, delta=0.06)

    def test_gain_wrong_count_fails(self):
        pairs = (search_pairs(LSB, -0.020, 0.050, 0, 1)
                 + search_pairs(255 * LSB, 255 * LSB - 0.080, 0.160, 254, 255))
        with self.assertRaises(qm.MeasureError):
            qm.figures("gain", conversion_table(pairs[:-2]), VDD, VREF)


class Sndr(unittest.TestCase):
    n, m = 64, 7

    def test_known_distortion(self):
        k = np.arange(self.n)
        x = 100 * np.sin(2 * np.pi * self.m * k / self.n) + 1.0 * np.sin(2 * np.pi * 3 * self.m * k / self.n)
        self.assertAlmostEqual(qm.sndr_db(x, self.m), 40.0, places=6)

    def test_ideal_8bit(self):
        k = np.arange(self.n)
        v = 0.6 + 0.59 * np.sin(2 * np.pi * self.m * k / self.n + 0.3)
        codes = [qm.predicted_code(x, VREF) for x in v]
        s = qm.sndr_db(codes, self.m)
        self.assertTrue(47 < s < 53, s)

    def test_incoherent_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.sndr_db(np.zeros(64) + 1, 8)

    def test_short_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.sndr_db([1, 2, 3], 1)


class SineBench(unittest.TestCase):
    def record(self, n):
        k = np.arange(n)
        v = 0.6 + 0.59 * np.sin(2 * np.pi * qm.SINE_CYCLES * (k - qm.SINE_SKIP) / qm.SINE_POINTS + 0.3)
        return [(x, qm.predicted_code(x, VREF)) for x in v]

    def test_record_after_the_skipped_codes(self):
        n = qm.SINE_SKIP + qm.SINE_POINTS
        pairs = self.record(n)
        s1 = qm.figures("sine", conversion_table(pairs), VDD, VREF)["sndr_db"]
        want = qm.sndr_db([c for _, c in pairs[qm.SINE_SKIP:]], qm.SINE_CYCLES)
        self.assertAlmostEqual(s1, want, places=9)

    def test_wrong_count_fails(self):
        n = qm.SINE_SKIP + qm.SINE_POINTS
        for m in (n - 1, n + 1):
            with self.assertRaises(qm.MeasureError):
                qm.figures("sine", conversion_table(self.record(m)), VDD, VREF)


class DnlMax(unittest.TestCase):
    def test_largest_magnitude_in_either_order(self):
        for extra in ({40: 0.1, 100: -0.25}, {40: -0.25, 100: 0.1}):
            d = qm.dnl_from_windows(ideal_windows(extra))
            self.assertAlmostEqual(qm.dnl_max(d), 0.25 / (1 - 0.15 / 255), delta=0.005)


class Cli(unittest.TestCase):
    def test_garbled_table_prints_no_figure(self):
        import subprocess
        p = write("time eoc\n0 zz\n")
        env = dict(os.environ, SIGNOFF_VDD="1.8", SIGNOFF_VREF="1.2")
        r = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "tools", "quarc_meas.py"),
                            "convert", p], capture_output=True, text=True, env=env)
        self.assertEqual(r.returncode, 1)
        self.assertNotIn("=", r.stdout)


class GeneratedDecks(unittest.TestCase):
    def test_committed_decks_match_their_generator(self):
        import subprocess
        gen = os.path.join(os.path.dirname(__file__), "..", "tools", "gen_benches.py")
        r = subprocess.run([sys.executable, gen, "--check"], capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)

    def test_dnl_windows_cover_every_transition_once(self):
        sys.path.insert(0, os.path.dirname(gen_path()))
        import gen_benches as gb
        seen = []
        for w in gb.dnl_windows()[1:]:
            seen += w[1:]
        self.assertEqual(sorted(seen), list(range(1, 256)))
        self.assertEqual(gb.dnl_windows()[0], [0, 255])
        self.assertEqual([w[1] for w in gb.carry_windows()[1:]], [16 * k for k in range(1, 16)])


def tsearch_pairs(trans, targets=None, steps=qm.SEARCH_STEPS):
    """(vin, code) of the transitions bench's searches as benches/include/tsearch.sv runs
    them, transition j at trans[j] volts."""
    targets = qm.TRANSITION_TARGETS if targets is None else targets
    t = np.array([trans[j] for j in range(1, 256)])
    out = []
    for k in targets:
        a, b = 0, 256
        for i in range(steps):
            mid = (a + b) // 2
            v = (k - 2 + mid / 64) * LSB
            code = int(np.sum(t <= v))
            out.append((v, code))
            if i < steps - 1:
                if code >= k:
                    b = mid
                else:
                    a = mid
    return out


def ideal_transitions(shift=None, gain=1.0, offset=0.0):
    """Transition j at (j * gain + offset + shift[j]) LSB, in volts."""
    shift = shift or {}
    return {j: (j * gain + offset + shift.get(j, 0.0)) * LSB for j in range(1, 256)}


class TransitionsBench(unittest.TestCase):
    def convs(self, trans, **kw):
        return [(0.0, v, c) for v, c in tsearch_pairs(trans, **kw)]

    def test_known_dnl_and_signs(self):
        # transition 16 late by 0.3 LSB: code 15 wider (DNL at 16 = +0.3),
        # code 16 narrower (DNL at 17 = -0.3); transition 128 early by 0.2
        tr = qm.search_transitions(self.convs(ideal_transitions({16: 0.3, 128: -0.2})), VREF)
        lsb_c, dnl = qm.converter_dnl(tr)
        self.assertAlmostEqual(lsb_c, LSB, delta=0.001 * LSB)
        want = {16: 0.3, 17: -0.3, 128: -0.2, 129: 0.2, 240: 0.0, 241: 0.0}
        for k, v in want.items():
            self.assertAlmostEqual(dnl[k], v, delta=0.02, msg=f"DNL at {k}")

    def test_endpoint_lsb_from_transitions_1_and_255(self):
        # gain 1.005 and 0.5 LSB of offset: every code as wide as the others
        tab = conversion_table(tsearch_pairs(ideal_transitions(gain=1.005, offset=0.5)))
        figs = qm.figures("transitions", tab, VDD, VREF)
        self.assertAlmostEqual(figs["lsb_ep_mv"], 1.005 * LSB * 1e3, delta=0.0005)
        self.assertAlmostEqual(figs["t1_err_lsb"], 0.505, delta=0.016)
        self.assertAlmostEqual(figs["t255_err_lsb"], 255 * 0.005 + 0.5, delta=0.016)
        for k in qm.COMPARED_TRANSITIONS:
            # two transitions each within 1/128 LSB (half a window step)
            self.assertAlmostEqual(figs[f"dnl{k}_lsb"], 0.0, delta=0.02)

    def test_wrong_count_fails(self):
        convs = self.convs(ideal_transitions())
        for c in (convs[:-1], convs + convs[-1:]):
            with self.assertRaises(qm.MeasureError):
                qm.search_transitions(c, VREF)

    def test_input_outside_its_window_fails(self):
        # phases out of order (the search's targets and the list disagree)
        convs = self.convs(ideal_transitions())
        swapped = convs[8:16] + convs[:8] + convs[16:]
        with self.assertRaises(qm.MeasureError):
            qm.search_transitions(swapped, VREF)

    def test_transition_outside_window_fails(self):
        # transitions 128 and 129 three LSB late: the search for 128 never
        # brackets it
        with self.assertRaises(qm.MeasureError):
            qm.search_transitions(self.convs(ideal_transitions({128: 3.0, 129: 3.0})), VREF)

    def test_missing_transition_fails(self):
        tr = qm.search_transitions(self.convs(ideal_transitions()), VREF)
        del tr[127]
        with self.assertRaises(qm.MeasureError):
            qm.converter_dnl(tr)

    def test_targets_match_the_search(self):
        sv = open(os.path.join(os.path.dirname(__file__), "..", "benches", "include", "tsearch.sv")).read()
        import re
        got = [int(m) for m in re.findall(r"target = 8'd(\d+);", sv)]
        self.assertEqual(got, qm.TRANSITION_TARGETS)


class CompareDnl(unittest.TestCase):
    def test_difference_sign_and_tolerance(self):
        rows, worst, ok = qm.compare_dnl({16: 0.05, 128: -0.02}, {16: -0.03, 128: 0.01, 5: 0.2})
        self.assertEqual([r[0] for r in rows], [16, 128])
        self.assertAlmostEqual(worst, 0.08)
        self.assertTrue(ok)
        _, worst, ok = qm.compare_dnl({16: 0.0, 128: 0.0}, {16: 0.0, 128: 0.11})
        self.assertAlmostEqual(worst, -0.11)
        self.assertFalse(ok)

    def test_worst_in_either_order(self):
        for a, b in ((0.05, -0.12), (-0.12, 0.05)):
            _, worst, ok = qm.compare_dnl({16: a, 240: b}, {16: 0.0, 240: 0.0})
            self.assertAlmostEqual(worst, -0.12)
            self.assertFalse(ok)

    def test_transition_missing_on_the_bench_side_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.compare_dnl({16: 0.0}, {17: 0.0})

    def test_cli_missing_table_fails(self):
        import subprocess
        p = write("time a\n0 1\n1e-9 2\n")
        env = dict(os.environ, SIGNOFF_VDD="1.8", SIGNOFF_VREF="1.2")
        r = subprocess.run([sys.executable, gen_path().replace("gen_benches.py", "quarc_meas.py"),
                            "compare", "/nonexistent/dnl.dat", p], capture_output=True, text=True, env=env)
        self.assertEqual(r.returncode, 1)
        self.assertNotIn("within", r.stdout)


# --- comparator memory ----------------------------------------------------------

FLIPS = "float_flip_first_0 = %s\nfloat_flip_pos_0 = %s\nfloat_flip_neg_0 = %s\n"


class Memory(unittest.TestCase):
    def test_known_spread(self):
        log = "noise line\n" + FLIPS % ("0.0234", "0.1797", "-0.1328")
        self.assertAlmostEqual(qm.memory_figure(log)["float_memory_lsb"], 0.3125)

    def test_spread_in_either_order(self):
        for a, b in ((0.2, -0.1), (-0.1, 0.2)):
            log = FLIPS % ("0.05", a, b)
            self.assertAlmostEqual(qm.memory_figure(log)["float_memory_lsb"], 0.3)

    def test_equal_flips_no_memory(self):
        self.assertEqual(qm.memory_figure(FLIPS % ("-0.164", "-0.164", "-0.164"))["float_memory_lsb"], 0)

    def test_other_tags_not_read(self):
        log = FLIPS % ("0", "0", "0") + "float_flip_pos_1 = 9\n"
        self.assertEqual(qm.memory_figure(log)["float_memory_lsb"], 0)

    def test_missing_flip_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.memory_figure("float_flip_first_0 = 0\nfloat_flip_pos_0 = 0\n")

    def test_garbled_flip_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.memory_figure(FLIPS % ("0", "0.1x", "0"))

    def test_twice_printed_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.memory_figure(FLIPS % ("0", "0", "0") + "float_flip_neg_0 = 0.1\n")

    def test_core_flips(self):
        log = "core_errors = 0\ncore_flip_after192 = -0.0859\ncore_flip_after64 = -0.1328\n"
        self.assertAlmostEqual(qm.memory_figure(log, "core")["core_memory_lsb"], 0.0469)
        log = "core_errors = 0\ncore_flip_after192 = -0.1328\ncore_flip_after64 = -0.0859\n"
        self.assertAlmostEqual(qm.memory_figure(log, "core")["core_memory_lsb"], 0.0469)

    def test_core_missing_flip_fails(self):
        with self.assertRaises(qm.MeasureError):
            qm.memory_figure("core_flip_after192 = 0.1\n", "core")

    def test_cli_without_log_fails(self):
        import subprocess
        d = tempfile.mkdtemp()
        r = subprocess.run([sys.executable, gen_path().replace("gen_benches.py", "quarc_meas.py"),
                            "memory"], capture_output=True, text=True,
                           env=dict(os.environ, SIGNOFF_DIR=d))
        self.assertEqual(r.returncode, 1)
        self.assertNotIn("float_memory_lsb", r.stdout)

    def test_cli_prints_figure(self):
        import subprocess
        d = tempfile.mkdtemp()
        with open(os.path.join(d, "run.log"), "w") as f:
            f.write(FLIPS % ("0.1", "-0.1", "0"))
        r = subprocess.run([sys.executable, gen_path().replace("gen_benches.py", "quarc_meas.py"),
                            "memory"], capture_output=True, text=True,
                           env=dict(os.environ, SIGNOFF_DIR=d))
        self.assertEqual(r.returncode, 0)
        self.assertIn("float_memory_lsb = 0.2", r.stdout)


def gen_path():
    return os.path.join(os.path.dirname(__file__), "..", "tools", "gen_benches.py")


if __name__ == "__main__":
    unittest.main()
