"""Small PNG plots for doc/: the lock transient (the tuning curves are drawn by vcobench)."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(t, vctrl, times, offsets, path, corner):
    """vctrl and the reference-to-feedback edge offset against time."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    step = max(1, t.size // 4000)
    top.plot(t[::step] * 1e6, vctrl[::step], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Athalf lock transient, transistors (schematic), corner {corner}\n"
                  "python3 -m athalf.bench loop --plot", fontsize=9)
    bottom.plot(np.asarray(times) * 1e6, np.asarray(offsets) * 1e12, ".-", ms=2, lw=0.6)
    bottom.set_ylabel("fb - ref edge (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
