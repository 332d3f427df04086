# =============================================================================
# plots.py  datasheet plots of the loop and the ring
# =============================================================================

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

GENERATOR = "made by clewlock/plots.py"


def lock_transient(reference, errors, control_times, control, step_at, path, title):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot((reference - step_at) * 1e9, errors * 1e12, ".-", markersize=3)
    upper.set_ylabel("phase error (ps)")
    upper.grid(True, alpha=0.3)
    lower.plot((control_times - step_at) * 1e9, control * 1e3, linewidth=0.8)
    lower.set_ylabel("vp - vn (mV)")
    lower.set_xlabel("time after the 100 ps reference step (ns)")
    lower.grid(True, alpha=0.3)
    upper.set_title(title, fontsize=9)
    figure.text(0.99, 0.005, GENERATOR, ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": GENERATOR})
    plt.close(figure)


def tuning_curves(curves, target, path, title):
    """curves: {band: (vd array, frequency array)}."""
    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    for band, (vd, freq) in sorted(curves.items()):
        order = np.argsort(vd)
        axes.plot(vd[order] * 1e3, freq[order] / 1e9, linewidth=0.9, label=f"{band}")
    axes.axhline(target / 1e9, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vp - vn (mV)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(title="band", fontsize=6, ncol=4, loc="upper left")
    figure.text(0.99, 0.005, GENERATOR, ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": GENERATOR})
    plt.close(figure)
