#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# zebsi_fit.py    model parameters from the block bench logs
# ------------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys

from zebsi_model import ParameterError, check_parameters

BLOCKS = ("memcell", "doubling", "subtractor", "offset", "first", "excursion", "noise_h", "noise_ab")
BOLTZMANN = 1.380649e-23
NCMP_FARADS = 0.29e-12
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LogError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise LogError(f"cannot read {path}: {error.strerror}") from None


def figure(path, name):
    found = re.findall(rf"^{name} = {NUMBER}\s*$", read(path), re.MULTILINE)
    if not found:
        raise LogError(f"{path}: no {name} line")
    return float(found[-1])


def rows(path, pattern, count):
    found = re.findall(pattern, read(path), re.MULTILINE)
    if len(found) != count:
        raise LogError(f"{path}: {len(found)} frame lines, expected {count}")
    return [[float(value) for value in row] for row in found]


def spice_number(text, what):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise LogError(f"{what} is not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def line_fit(xs, ys):
    n = len(xs)
    mean_x = sum(xs) / n
    mean_y = sum(ys) / n
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


# ==============================================================================
# Fits
# ==============================================================================

def fit(logs, hirange, temp, source_ohms, source_return_v):
    full_scale = 40e-6 if hirange else 10e-6
    clock = 62.5e-9 if hirange else 250e-9
    lsb = 1.0 / 256

    # H against its input, A against H's current, H's node against its input
    frames = rows(logs["memcell"],
                  rf"^frame \d+: in {NUMBER} held_h {NUMBER} held_a {NUMBER} err_h {NUMBER} err_a {NUMBER}"
                  rf" node_v {NUMBER}",
                  5)
    h_gain, h_offset = line_fit([row[0] / full_scale for row in frames], [row[3] / 100 for row in frames])
    _, injection = line_fit([row[1] / full_scale for row in frames], [row[4] / 100 for row in frames])
    node_slope, node = line_fit([row[0] / full_scale for row in frames], [row[5] for row in frames])

    # A + B against twice H's current. The fit's offset holds both
    # injections, which the model adds on its own, so they are taken out.
    frames = rows(logs["doubling"], rf"^frame \d+: held_h {NUMBER} held_ab {NUMBER} err {NUMBER}", 3)
    doubling_gain, doubling_total = line_fit([2 * row[0] / full_scale for row in frames],
                                             [row[2] / 100 for row in frames])

    # kT/C of ncmp and nref over half a clock, an estimate. Each node is
    # taken at 0.29 pF, the MIM capacitor that stands in for the cells on nref.
    kelvin = temp + 273.15
    comparator_noise = math.sqrt(2 * BOLTZMANN * kelvin * NCMP_FARADS) / (clock / 2) / full_scale

    return {
        "full_scale_a":         full_scale,
        "source_ohms":          source_ohms,
        "source_return_v":      source_return_v,
        "node_v":               node,
        "node_v_per_fs":        node_slope,
        "h_gain":               h_gain,
        "h_offset_fs":          h_offset,
        "injection_fs":         injection,
        "doubling_gain":        doubling_gain,
        "doubling_offset_fs":   doubling_total - 2 * injection,
        "subtractor_error":     figure(logs["subtractor"], "fs_error_signed_pct") / 100,
        "comparator_offset_fs": figure(logs["offset"], "comparator_offset_lsb") * lsb,
        "excursion_negative":   figure(logs["excursion"], "excursion_negative_lsb_per_fs") * lsb,
        "excursion_positive":   figure(logs["excursion"], "excursion_positive_lsb_per_fs") * lsb,
        "first_h_fs":           figure(logs["first"], "first_frame_h_lsb") * lsb,
        "first_a_fs":           figure(logs["first"], "first_frame_a_lsb") * lsb,
        "noise_h_fs":           figure(logs["noise_h"], "held_noise_lsb") * lsb,
        "noise_ab_fs":          figure(logs["noise_ab"], "held_noise_lsb") * lsb,
        "noise_comparator_fs":  comparator_noise,
    }


def print_figures(parameters):
    lsb = 1.0 / 256
    lost = (parameters["node_v"] - parameters["source_return_v"]) / parameters["source_ohms"]
    print(f"node_mv = {1000 * parameters['node_v']:.3f}")
    print(f"node_mv_per_fs = {1000 * parameters['node_v_per_fs']:.3f}")
    print(f"source_loss_lsb = {lost / parameters['full_scale_a'] / lsb:.5f}")
    print(f"h_gain_pct = {100 * parameters['h_gain']:.5f}")
    print(f"h_offset_lsb = {parameters['h_offset_fs'] / lsb:.5f}")
    print(f"injection_lsb = {parameters['injection_fs'] / lsb:.5f}")
    print(f"doubling_gain_pct = {100 * parameters['doubling_gain']:.5f}")
    print(f"doubling_offset_lsb = {parameters['doubling_offset_fs'] / lsb:.5f}")
    print(f"subtractor_error_pct = {100 * parameters['subtractor_error']:.5f}")
    print(f"comparator_offset_lsb = {parameters['comparator_offset_fs'] / lsb:.5f}")
    print(f"comparator_offset_magnitude_lsb = {abs(parameters['comparator_offset_fs']) / lsb:.5f}")
    print(f"excursion_negative_lsb_per_fs = {parameters['excursion_negative'] / lsb:.5f}")
    print(f"excursion_positive_lsb_per_fs = {parameters['excursion_positive'] / lsb:.5f}")
    print(f"first_h_lsb = {parameters['first_h_fs'] / lsb:.5f}")
    print(f"first_a_lsb = {parameters['first_a_fs'] / lsb:.5f}")
    print("noise figures are estimates: cells from .noise, comparator from kT/C")
    print(f"noise_h_estimate_lsb = {parameters['noise_h_fs'] / lsb:.5f}")
    print(f"noise_ab_estimate_lsb = {parameters['noise_ab_fs'] / lsb:.5f}")
    print(f"noise_comparator_estimate_lsb = {parameters['noise_comparator_fs'] / lsb:.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="zebsi model parameters from block bench logs")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--hirange", type=int, choices=(0, 1), required=True)
    parser.add_argument("--temp", type=float, required=True, help="temperature in C")
    parser.add_argument("--source-ohms", required=True, help="input source resistance, SPICE number")
    parser.add_argument("--source-return-v", required=True, help="voltage the source resistance returns to")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("logs", nargs=len(BLOCKS), metavar="LOG", help=", ".join(BLOCKS))
    args = parser.parse_args(argv)

    logs = dict(zip(BLOCKS, args.logs))
    try:
        source_ohms = spice_number(args.source_ohms, "--source-ohms")
        source_return_v = spice_number(args.source_return_v, "--source-return-v")
        parameters = check_parameters(fit(logs, args.hirange, args.temp, source_ohms, source_return_v),
                                      where="fitted parameters")
    except (LogError, ParameterError, ZeroDivisionError) as error:
        print(f"zebsi_fit: {error}", file=sys.stderr)
        return 1

    print_figures(parameters)
    record = {"corner": args.corner, "hirange": args.hirange, "source": "block decks of benches/convert.sh"}
    record.update(parameters)
    with open(args.out, "w", encoding="utf-8") as handle:
        json.dump(record, handle, indent=2)
        handle.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
