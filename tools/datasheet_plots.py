"""Plots of the datasheet."""
import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:orange",
           "ff_hot": "tab:red"}
PNG = {"dpi": 100, "metadata": {"Software": None}}


def colour(corner):
    return COLOURS.get(corner, "tab:gray")


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, **PNG)
    plt.close(figure)


def pulse(path, transistors, model):
    """Pulse at the comparator input at each corner, the model dashed over it."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, (time_ns, current_ua) in transistors.items():
        axes.plot(time_ns, current_ua, color=colour(corner), lw=1.4, label=corner)
    for corner, (time_ns, current_ua) in (model or {}).items():
        axes.plot(time_ns, current_ua, color=colour(corner), lw=1.0, ls="--")
    if model:
        axes.plot([], [], color="black", ls="--", lw=1.0, label="model")
    axes.set_xlabel("time after the avalanche (ns)")
    axes.set_ylabel("signal current (uA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, path)


def impedance(path, curves, limit_ohm, at_hz):
    """Input impedance magnitude against frequency."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, (frequency, ohm) in curves.items():
        axes.loglog(frequency, ohm, color=colour(corner), lw=1.4, label=corner)
    axes.plot([at_hz], [limit_ohm], marker="v", color="black", ls="none", label=f"limit at {at_hz / 1e6:g} MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zin| (Ohm)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    finish(figure, path)


def loop(path, detector, pad):
    """Regulation loop gain, magnitude and phase, with the detector and with the pad alone."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for curves, style, label in ((detector, "-", "SiPM attached"), (pad, ":", "1 pF pad only")):
        for corner, (frequency, magnitude, phase) in curves.items():
            upper.semilogx(frequency, 20 * np.log10(magnitude), color=colour(corner), ls=style,
                           label=f"{corner}, {label}")
            lower.semilogx(frequency, phase, color=colour(corner), ls=style)
    upper.axhline(0, color="black", lw=0.8)
    lower.axhline(-180, color="black", lw=0.8)
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3, which="both")
    upper.legend(fontsize=8)
    finish(figure, path)


def dac(path, curves):
    """Threshold current against code, and the DNL of each step."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner, (codes, threshold_ua, dnl) in curves.items():
        upper.plot(codes, threshold_ua, color=colour(corner), lw=1.4, label=corner)
        lower.plot(codes[:-1] + 0.5, dnl, color=colour(corner), lw=1.2, marker=".", ms=3)
    upper.set_ylabel("threshold above code 0 (uA)")
    lower.axhline(0, color="black", lw=0.8)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code on thr[5:0]")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    upper.legend(fontsize=8)
    finish(figure, path)


def offsets(path, samples):
    """Histogram of the threshold offset over the mismatch samples."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    span = max(np.max(np.abs(samples)), 0.5) * 1.1
    axes.hist(samples, bins=np.linspace(-span, span, 23), color="tab:blue", edgecolor="white")
    axes.axvline(np.mean(samples), color="black", lw=1.0, label="mean of the samples")
    axes.set_xlabel("threshold offset at code 4 (p.e.)")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, path)
