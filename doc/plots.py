#!/usr/bin/env python3
"""Plots for the README: doc/plots.py tuning OUT.png LABEL=RUN_LOG ... | lock OUT.png LABEL=TRACE ...

In lock, a label that ends in 'model' is drawn dashed in the colour of the trace before it."""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def fail(text):
    sys.exit(f"plots: {text}")


def pairs(words):
    found = []
    for word in words:
        label, _, path = word.partition("=")
        if not label or not path:
            fail(f"'{word}' is not LABEL=PATH")
        try:
            found.append((label, open(path).read()))
        except OSError as error:
            fail(f"{path}: {error.strerror}")
    if not found:
        fail("no input given")
    return found


def finish(figure, axes, out, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def tuning(out, inputs):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for (label, text), colour in zip(inputs, ["C0", "C3", "C2", "C1"]):
        bands = {}
        for code, point, value in re.findall(r"(?m)^f_c(\d+)_v(035|085)_ghz = (\S+)$", text):
            bands.setdefault(int(code), {})[point] = float(value)
        codes = sorted(bands)
        if not codes or codes != list(range(len(codes))) or any(len(bands[c]) != 2 for c in codes):
            fail(f"{label}: the log does not hold both points of every code")
        axes.vlines(codes, [bands[c]["085"] for c in codes], [bands[c]["035"] for c in codes], colour, linewidth=3, alpha=0.6, label=label)
    for level in (7.70, 8.05):
        axes.axhline(level, color="k", linestyle=":", linewidth=0.8)
    finish(figure, axes, out, "band code", "frequency (GHz), vctrl 0.85 to 0.35 V", "Oscillator bands, bank extracted, bench vco_bands")


def lock(out, inputs):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    colour = None
    for index, (label, text) in enumerate(inputs):
        rows = [line.split() for line in text.strip().split("\n")[1:]]
        try:
            cycles, errors = [int(row[0]) for row in rows], [float(row[2]) for row in rows]
        except (ValueError, IndexError):
            fail(f"{label}: not a loopmeas or model trace")
        model = label.endswith("model")
        if model and colour is None:
            fail(f"{label}: a model trace must follow its transistor trace")
        if not model:
            colour = f"C{index}"
        axes.plot(cycles, errors, label=label, linewidth=1.2, color=colour, linestyle="--" if model else "-")
    axes.axhspan(-20, 20, color="0.9")
    finish(figure, axes, out, "reference cycle", "phase error at the detector (ps)",
           "150 ps step at 250 MHz: settling run (bench loop) and the model")


if len(sys.argv) < 4 or sys.argv[1] not in ("tuning", "lock"):
    fail(__doc__)
{"tuning": tuning, "lock": lock}[sys.argv[1]](sys.argv[2], pairs(sys.argv[3:]))
