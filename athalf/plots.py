"""Small PNG plots for doc/: the lock transient (the tuning curves are drawn by vcobench)."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(t, vctrl, times, offsets, path, corner, run="python3 -m athalf.bench loop --plot",
                   responses=None):
    """vctrl (its mean over each reference period) and the reference-to-feedback edge offset
    against time; with RESPONSES ({label: (times, frequencies)}), a third panel of the output
    frequency (the transistors' and the model's responses)."""
    rows = 3 if responses else 2
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, 2.4 * rows), sharex=True, dpi=90)
    top, bottom = axes[0], axes[1]
    times = np.asarray(times)
    means = [np.trapezoid(vctrl[(t >= a) & (t <= b)], t[(t >= a) & (t <= b)]) / (b - a)
             for a, b in zip(times[:-1], times[1:])]
    top.plot(times[1:] * 1e6, means, lw=0.8)
    top.set_ylabel("vctrl, mean a ref cycle (V)")
    top.set_title(f"Athalf lock transient, transistors (schematic), corner {corner}\n{run}", fontsize=9)
    bottom.plot(np.asarray(times) * 1e6, np.asarray(offsets) * 1e12, ".-", ms=2, lw=0.6)
    bottom.set_ylabel("fb - ref edge (ps)")
    if responses:
        for label, (rt, rf) in responses.items():
            axes[2].plot(np.asarray(rt) * 1e6, (np.asarray(rf) - 2.4e9) / 1e6, lw=0.8, label=label)
        axes[2].set_ylabel("f_out - 2.40 GHz (MHz)")
        axes[2].legend(fontsize=8)
    axes[-1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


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
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
