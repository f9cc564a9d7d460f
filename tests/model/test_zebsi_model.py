#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_zebsi_model.py    known codes and error terms of the converter model
# ------------------------------------------------------------------------------
import json
import math
import os
import random
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "model")
MODEL = os.path.join(ROOT, "model", "zebsi_model.py")
FIT = os.path.join(ROOT, "model", "zebsi_fit.py")
BLOCK_LOGS = ["memcell", "doubling", "subtractor", "offset", "first", "excursion", "noise_h", "noise_ab"]
sys.path.insert(0, os.path.join(ROOT, "model"))

import zebsi_model  # noqa: E402

LSB = 1.0 / 256


def ideal():
    return zebsi_model.load_parameters(os.path.join(CASES, "ideal.json"))


def code(parameters, input_lsb, seed=None):
    return zebsi_model.Converter(parameters, seed=seed).convert(input_lsb * LSB)


def ideal_path(input_lsb):
    """Residues r0 to r7 and bits, MSB first, of an ideal conversion."""
    residue = input_lsb * LSB
    residues, bits = [], []
    for _ in range(8):
        residues.append(residue)
        bit = 1 if 2 * residue - 1 > 0 else 0
        bits.append(bit)
        residue = 2 * residue - bit
    return residues, bits


# ==============================================================================
# Input-referred shifts, first order
# ==============================================================================
# An error added to the residue after bit k is divided by 2^(k+1) at the
# input. H's sample of the input counts in full.

def shift_h_offset(offset_lsb):
    return offset_lsb * sum(2.0 ** -k for k in range(8))


def shift_gain(gain, input_lsb):
    residues, _ = ideal_path(input_lsb)
    return 256 * gain * sum(r / 2 ** k for k, r in enumerate(residues))


def shift_doubled_offset(offset_lsb):
    return offset_lsb * sum(2.0 ** -(k + 1) for k in range(8))


def shift_excursion(per_fs, input_lsb, negative):
    # The returned residue after bit k takes per_fs times |2r - FS| of that
    # bit's side, and counts like an offset of the doubled residue
    residues, _ = ideal_path(input_lsb)
    nodes = [2 * r - 1 for r in residues]
    return 256 * per_fs * sum(abs(node) / 2 ** (k + 1) for k, node in enumerate(nodes)
                              if (node < 0) == negative)


def shift_subtractor(error, input_lsb):
    _, bits = ideal_path(input_lsb)
    return -256 * error * sum(b / 2 ** (k + 1) for k, b in enumerate(bits))


# ==============================================================================
# Known codes
# ==============================================================================

class KnownCodes(unittest.TestCase):
    def test_ideal_codes(self):
        with open(os.path.join(CASES, "known_codes.json"), encoding="utf-8") as handle:
            cases = json.load(handle)["cases"]
        parameters = ideal()
        for input_lsb, expected in cases:
            with self.subTest(input_lsb=input_lsb):
                self.assertEqual(code(parameters, input_lsb), expected)

    def test_ideal_linearity(self):
        inl, dnl = zebsi_model.linearity(zebsi_model.Converter(ideal()), density=16)
        self.assertLess(inl, 0.07)
        self.assertLess(dnl, 0.07)

    def test_ideal_sndr_is_quantisation(self):
        self.assertAlmostEqual(zebsi_model.sndr_db(ideal()), 6.02 * 8 + 1.76, delta=0.5)


# ==============================================================================
# Error terms, both signs
# ==============================================================================
# Every size gives a shift of five to six LSB at the input, so a term applied
# twice or at half its size moves the code by at least two more or fewer.

class ErrorTerms(unittest.TestCase):
    INPUT = 170.5    # bits 10101010, every residue well inside 0 to FS

    def assert_shift(self, name, value, expected_shift, input_lsb=INPUT):
        parameters = ideal()
        parameters[name] = value
        got = code(parameters, input_lsb)
        expected = math.floor(input_lsb + expected_shift)
        self.assertGreaterEqual(abs(expected_shift), 4.5, "the case is too small to catch a factor of 2")
        self.assertLessEqual(abs(got - expected), 1,
                             f"{name} = {value}: code {got}, first-order code {expected}")
        self.assertEqual(got > math.floor(input_lsb), expected_shift > 0, f"{name} = {value} moved the wrong way")

    def test_h_gain(self):
        for gain in (0.02, -0.02):
            with self.subTest(gain=gain):
                self.assert_shift("h_gain", gain, shift_gain(gain, self.INPUT))

    def test_h_offset(self):
        for offset in (3.0, -3.0):
            with self.subTest(offset_lsb=offset):
                self.assert_shift("h_offset_fs", offset * LSB, shift_h_offset(offset))

    def test_injection(self):
        # A and B each add it, so the doubled residue carries it twice
        for offset in (3.0, -3.0):
            with self.subTest(offset_lsb=offset):
                self.assert_shift("injection_fs", offset * LSB, shift_doubled_offset(2 * offset))

    def test_doubling_gain(self):
        for gain in (0.02, -0.02):
            with self.subTest(gain=gain):
                self.assert_shift("doubling_gain", gain, shift_gain(gain, self.INPUT))

    def test_doubling_offset(self):
        for offset in (6.0, -6.0):
            with self.subTest(offset_lsb=offset):
                self.assert_shift("doubling_offset_fs", offset * LSB, shift_doubled_offset(offset))

    def test_subtractor(self):
        for error in (0.03, -0.03):
            with self.subTest(error=error):
                self.assert_shift("subtractor_error", error, shift_subtractor(error, self.INPUT))

    def test_excursion_negative(self):
        for per_fs in (0.2, -0.2):
            with self.subTest(per_fs=per_fs):
                self.assert_shift("excursion_negative", per_fs, shift_excursion(per_fs, self.INPUT, True))

    def test_excursion_positive(self):
        for per_fs in (0.1, -0.1):
            with self.subTest(per_fs=per_fs):
                self.assert_shift("excursion_positive", per_fs, shift_excursion(per_fs, self.INPUT, False))

    def test_excursion_sides_apart(self):
        # 2.5 LSB puts only negative swings on ncmp in its first six bits and
        # 253.5 LSB only positive ones, so each side moves only its own input
        for name, moved, kept in (("excursion_negative", 2.5, 253.5), ("excursion_positive", 253.5, 2.5)):
            with self.subTest(name=name):
                parameters = ideal()
                parameters[name] = 0.02
                self.assertEqual(code(parameters, kept), math.floor(kept))
                self.assertNotEqual(code(parameters, moved), math.floor(moved))

    def test_comparator_offset(self):
        # An offset of c on ncmp moves the MSB threshold by c/2 at the input;
        # below it the later bits saturate to the code under the threshold.
        # 1.5 LSB moves it by 0.75 LSB: 128.5 falls to 127, 129.25 stays. At
        # twice or half the size one of the two codes changes.
        cases = [(1.5, 128.5, 127), (1.5, 129.25, 129), (-1.5, 127.5, 128), (-1.5, 126.75, 126)]
        for offset, input_lsb, expected in cases:
            with self.subTest(offset_lsb=offset, input_lsb=input_lsb):
                parameters = ideal()
                parameters["comparator_offset_fs"] = offset * LSB
                self.assertEqual(code(parameters, input_lsb), expected)


# ==============================================================================
# Input node
# ==============================================================================
# A 1 Mohm source on 10 uA takes 25.6 LSB a volt, so 0.2 V across it moves
# the code by 5.1 LSB. The node's slope is checked at 170.5 LSB, where
# 0.3 V per FS leaves 0.2 V across the source.

class InputNode(unittest.TestCase):
    INPUT = 170.5

    def parameters(self, node_v, node_v_per_fs=0.0):
        parameters = ideal()
        parameters.update(source_ohms=1e6, full_scale_a=10e-6, source_return_v=0.76,
                          node_v=node_v, node_v_per_fs=node_v_per_fs)
        return parameters

    def lost_lsb(self, parameters, input_lsb):
        # The node's current i solves i = i_in - (v(i) - v_return) / (R FS)
        conductance = 1 / (parameters["source_ohms"] * parameters["full_scale_a"])
        current = (input_lsb * LSB - conductance * (parameters["node_v"] - parameters["source_return_v"])) \
            / (1 + conductance * parameters["node_v_per_fs"])
        return input_lsb - current / LSB

    def assert_moved(self, parameters, expected_lost):
        self.assertAlmostEqual(self.lost_lsb(parameters, self.INPUT), expected_lost, delta=0.3)
        self.assertGreaterEqual(abs(expected_lost), 4.5, "the case is too small to catch a factor of 2")
        got = code(parameters, self.INPUT)
        self.assertLessEqual(abs(got - math.floor(self.INPUT - expected_lost)), 1,
                             f"code {got} against {self.INPUT} - {expected_lost} LSB")

    def test_node_above_return(self):
        # Current leaves the input, so the code falls
        self.assert_moved(self.parameters(0.96), 5.12)

    def test_node_below_return(self):
        self.assert_moved(self.parameters(0.56), -5.12)

    def test_node_slope(self):
        for slope, lost in ((0.3, 4.97), (-0.3, -5.27)):
            with self.subTest(node_v_per_fs=slope):
                self.assert_moved(self.parameters(0.76, slope), lost)

    def test_node_at_return_takes_nothing(self):
        parameters = self.parameters(0.76)
        for input_lsb in (2.5, 128.5, 253.5):
            self.assertEqual(code(parameters, input_lsb), math.floor(input_lsb))

    def test_range_sets_the_size(self):
        # Four times the full scale takes a quarter of the LSB
        parameters = self.parameters(0.96)
        parameters["full_scale_a"] = 40e-6
        self.assertAlmostEqual(self.lost_lsb(parameters, self.INPUT), 1.28, places=6)
        self.assertEqual(code(parameters, self.INPUT), 169)


# ==============================================================================
# First conversion
# ==============================================================================
# Only the first of the test inputs carries the first-frame errors. H's
# counts in full and A's at half, like an offset of the first doubling.

class FirstConversion(unittest.TestCase):
    def assert_first_moved(self, name, value_lsb, expected_shift):
        parameters = ideal()
        parameters[name] = value_lsb * LSB
        codes = zebsi_model.Converter(parameters).convert_lsb(zebsi_model.TEST_INPUTS)
        plain = zebsi_model.Converter(ideal()).convert_lsb(zebsi_model.TEST_INPUTS)
        self.assertEqual(codes[1:], plain[1:], f"{name} moved a later conversion")
        first = 146.5
        got = zebsi_model.Converter(parameters).convert(first * LSB, first=True)
        self.assertGreaterEqual(abs(expected_shift), 4.5, "the case is too small to catch a factor of 2")
        self.assertLessEqual(abs(got - math.floor(first + expected_shift)), 1,
                             f"{name} = {value_lsb} LSB: code {got}")
        self.assertEqual(zebsi_model.Converter(parameters).convert(first * LSB), 146)

    def test_first_h(self):
        for value in (6.0, -6.0):
            with self.subTest(first_h_lsb=value):
                self.assert_first_moved("first_h_fs", value, value)

    def test_first_a(self):
        for value in (12.0, -12.0):
            with self.subTest(first_a_lsb=value):
                self.assert_first_moved("first_a_fs", value, value / 2)

    def test_first_input_carries_it(self):
        parameters = ideal()
        parameters["first_h_fs"] = -1.0 * LSB
        codes = zebsi_model.Converter(parameters).convert_lsb(zebsi_model.TEST_INPUTS)
        self.assertEqual(codes[0], 1)


# ==============================================================================
# Noise
# ==============================================================================

class Noise(unittest.TestCase):
    def rms_error(self, name, rms_lsb, count=4000):
        parameters = ideal()
        parameters[name] = rms_lsb * LSB
        converter = zebsi_model.Converter(parameters, seed=7)
        inputs = random.Random(11)
        total = 0.0
        for _ in range(count):
            value = inputs.uniform(16, 240)
            total += (converter.convert(value * LSB) + 0.5 - value) ** 2
        return math.sqrt(total / count)

    def test_h_noise(self):
        # Variance of H's draws at the input: sum of 4^-k over the 8 samples
        expected = math.sqrt(sum(4.0 ** -k for k in range(8)) + 1 / 12)
        self.assertAlmostEqual(self.rms_error("noise_h_fs", 1.0), expected, delta=0.15 * expected)

    def test_ab_noise(self):
        # Two draws a bit cycle, each divided by 2^(k+1)
        expected = math.sqrt(2 * sum(4.0 ** -(k + 1) for k in range(8)) + 1 / 12)
        self.assertAlmostEqual(self.rms_error("noise_ab_fs", 1.0), expected, delta=0.15 * expected)

    def test_comparator_noise(self):
        # 128.5 LSB puts 1 LSB on ncmp at the MSB decision, so an rms of
        # 1 LSB there turns it wrong in 15.9% of conversions
        parameters = ideal()
        parameters["noise_comparator_fs"] = LSB
        converter = zebsi_model.Converter(parameters, seed=3)
        count = 4000
        wrong = sum(converter.convert(128.5 * LSB) < 128 for _ in range(count))
        self.assertAlmostEqual(wrong / count, 0.1587, delta=0.03)

    def test_no_seed_no_noise(self):
        parameters = ideal()
        parameters["noise_h_fs"] = LSB
        parameters["noise_ab_fs"] = LSB
        codes = {code(parameters, 100.5) for _ in range(20)}
        self.assertEqual(codes, {100})


# ==============================================================================
# Parameter files
# ==============================================================================

class ParameterFiles(unittest.TestCase):
    def run_model(self, name):
        return subprocess.run([sys.executable, MODEL, os.path.join(CASES, name)],
                              capture_output=True, text=True, timeout=120)

    def assert_refused(self, name, message):
        result = self.run_model(name)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertNotIn("Traceback", result.stderr)
        self.assertNotIn("inl_lsb", result.stdout)

    def test_missing_file(self):
        self.assert_refused("no_such_file.json", "cannot read parameter file")

    def test_missing_parameter(self):
        self.assert_refused("missing_parameter.json", "missing parameter(s): injection_fs")

    def test_missing_source_return(self):
        self.assert_refused("missing_source_return.json", "missing parameter(s): source_return_v")

    def test_missing_first_frame(self):
        self.assert_refused("missing_first_frame.json", "missing parameter(s): first_a_fs")

    def test_zero_source_resistance(self):
        self.assert_refused("zero_source_ohms.json", "parameter source_ohms is not positive")

    def test_garbled_file(self):
        self.assert_refused("garbled.json", "is not valid JSON")

    def test_garbled_value(self):
        self.assert_refused("bad_value.json", "parameter h_gain is not a finite number")

    def test_ideal_file_runs(self):
        result = self.run_model("ideal.json")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("inl_lsb = 0.0000", result.stdout)


# ==============================================================================
# Parameters from block logs
# ==============================================================================
# Lines of the block decks' logs from a run of the model bench at tt on the
# low range, kept in tests/cases/model/blocks_tt_low; the excursion log comes
# from a later run of the convert bench's block decks (convert = 0)

class FitFromLogs(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp(prefix="zebsi_fit_")
        self.logs = os.path.join(self.work, "logs")
        shutil.copytree(os.path.join(CASES, "blocks_tt_low"), self.logs)

    def tearDown(self):
        shutil.rmtree(self.work)

    def run_fit(self, source=("--source-ohms", "20meg", "--source-return-v", "0.76")):
        out = os.path.join(self.work, "parameters.json")
        command = [sys.executable, FIT, "--corner", "tt", "--hirange", "0", "--temp", "27", "--out", out]
        command += list(source)
        command += [os.path.join(self.logs, f"{name}.log") for name in BLOCK_LOGS]
        return subprocess.run(command, capture_output=True, text=True, timeout=60), out

    def frames(self, name):
        with open(os.path.join(self.logs, f"{name}.log"), encoding="utf-8") as handle:
            return [line.split() for line in handle if line.startswith("frame ")]

    def test_fit_reproduces_the_benches(self):
        result, out = self.run_fit()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("noise_h_estimate_lsb = 0.68798", result.stdout)
        p = zebsi_model.load_parameters(out)
        full_scale = 10e-6

        # H's and A + B's modelled error against each frame, within 0.01% FS
        for words in self.frames("memcell"):
            current, error = float(words[3]) / full_scale, float(words[9]) / 100
            self.assertAlmostEqual(current * p["h_gain"] + p["h_offset_fs"], error, delta=1e-4)
        for words in self.frames("doubling"):
            residue, error = float(words[3]) / full_scale, float(words[7]) / 100
            modelled = 2 * residue * p["doubling_gain"] + p["doubling_offset_fs"] + 2 * p["injection_fs"]
            self.assertAlmostEqual(modelled, error, delta=1e-4)

        # H's node within 10 mV of its line (0.5 nA through 20 Mohm), and the
        # source as given
        for words in self.frames("memcell"):
            current, node = float(words[3]) / full_scale, float(words[13])
            self.assertAlmostEqual(p["node_v"] + current * p["node_v_per_fs"], node, delta=10e-3)
        self.assertEqual(p["source_ohms"], 20e6)
        self.assertEqual(p["source_return_v"], 0.76)
        self.assertEqual(p["full_scale_a"], 10e-6)

        self.assertAlmostEqual(p["subtractor_error"], 0.000153, places=9)
        self.assertAlmostEqual(p["first_h_fs"], -0.210219 * LSB, places=12)
        self.assertAlmostEqual(p["first_a_fs"], -0.0434056 * LSB, places=12)
        self.assertAlmostEqual(p["comparator_offset_fs"], -0.0625 * LSB, places=12)
        self.assertAlmostEqual(p["excursion_negative"], -0.00306265 * LSB, places=12)
        self.assertAlmostEqual(p["excursion_positive"], -0.00826996 * LSB, places=12)
        self.assertAlmostEqual(p["noise_ab_fs"], 0.302546 * LSB, places=12)

    def test_missing_figure_fails(self):
        with open(os.path.join(self.logs, "subtractor.log"), "w", encoding="utf-8") as handle:
            handle.write("fs_error_pct = 0.0153\n")
        result, out = self.run_fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no fs_error_signed_pct line", result.stderr)
        self.assertFalse(os.path.exists(out))

    def test_missing_excursion_side_fails(self):
        with open(os.path.join(self.logs, "excursion.log"), "w", encoding="utf-8") as handle:
            handle.write("excursion_negative_lsb_per_fs = -0.003\n")
        result, out = self.run_fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no excursion_positive_lsb_per_fs line", result.stderr)
        self.assertFalse(os.path.exists(out))

    def test_missing_first_frame_fails(self):
        with open(os.path.join(self.logs, "first.log"), "w", encoding="utf-8") as handle:
            handle.write("first_frame_h_lsb = -0.2\n")
        result, out = self.run_fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no first_frame_a_lsb line", result.stderr)
        self.assertFalse(os.path.exists(out))

    def test_missing_source_fails(self):
        result, out = self.run_fit(source=("--source-ohms", "20meg"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("--source-return-v", result.stderr)
        self.assertFalse(os.path.exists(out))

    def test_garbled_source_fails(self):
        result, out = self.run_fit(source=("--source-ohms", "twenty", "--source-return-v", "0.76"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("--source-ohms is not a SPICE number", result.stderr)
        self.assertFalse(os.path.exists(out))

    def test_missing_node_voltage_fails(self):
        path = os.path.join(self.logs, "memcell.log")
        with open(path, encoding="utf-8") as handle:
            lines = [line.split(" node_v ")[0] + "\n" if line.startswith("frame ") else line for line in handle]
        with open(path, "w", encoding="utf-8") as handle:
            handle.writelines(lines)
        result, out = self.run_fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("0 frame lines, expected 5", result.stderr)
        self.assertFalse(os.path.exists(out))

    def test_missing_frame_fails(self):
        path = os.path.join(self.logs, "memcell.log")
        with open(path, encoding="utf-8") as handle:
            lines = handle.readlines()
        with open(path, "w", encoding="utf-8") as handle:
            handle.writelines(lines[1:])
        result, _ = self.run_fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("4 frame lines, expected 5", result.stderr)


if __name__ == "__main__":
    unittest.main()
