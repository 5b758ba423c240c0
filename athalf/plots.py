"""Small PNG plots for doc/: the lock transient (the tuning curves are drawn by vcobench)."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(t, vctrl, times, offsets, path, corner, run="python3 -m athalf.bench loop --plot"):
    """vctrl (its mean over each reference period) and the reference-to-feedback edge offset against time."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    times = np.asarray(times)
    means = [np.trapezoid(vctrl[(t >= a) & (t <= b)], t[(t >= a) & (t <= b)]) / (b - a)
             for a, b in zip(times[:-1], times[1:])]
    top.plot(times[1:] * 1e6, means, lw=0.8)
    top.set_ylabel("vctrl, mean a ref cycle (V)")
    top.set_title(f"Athalf lock transient, transistors (schematic), corner {corner}\n{run}", fontsize=9)
    bottom.plot(np.asarray(times) * 1e6, np.asarray(offsets) * 1e12, ".-", ms=2, lw=0.6)
    bottom.set_ylabel("fb - ref edge (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
