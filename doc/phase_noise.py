import numpy as np


def plot(spectra, path, title, upper_hz=None):
    """Phase noise by source in dBc/Hz, up to upper_hz where a sampled loop stops being meaningful."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = spectra.frequency_hz
    shown = frequency <= (upper_hz or frequency[-1]) * 1.001
    figure, axes = plt.subplots(figsize=(7.5, 5), dpi=100)
    axes.set_prop_cycle(color=plt.get_cmap("tab20").colors)
    total = 10 * np.log10(spectra.total()[shown] / 2)
    ranked = sorted(spectra.by_source.items(), key=lambda item: -np.max(item[1][shown]))
    for name, density in ranked:
        level = 10 * np.log10(np.maximum(density[shown], 1e-300) / 2)
        if np.max(level) < np.max(total) - 60:
            continue
        axes.semilogx(frequency[shown], level, label=name, linewidth=1)
    axes.semilogx(frequency[shown], total, color="black", linewidth=2, label="total")
    top = np.max(total)
    axes.set_ylim(top - 60, top + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
