#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

TOLERANCE = 0.2
FIGURES = ("midscale_step_sigma_lsb", "largest_inl_mean_lsb", "offset_sigma_pct")
LINE = re.compile(r"^(\w+) = (\S+)$")
VOIDED = re.compile(r"^\s*(Error|doAnalyses:)")


class MonteCarloError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MonteCarloError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MonteCarloError(f"{where}: '{text}' is not a finite number")
    return value


# A run that ngspice voided still prints its figures from the part it solved.
def printed(path):
    values = {}
    for line in path.read_text().splitlines():
        if VOIDED.match(line):
            raise MonteCarloError(f"{path}: the run was voided: {line.strip()}")
        match = LINE.match(line)
        if match:
            values.setdefault(match[1], []).append(number(match[2], path))
    return values


def one(values, name, count, path):
    found = values.get(name, [])
    if len(found) != count:
        raise MonteCarloError(f"{path}: {count} value(s) of {name} expected, {len(found)} found")
    return found


# samples of the static bench

def sample_figures(folder, corner):
    logs = sorted(Path(folder).glob(f"{corner}_sample_*/run.log"))
    if len(logs) < 2:
        raise MonteCarloError(f"{folder} holds {len(logs)} sample runs of the static bench, at least 2 are needed")
    midscale, largest, offset = [], [], []
    for log in logs:
        values = printed(log)
        midscale += one(values, "midscale_dnl_lsb", 1, log)
        largest.append(max(abs(value) for value in one(values, "inl_lsb", 2, log)))
        offset += one(values, "offset_pct", 1, log)
    return len(logs), {"midscale_step_sigma_lsb": statistics.stdev(midscale),
                       "largest_inl_mean_lsb": statistics.mean(largest),
                       "offset_sigma_pct": statistics.stdev(offset)}


# The sizing script gives the midscale step in percent of an LSB.
def predicted_figures(path):
    values = printed(Path(path))
    names = {"midscale_step_sigma_pct": ("midscale_step_sigma_lsb", 0.01),
             "largest_inl_mean_lsb": ("largest_inl_mean_lsb", 1.0),
             "offset_sigma_pct": ("offset_sigma_pct", 1.0)}
    figures = {}
    for printed_name, (name, scale) in names.items():
        figures[name] = one(values, printed_name, 1, path)[0] * scale
    return figures


def compare(label, figures, reference, reference_label):
    misses = []
    for name in FIGURES:
        if reference[name] <= 0:
            raise MonteCarloError(f"{reference_label} gives {name} = {reference[name]}, which cannot be compared")
        ratio = figures[name] / reference[name]
        print(f"{name} {label} / {reference_label} = {ratio:.3f}")
        if abs(ratio - 1) > TOLERANCE:
            misses.append(f"{name} of {label} is {ratio:.3f} times {reference_label}, beyond {TOLERANCE:.0%}")
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder of the static bench's sample runs")
    parser.add_argument("--predicted", help="output of tools/size_dac.tcl")
    parser.add_argument("--against", help="folder of another sample run of the static bench")
    parser.add_argument("--corner", default="tt", help="corner of the sample runs")
    arguments = parser.parse_args()
    if not arguments.predicted and not arguments.against:
        parser.error("give --predicted, --against or both")
    try:
        count, figures = sample_figures(arguments.runs, arguments.corner)
        print(f"samples = {count}")
        for name in FIGURES:
            print(f"{name} = {figures[name]:.4g}")
        misses = []
        if arguments.predicted:
            misses += compare(f"{count} samples", figures, predicted_figures(arguments.predicted), "sizing")
        if arguments.against:
            other_count, other = sample_figures(arguments.against, arguments.corner)
            misses += compare(f"{count} samples", figures, other, f"{other_count} samples")
    except (MonteCarloError, OSError) as error:
        print(f"dac_mc: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"dac_mc: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
