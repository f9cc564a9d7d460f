#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# zebsi_model.py    behavioural model of the cyclic converter
# ------------------------------------------------------------------------------
"""Behavioural model of the zebsi converter, in units of full scale (FS).

Each conversion follows the transistor circuit. H samples the input and
holds it, A and B each sample H's current and together push twice it into
ncmp, where the subtractor takes FS away and the comparator decides. H then
samples the doubled residue less FS when the bit is one.

The error terms, with the block bench that estimates each one:

    input node        i    = i_in - (v_node(i) - v_return) / (R FS)    memcell, H's node
    H holds           r_h  = i (1 + h_gain) + h_offset             memcell, H
    A and B double    r_ab = 2 r (1 + doubling_gain)
                             + doubling_offset + 2 injection       doubling, memcell A
    subtractor        S    = 1 + subtractor_error                  subtractor
    comparator        bit  = r_ab - S > comparator_offset          own offset deck
    ncmp excursion    r_ab += e_neg (S - r_ab) where r_ab < S,
                      r_ab += e_pos (r_ab - S) where r_ab > S      own excursion deck
    first conversion  r_h += first_h, A += first_a                 own first-frame deck

i is the current that a cell takes into its node while it samples. The
source resistance R returns to the bench voltage v_return, and takes the
difference from the input while H holds the node at v_node(i), a line in
the current carried. The
injection offset is the offset of one doubling cell's held current, which
its gate switch's charge sets. The doubling bench measures A + B with both
injections in, so doubling_offset is what is left of its fit without them.

While A, B and the subtractor sit on ncmp, the node swings with 2r - S
before the clamp holds it. Where the swing takes the stacks on ncmp out of
saturation, the cells' held currents move, and the residue that A + B
return to H in the same bit cycle is off in proportion to the swing, with
its own size on either side.

The first conversion after reset adds first_h to H's first sample and
first_a to A's first sample, because the operating point leaves H's gate
at a level that no sample has set and A's at the one that reset left.

Noise is an estimate: each held current gets a Gaussian draw of the rms
that .noise gives for that cell, and each decision one of the comparator's
estimated rms. Noise is drawn only where a seed is given.
"""

import argparse
import json
import math
import random
import sys

BITS = 8
CODES = 1 << BITS
LSB = 1.0 / CODES

# Parameters and their meaning, all in FS or as a fraction
PARAMETERS = {
    "full_scale_a":         "full scale of the range, in A",
    "source_ohms":          "input source resistance",
    "source_return_v":      "voltage that the source resistance returns to",
    "node_v":               "input node voltage while H samples no current",
    "node_v_per_fs":        "change of that voltage with the current carried",
    "h_gain":               "gain error of H's held current",
    "h_offset_fs":          "offset of H's held current",
    "injection_fs":         "offset of one doubling cell's held current",
    "doubling_gain":        "gain error of A + B against twice the residue",
    "doubling_offset_fs":   "offset of A + B without the two injections",
    "subtractor_error":     "subtractor current against FS, less one",
    "comparator_offset_fs": "decision threshold on ncmp",
    "excursion_negative":   "returned residue's error per FS of 2r - S below zero",
    "excursion_positive":   "returned residue's error per FS of 2r - S above zero",
    "first_h_fs":           "extra error of H's first sample after reset",
    "first_a_fs":           "extra error of A's first sample after reset",
    "noise_h_fs":           "rms noise held by H, estimate from .noise",
    "noise_ab_fs":          "rms noise held by A or B, estimate from .noise",
    "noise_comparator_fs":  "rms noise of a decision, estimate",
}
# Keys that describe the set and are not used by the equations
DESCRIPTIVE = {"corner", "hirange", "source", "notes"}
POSITIVE = {"full_scale_a", "source_ohms"}

# Test inputs of each range, in LSB
TEST_INPUTS = [k + 0.5 for k in (2, 37, 73, 109, 146, 182, 218, 253)]


class ParameterError(Exception):
    pass


# ==============================================================================
# Parameters
# ==============================================================================

def ideal_parameters():
    values = {name: 0.0 for name in PARAMETERS}
    values.update(full_scale_a=10e-6, source_ohms=20e6, source_return_v=0.76, node_v=0.76)
    return values


def check_parameters(values, where="parameters"):
    if not isinstance(values, dict):
        raise ParameterError(f"{where}: expected a JSON object of parameters")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ParameterError(f"{where}: missing parameter(s): {', '.join(missing)}")
    unknown = [name for name in values if name not in PARAMETERS and name not in DESCRIPTIVE]
    if unknown:
        raise ParameterError(f"{where}: unknown parameter(s): {', '.join(sorted(unknown))}")
    checked = {}
    for name in PARAMETERS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{where}: parameter {name} is not a finite number: {value!r}")
        if name.startswith("noise") and value < 0:
            raise ParameterError(f"{where}: parameter {name} is negative: {value!r}")
        if name in POSITIVE and value <= 0:
            raise ParameterError(f"{where}: parameter {name} is not positive: {value!r}")
        checked[name] = float(value)
    return checked


def load_parameters(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"cannot read parameter file {path}: {error.strerror}") from None
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"parameter file {path} is not valid JSON: "
                             f"{error.msg} at line {error.lineno} column {error.colno}") from None
    return check_parameters(values, where=f"parameter file {path}")


# ==============================================================================
# Converter
# ==============================================================================

class Converter:
    def __init__(self, parameters, seed=None):
        self.p = check_parameters(parameters)
        self.random = random.Random(seed) if seed is not None else None

    def noise(self, rms):
        if self.random is None or rms == 0.0:
            return 0.0
        return self.random.gauss(0.0, rms)

    # Steps of one conversion

    def input_node(self, current):
        # The node voltage depends on the current that reaches it, so the
        # line is solved for that current
        p = self.p
        conductance = 1.0 / (p["source_ohms"] * p["full_scale_a"])
        lost = conductance * (p["node_v"] - p["source_return_v"])
        return (current - lost) / (1.0 + conductance * p["node_v_per_fs"])

    def hold_h(self, current):
        p = self.p
        return current * (1.0 + p["h_gain"]) + p["h_offset_fs"] + self.noise(p["noise_h_fs"])

    def double(self, residue, first=False):
        p = self.p
        held_a = residue + p["injection_fs"] + self.noise(p["noise_ab_fs"])
        if first:
            held_a += p["first_a_fs"]
        held_b = residue + p["injection_fs"] + self.noise(p["noise_ab_fs"])
        return (held_a + held_b) + 2.0 * residue * p["doubling_gain"] + p["doubling_offset_fs"]

    def subtractor(self):
        return 1.0 + self.p["subtractor_error"]

    def excursion(self, node):
        p = self.p
        if node < 0:
            return -node * p["excursion_negative"]
        return node * p["excursion_positive"]

    def decide(self, node):
        p = self.p
        return node > p["comparator_offset_fs"] + self.noise(p["noise_comparator_fs"])

    # Whole conversion

    def convert(self, current, first=False):
        residue = self.hold_h(self.input_node(current))
        if first:
            residue += self.p["first_h_fs"]
        code = 0
        for step in range(BITS):
            doubled = self.double(residue, first and step == 0)
            full_scale = self.subtractor()
            node = doubled - full_scale
            bit = self.decide(node)
            residue = self.hold_h(doubled + self.excursion(node) - full_scale * bit)
            code = 2 * code + bit
        return code

    def convert_lsb(self, inputs):
        # The first input is the first conversion after reset, as in the
        # convert deck
        return [self.convert(value * LSB, first=(index == 0)) for index, value in enumerate(inputs)]


# ==============================================================================
# Static linearity
# ==============================================================================
# Transition levels are taken from a noiseless ramp of `density` inputs per
# LSB from -2 to 258 LSB. INL is against the endpoint line through the first
# and last transitions, and DNL against that line's step; both are in LSB
# over codes 1 to 254. A missing code has a DNL of -1.

def transitions(converter, density=64):
    levels = [None] * CODES
    previous = converter.convert(-2 * LSB)
    for step in range(-2 * density + 1, (CODES + 2) * density + 1):
        value = step / density
        code = converter.convert(value * LSB)
        for crossed in range(previous + 1, code + 1):
            if levels[crossed] is None:
                levels[crossed] = value
        previous = max(previous, code)
    return levels


def linearity_curves(converter, density=64):
    levels = transitions(converter, density)
    if None in levels[1:]:
        raise ValueError("the ramp does not reach every code")
    step = (levels[CODES - 1] - levels[1]) / (CODES - 2)
    inl = [(levels[code] - levels[1]) / step - (code - 1) for code in range(1, CODES)]
    dnl = [(levels[code + 1] - levels[code]) / step - 1.0 for code in range(1, CODES - 1)]
    return inl, dnl


def linearity(converter, density=64):
    inl, dnl = linearity_curves(converter, density)
    return max(abs(value) for value in inl), max(abs(value) for value in dnl)


# ==============================================================================
# Dynamic figure
# ==============================================================================
# A coherent sine of 4096 samples and 127 cycles, centred on half FS, half an
# LSB inside either end. SNDR is the fitted sine's power against the residual
# of a three-parameter sine fit (signal, cosine, dc), so distortion counts.

def sndr_db(parameters, seed=1, samples=4096, cycles=127):
    converter = Converter(parameters, seed=seed)
    amplitude = 0.5 - 0.5 * LSB
    phase = 2.0 * math.pi * cycles / samples
    codes = [converter.convert(0.5 + amplitude * math.sin(phase * n)) for n in range(samples)]

    sine = [math.sin(phase * n) for n in range(samples)]
    cosine = [math.cos(phase * n) for n in range(samples)]
    mean = sum(codes) / samples
    a = 2.0 * sum(c * s for c, s in zip(codes, sine)) / samples
    b = 2.0 * sum(c * s for c, s in zip(codes, cosine)) / samples
    residual = [c - mean - a * s - b * k for c, s, k in zip(codes, sine, cosine)]
    power = (a * a + b * b) / 2.0
    error = sum(value * value for value in residual) / samples
    return 10.0 * math.log10(power / error)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Converter model of zebsi")
    parser.add_argument("parameters", help="parameter file (JSON)")
    parser.add_argument("--codes", help="transistor codes of the eight test inputs, comma separated")
    parser.add_argument("--density", type=int, default=64, help="ramp inputs per LSB")
    parser.add_argument("--seed", type=int, default=1, help="seed of the noise in the sine")
    args = parser.parse_args(argv)

    try:
        parameters = load_parameters(args.parameters)
        transistor = None
        if args.codes is not None:
            transistor = [int(value) for value in args.codes.split(",")]
            if len(transistor) != len(TEST_INPUTS):
                raise ParameterError(f"--codes needs {len(TEST_INPUTS)} codes, got {len(transistor)}")
    except (ParameterError, ValueError) as error:
        print(f"zebsi_model: {error}", file=sys.stderr)
        return 2

    converter = Converter(parameters)
    codes = converter.convert_lsb(TEST_INPUTS)
    for index, (value, code) in enumerate(zip(TEST_INPUTS, codes)):
        print(f"model input {value} LSB code {code}")
        print(f"model_code{index} = {code}")

    inl, dnl = linearity(converter, args.density)
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")

    print("sndr_db is an estimate: its noise is estimated from .noise")
    print(f"sndr_db = {sndr_db(parameters, seed=args.seed):.3f}")

    if transistor is not None:
        agreement = max(abs(model - circuit) for model, circuit in zip(codes, transistor))
        print(f"agreement_lsb = {agreement}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
