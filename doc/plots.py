#!/usr/bin/env python3
"""Datasheet plots from the run folders of one sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import noise  # noqa: E402
from meas.post import group_densities  # noqa: E402
from meas.wrdata import read  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
C_IDEAL = 1e-9


def stamp(figure, label):
    figure.text(0.01, 0.005, label, fontsize=7, color="dimgray", ha="left", va="bottom")


def finish(axis, ylabel, title):
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)


def save(figure, name, label):
    stamp(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / name, dpi=90)
    plt.close(figure)
    print(f"wrote doc/{name}")


def impedance(spec, label):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for corner in CORNERS:
        for vref, style in (("1.2", "-"), ("1.5", "--")):
            freq, vectors = read(spec / "ac" / f"{corner}_vref_{vref}" / "ac.txt", ["zin"])
            keep = (freq >= 100) & (freq <= 1e6)
            zin = vectors["zin"][keep]
            name = f"{corner}, {vref} V" if vref == "1.2" else None
            magnitude.loglog(freq[keep], np.abs(zin), style, color=COLOURS[corner], label=name, linewidth=1)
            phase.semilogx(freq[keep], np.degrees(np.angle(zin)), style, color=COLOURS[corner], linewidth=1)
    ideal = np.logspace(2, 6, 200)
    magnitude.loglog(ideal, 1 / (2 * np.pi * ideal * C_IDEAL), ":", color="gray", label="ideal 1 nF")
    phase.axhline(-90, linestyle=":", color="gray")
    for limit in (-96, -84):
        phase.axhline(limit, color="lightgray", linewidth=0.8)
    phase.axvspan(2e3, 100e3, color="green", alpha=0.06)
    magnitude.set_ylabel("|Z| at the plate (Ohm)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-120, -40)
    magnitude.legend(fontsize=8)
    magnitude.grid(True, which="both", alpha=0.3)
    phase.grid(True, which="both", alpha=0.3)
    magnitude.set_title("Plate impedance, drawn blocks extracted (dashed: 1.5 V reference)")
    save(figure, "impedance.png", label)


def step(spec, label):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        time, vectors = read(spec / "step" / corner / "step.txt", ["vplate"])
        axis.plot(time * 1e6, vectors["vplate"], color=COLOURS[corner], label=corner, linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("plate (V)")
    axis.set_title("1.2 V to 1.5 V reference step with a 1 us edge at 20 us")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, "step.png", label)


def noise_density(spec, label):
    """From the schematic's noise run, where the specification holds the row and the groups
    keep their instance names (an extraction renumbers the devices)."""
    freq, vectors = read(spec / "noise" / "tt" / "noise.txt", ["onoise_spectrum"])
    groups = group_densities(vectors)
    largest = sorted(groups, key=lambda group: -noise.integrate(freq, groups[group], 10, 200e3))[:5]

    figure, axis = plt.subplots(figsize=(7, 4.5))
    keep = (freq >= 10) & (freq <= 1e6)
    axis.loglog(freq[keep], vectors["onoise_spectrum"][keep] * 1e9, color="black", label="total", linewidth=1.5)
    for group in largest:
        axis.loglog(freq[keep], groups[group][keep] * 1e9, label=group, linewidth=1)
    finish(axis, "output noise (nV/rtHz)", "Plate noise at tt on the schematic, noiseless reference, largest groups")
    save(figure, "noise.png", label)


def supply_rejection(spec, label):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        freq, vectors = read(spec / "psrr" / f"{corner}_vref_1.5" / "psrr.txt", ["rejection"])
        axis.semilogx(freq, vectors["rejection"], color=COLOURS[corner], label=corner, linewidth=1)
    axis.plot([1e3, 10e3], [60, 40], "v", color="gray", label="limits at 1 and 10 kHz")
    finish(axis, "rejection of vdd ripple (dB)", "Supply rejection at the plate, 1.5 V reference")
    save(figure, "psrr.png", label)


def model_against_transistors(spec, label):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        freq, transistors = read(spec / "model" / corner / "filter.txt", ["h"])
        axis.semilogx(freq, 20 * np.log10(np.abs(transistors["h"])), color=COLOURS[corner], label=corner, linewidth=1)
        freq, model = read(spec / "model" / corner / "filter_model.txt", ["h"])
        axis.semilogx(freq, 20 * np.log10(np.abs(model["h"])), ":", color=COLOURS[corner], linewidth=1.5)
    axis.axhline(-3, color="lightgray", linewidth=0.8)
    finish(axis, "plate over reference (dB)", "20 kOhm and 2 pF filter: transistors (solid) and the model (dotted)")
    save(figure, "model.png", label)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="a sign-off run folder, such as build/signoff/ganocap")
    parser.add_argument("label", help="the run, as the plots name it")
    parser.add_argument("noise_run", type=Path, help="the run of signoff/ganocap_schematic.toml for the noise plot")
    parser.add_argument("noise_label", help="that run, as the noise plot names it")
    arguments = parser.parse_args()
    spec = arguments.run / "spec"
    impedance(spec, arguments.label)
    step(spec, arguments.label)
    noise_density(arguments.noise_run / "spec", arguments.noise_label)
    supply_rejection(spec, arguments.label)
    model_against_transistors(spec, arguments.label)


if __name__ == "__main__":
    main()
