#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py    datasheet curves from a sign-off run
# ------------------------------------------------------------------------------
"""Draws the datasheet's curves from the run folders of `signoff run`.

usage: plot_datasheet.py RUNS OUTDIR

RUNS is the spec folder of a sign-off run of signoff/zebsi.toml (for example
build/signoff/zebsi/spec). The PNG files written to OUTDIR are generated
files; this script is their generator.
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import zebsi_model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MARKERS = {"tt": ("o", 9), "ss_cold": ("s", 6), "ff_hot": ("^", 5)}
RANGES  = {0: "low range, 10 uA", 1: "high range, 40 uA"}
LIMITS  = {"convert": 2.0, "resolve": {0: 150.0, 1: 40.0}}
FIGURE  = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class RunError(Exception):
    pass


# ==============================================================================
# Run folders
# ==============================================================================

def describe(folder):
    """Corner, hirange, inputs set and sample of a run folder's name."""
    name = folder.name
    corner = next((c for c in CORNERS if name == c or name.startswith(c + "_")), None)
    if corner is None:
        raise RunError(f"{folder}: no corner in the folder name")
    hirange = re.search(r"hirange_(\d)", name)
    if hirange is None:
        raise RunError(f"{folder}: no hirange in the folder name")
    inputs = re.search(r"inputs_(\d)", name)
    sample = re.search(r"sample_(\d+)", name)
    convert = re.search(r"convert_(\d)", name)
    return {
        "corner":  corner,
        "hirange": int(hirange.group(1)),
        "inputs":  int(inputs.group(1)) if inputs else 0,
        "sample":  int(sample.group(1)) if sample else 0,
        "convert": int(convert.group(1)) if convert else 1,
    }


def runs(spec, bench):
    folder = spec / bench
    if not folder.is_dir():
        raise RunError(f"{folder}: no runs of the {bench} bench")
    found = []
    for run in sorted(folder.iterdir()):
        # A deck writes run.log, a command bench command.log
        log = next((run / name for name in ("run.log", "command.log") if (run / name).is_file()), None)
        if log is None:
            raise RunError(f"{run}: no run.log or command.log")
        entry = describe(run)
        entry["folder"] = run
        entry["log"] = log.read_text(errors="replace").splitlines()
        found.append(entry)
    if not found:
        raise RunError(f"{folder}: empty")
    return found


def figure(entry, name):
    for line in entry["log"]:
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            return float(match.group(2))
    raise RunError(f"{entry['folder']}: no figure {name}")


def save(fig, title, path):
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# ==============================================================================
# Code error against input, transistors
# ==============================================================================

CONVERSION = re.compile(r"conversion (\d+): input (\S+) LSB code (\d+) ideal (\d+)")


def plot_code_error(spec, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    entries = runs(spec, "convert")
    for hirange, axis in zip((0, 1), axes):
        for corner in CORNERS:
            chosen = [r for r in entries
                      if r["corner"] == corner and r["hirange"] == hirange
                      and r["inputs"] == 0 and r["sample"] == 0]
            if len(chosen) != 1:
                raise RunError(f"convert: {len(chosen)} runs at {corner} hirange={hirange}")
            points = [CONVERSION.search(line) for line in chosen[0]["log"]]
            points = [p for p in points if p]
            if len(points) != 8:
                raise RunError(f"{chosen[0]['folder']}: {len(points)} conversions, not 8")
            inputs = [float(p.group(2)) for p in points]
            errors = [int(p.group(3)) - int(p.group(4)) for p in points]
            marker, size = MARKERS[corner]
            axis.plot(inputs, errors, marker=marker, markersize=size, linestyle="-",
                      color=COLOURS[corner], label=corner)
        for bound in (-LIMITS["convert"], LIMITS["convert"]):
            axis.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(RANGES[hirange], fontsize=9)
        axis.set_xlabel("input (LSB)")
        axis.set_xlim(0, 256)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("code - ideal (LSB)")
    axes[0].set_ylim(-2.5, 2.5)
    axes[1].legend(fontsize=8)
    save(fig, "Code error of the eight test inputs (extracted core, other blocks schematic)",
         out / "plot_code_error.png")


# ==============================================================================
# Comparator decision time, transistors with mismatch
# ==============================================================================

def plot_decision_time(spec, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    entries = runs(spec, "comparator")
    for hirange, axis in zip((0, 1), axes):
        for position, corner in enumerate(CORNERS):
            chosen = [r for r in entries if r["corner"] == corner and r["hirange"] == hirange]
            if not chosen:
                raise RunError(f"comparator: no runs at {corner} hirange={hirange}")
            times = [figure(r, "resolve_ns") for r in chosen]
            axis.plot([position] * len(times), times, "o", color=COLOURS[corner],
                      alpha=0.7, label=f"{corner} ({len(times)} samples)")
        axis.axhline(LIMITS["resolve"][hirange], color="grey", linestyle="--", linewidth=0.8)
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_xlim(-0.5, len(CORNERS) - 0.5)
        axis.set_ylim(0, 1.15 * LIMITS["resolve"][hirange])
        axis.set_title(RANGES[hirange], fontsize=9)
        axis.set_ylabel("reset release to full-swing bit (ns)")
        axis.grid(alpha=0.3)
    save(fig, "Comparator decision time at plus and minus 0.5 LSB (extracted core, other blocks schematic)",
         out / "plot_decision_time.png")


# ==============================================================================
# INL and DNL, model
# ==============================================================================

def plot_linearity(spec, out):
    entries = runs(spec, "model")
    fig, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for column, hirange in enumerate((0, 1)):
        # The short runs without the transistor conversions are left out
        chosen = [r for r in entries if r["hirange"] == hirange and r["convert"] == 1]
        if len(chosen) != len(CORNERS):
            raise RunError(f"model: {len(chosen)} runs at hirange={hirange}")
        worst = max(chosen, key=lambda r: figure(r, "inl_lsb"))
        parameters = zebsi_model.load_parameters(worst["folder"] / "parameters.json")
        inl, dnl = zebsi_model.linearity_curves(zebsi_model.Converter(parameters))
        axes[0][column].plot(range(1, 1 + len(inl)), inl, color=COLOURS[worst["corner"]], linewidth=0.8)
        axes[1][column].plot(range(1, 1 + len(dnl)), dnl, color=COLOURS[worst["corner"]], linewidth=0.8)
        axes[0][column].set_title(f"{RANGES[hirange]}, {worst['corner']} (worst INL)", fontsize=9)
        for row in (0, 1):
            axes[row][column].grid(alpha=0.3)
        axes[1][column].set_xlabel("code")
    axes[0][0].set_ylabel("INL (LSB)")
    axes[1][0].set_ylabel("DNL (LSB)")
    save(fig, "INL and DNL from the model fed by that corner's block simulations",
         out / "plot_linearity.png")


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    spec = pathlib.Path(arguments[0])
    out = pathlib.Path(arguments[1])
    try:
        plot_code_error(spec, out)
        plot_decision_time(spec, out)
        plot_linearity(spec, out)
    except (RunError, zebsi_model.ParameterError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
