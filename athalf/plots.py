"""Small PNG plots for doc/: the lock transient, the characterisation's plots, and the footer
that names each plot's run (footer, with athalf.runlabel's label); the tuning curves, the phase
noise and the cold start are drawn by their benches, through save."""
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(t, vctrl, times, offsets, path, corner, label, responses=None):
    """vctrl (its mean over each reference period) and the reference-to-feedback edge offset
    against time; with RESPONSES ({label: (times, frequencies)}), a third panel of the output
    frequency (the transistors' and the model's responses). LABEL (athalf.runlabel.label)
    is the footer."""
    rows = 3 if responses else 2
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, 2.4 * rows), sharex=True, dpi=90)
    top, bottom = axes[0], axes[1]
    times = np.asarray(times)
    means = [np.trapezoid(vctrl[(t >= a) & (t <= b)], t[(t >= a) & (t <= b)]) / (b - a)
             for a, b in zip(times[:-1], times[1:])]
    top.plot(times[1:] * 1e6, means, lw=0.8)
    top.set_ylabel("vctrl, mean a ref cycle (V)")
    top.set_title(f"Athalf lock transient, transistors, corner {corner}", fontsize=9)
    bottom.plot(np.asarray(times) * 1e6, np.asarray(offsets) * 1e12, ".-", ms=2, lw=0.6)
    bottom.set_ylabel("fb - ref edge (ps)")
    if responses:
        for name, (rt, rf) in responses.items():
            axes[2].plot(np.asarray(rt) * 1e6, (np.asarray(rf) - 2.4e9) / 1e6, lw=0.8, label=name)
        axes[2].set_ylabel("f_out - 2.40 GHz (MHz)")
        axes[2].legend(fontsize=8)
    axes[-1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    save(fig, path, label)


FOOTER_PT = 6.5          # the label's font size


def footer(fig, label, size=FOOTER_PT):
    """LABEL (athalf.runlabel.label: the command, tree, corner and source) as a footer
    across the bottom of FIG, wrapped to its width; returns the share of the figure's height
    that it takes, for tight_layout's rect. An empty label raises ValueError."""
    if not (isinstance(label, str) and label.strip()):
        raise ValueError("a plot's footer needs its run's label")
    width = max(40, int(fig.get_figwidth() * 72 / (0.6 * size)))
    lines = textwrap.wrap(label, width)
    fig.text(0.01, 0.005, "\n".join(lines), fontsize=size, ha="left", va="bottom", color="0.2")
    return (len(lines) * size * 1.3 + 4) / (72 * fig.get_figheight())


def save(fig, path, label=None, dpi=90):
    """Save FIG as a small PNG (DPI) with LABEL as its footer (footer) and close it."""
    bottom = footer(fig, label) if label is not None else 0.0
    fig.tight_layout(rect=(0, bottom, 1, 1))
    fig.savefig(path, dpi=dpi)
    plt.close(fig)


def power_plot(blocks, path, title, label):
    """A horizontal bar of each block's supply power. BLOCKS: [(label, mW)] in order."""
    labels = [b[0] for b in blocks]
    values = [b[1] for b in blocks]
    fig, axis = plt.subplots(figsize=(6.4, 0.22 * len(blocks) + 1.2))
    axis.barh(range(len(blocks)), values, color="tab:blue")
    axis.set_yticks(range(len(blocks)), labels, fontsize=7)
    axis.invert_yaxis()
    for k, v in enumerate(values):
        axis.text(v, k, f" {v:.3f}", va="center", fontsize=6)
    axis.set_xlim(0, 1.18 * max(values))
    axis.set_xlabel("supply power (mW)")
    axis.set_title(title, fontsize=8)
    axis.grid(axis="x", alpha=0.3)
    save(fig, path, label)


def kvco_plot(curves, path, title, label):
    """Kvco against vctrl, one panel a corner, each with its own legend (the bands differ from
    one corner to the next). CURVES: {corner: {band's label: (vctrl, MHz/V)}}; LABEL the footer."""
    fig, axes = plt.subplots(1, len(curves), figsize=(7.2, 3.0), sharey=True)
    axes = np.atleast_1d(axes)
    for axis, (corner, bands) in zip(axes, curves.items()):
        for name, (v, k) in bands.items():
            axis.plot(v, k, ".-", ms=3, lw=0.8, label=name)
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=5, loc="lower left")
    axes[0].set_ylabel("Kvco (MHz/V)", fontsize=8)
    fig.suptitle(title, fontsize=8)
    save(fig, path, label)


def pump_plot(curves, span, path, title, label, clip=4.0):
    """The pump's up and dn currents (top) and (up - dn) / mean (bottom) against vctrl.
    CURVES: {corner: (vctrl, up uA, dn uA, mismatch %)}; SPAN (lo, hi) is shaded: the
    pump's output range. The mismatch axis is clipped at +-CLIP %, where a current that falls
    off near a rail would hide the range's own figures."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner, (v, up, dn, mism) in curves.items():
        line, = top.plot(v, up, lw=0.9, label=f"{corner} up")
        top.plot(v, dn, "--", lw=0.9, color=line.get_color(), label=f"{corner} dn")
        bottom.plot(v, mism, lw=0.9, color=line.get_color(), label=corner)
    for axis in (top, bottom):
        axis.axvspan(*span, color="0.9", zorder=0)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    top.set_ylabel("current (uA)", fontsize=8)
    bottom.set_ylim(-clip, clip)
    bottom.set_ylabel(f"(up - dn) / mean (%),\nclipped at +-{clip:g} %", fontsize=8)
    bottom.set_xlabel("vctrl (V); shaded: the pump's output range", fontsize=8)
    top.legend(fontsize=6, ncol=3)
    bottom.legend(fontsize=6)
    top.set_title(title, fontsize=7)
    save(fig, path, label)


def duty_plot(runs, path, title, label):
    """Output duty against input duty: every run uncorrected and corrected (top), the corrected
    alone on a finer scale (bottom). RUNS: {label: (in %, uncorrected %, corrected %)}."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 2]})
    for name, (x, raw, out) in runs.items():
        line, = top.plot(x, out, ".-", ms=3, lw=0.9, label=f"{name}, corrected")
        top.plot(x, raw, "x--", ms=3, lw=0.8, color=line.get_color(), label=f"{name}, uncorrected")
        bottom.plot(x, out, ".-", ms=3, lw=0.9, color=line.get_color(), label=name)
    top.plot([30, 75], [30, 75], ":", lw=0.6, color="0.5", label="output = input")
    top.set_ylim(-2, 102)
    top.set_ylabel("clk_out duty (%)", fontsize=8)
    bottom.set_ylabel("corrected (%)", fontsize=8)
    bottom.axhline(50, lw=0.6, color="0.5")
    for axis in (top, bottom):
        axis.axhspan(49, 51, color="0.88", zorder=0)
        axis.axvspan(40, 60, color="0.95", zorder=0)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
        axis.tick_params(labelsize=7)
    bottom.set_xlabel("input duty (%); shaded: 40 to 60 % in, 50 +-1 % out", fontsize=8)
    top.set_title(title, fontsize=7)
    save(fig, path, label)


def acquisition(t, vctrl, times, offsets, f_times, f_out, path, run):
    """The acquisition from the park voltage (athalf.acquire): vctrl (its mean over each
    reference cycle between the reference edges TIMES), the feedback edge's offset from the
    reference edge (OFFSETS at TIMES) and the output frequency (F_OUT at F_TIMES) against
    time; titled with RUN and the netlist's kind."""
    t, vctrl, times = (np.asarray(x, dtype=float) for x in (t, vctrl, times))
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * 0.5 * (vctrl[1:] + vctrl[:-1]))])
    cycle_means = np.diff(np.interp(times, t, area)) / np.diff(times)
    fig, (v_ax, o_ax, f_ax) = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True, dpi=90)
    v_ax.plot(0.5 * (times[1:] + times[:-1]) * 1e6, cycle_means, lw=0.8)
    v_ax.set_ylabel("vctrl, cycle mean (V)")
    v_ax.set_title(f"Athalf acquisition from the park voltage, transistors (schematic)\n{run}", fontsize=8)
    o_ax.plot(times * 1e6, np.asarray(offsets) * 1e12, ".-", ms=1.5, lw=0.5)
    o_ax.set_ylabel("fb - ref edge (ps)")
    f_ax.plot(np.asarray(f_times) * 1e6, (np.asarray(f_out) - 2.4e9) / 1e6, lw=0.8)
    f_ax.set_ylabel("f_out - 2.40 GHz (MHz)")
    f_ax.set_xlabel("time (us)")
    for axis in (v_ax, o_ax, f_ax):
        axis.grid(alpha=0.3)
    save(fig, path)
