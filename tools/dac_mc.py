#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

TOLERANCE = 0.2
CONFIDENCE = 0.95
FIGURES = ("midscale_step_sigma_lsb", "largest_inl_mean_lsb", "offset_sigma_pct")
LINE = re.compile(r"^(\w+) = (\S+)$")
VOIDED = re.compile(r"^\s*(Error|doAnalyses:)")


class MonteCarloError(Exception):
    pass


class VoidedRun(MonteCarloError):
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
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise MonteCarloError(f"{path}: not UTF-8 text at byte {error.start}") from None
    values = {}
    for line in text.splitlines():
        if VOIDED.match(line):
            raise VoidedRun(f"{path}: the run was voided: {line.strip()}")
        match = LINE.match(line)
        if match:
            values.setdefault(match[1], []).append(number(match[2], path))
    return values


def one(values, name, count, path):
    found = values.get(name, [])
    if len(found) != count:
        raise MonteCarloError(f"{path}: {count} value(s) of {name} expected, {len(found)} found")
    return found


# yield

def binomial_tail(count, successes, probability):
    if probability <= 0:
        return 1.0 if successes == 0 else 0.0
    if probability >= 1:
        return 1.0
    total = 0.0
    for k in range(successes, count + 1):
        total += math.exp(math.lgamma(count + 1) - math.lgamma(k + 1) - math.lgamma(count - k + 1)
                          + k * math.log(probability) + (count - k) * math.log1p(-probability))
    return min(total, 1.0)


# Clopper and Pearson's interval, each bound found by bisection on the exact
# binomial tail in a fixed number of halvings.
def yield_interval(count, passes, confidence=CONFIDENCE):
    share = (1 - confidence) / 2

    def bound(above):
        low, high = 0.0, 1.0
        for _ in range(60):
            middle = (low + high) / 2
            if above(middle):
                high = middle
            else:
                low = middle
        return (low + high) / 2

    lower = 0.0 if passes == 0 else bound(lambda p: binomial_tail(count, passes, p) > share)
    upper = 1.0 if passes == count else bound(lambda p: 1 - binomial_tail(count, passes + 1, p) < share)
    return lower, upper


# samples of the static bench

# A voided run is a failed sample. It is counted in the yield and left out of
# the spreads, which need the figures it did not finish.
def sample_figures(folder, corner):
    logs = sorted(Path(folder).glob(f"{corner}_sample_*/run.log"))
    midscale, largest, offset, stopped = [], [], [], []
    passes = 0
    for log in logs:
        try:
            values = printed(log)
        except VoidedRun as error:
            stopped.append(str(error))
            continue
        midscale += one(values, "midscale_dnl_lsb", 1, log)
        largest.append(max(abs(value) for value in one(values, "inl_lsb", 2, log)))
        offset += one(values, "offset_pct", 1, log)
        flag = one(values, "inl_ok", 1, log)[0]
        if flag not in (0, 1):
            raise MonteCarloError(f"{log}: inl_ok = {flag} is neither 0 nor 1")
        passes += int(flag)
    if len(midscale) < 2:
        raise MonteCarloError(f"{folder} holds {len(midscale)} finished sample runs of the static bench, "
                              f"at least 2 are needed")
    return {"count": len(logs), "stopped": stopped, "passes": passes,
            "figures": {"midscale_step_sigma_lsb": statistics.stdev(midscale),
                        "largest_inl_mean_lsb": statistics.mean(largest),
                        "offset_sigma_pct": statistics.stdev(offset)}}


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
        runs = sample_figures(arguments.runs, arguments.corner)
        count, figures = runs["count"], runs["figures"]
        lower, upper = yield_interval(count, runs["passes"])
        print(f"samples = {count}")
        print(f"stopped = {len(runs['stopped'])}")
        print(f"inl_yield = {runs['passes'] / count:.4g}")
        print(f"inl_yield_low = {lower:.4g}")
        print(f"inl_yield_high = {upper:.4g}")
        for name in FIGURES:
            print(f"{name} = {figures[name]:.4g}")
        misses = []
        if arguments.predicted:
            misses += compare(f"{count} samples", figures, predicted_figures(arguments.predicted), "sizing")
        if arguments.against:
            other = sample_figures(arguments.against, arguments.corner)
            misses += compare(f"{count} samples", figures, other["figures"], f"{other['count']} samples")
            misses += other["stopped"]
    except (MonteCarloError, OSError) as error:
        print(f"dac_mc: {error}", file=sys.stderr)
        return 1
    misses += runs["stopped"]
    if runs["stopped"]:
        misses.append(f"{len(runs['stopped'])} of {count} samples stopped, each counted as a failed sample")
    for miss in misses:
        print(f"dac_mc: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
