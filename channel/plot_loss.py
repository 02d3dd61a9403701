# Channel loss figure

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import model  # noqa: E402

FIGURE = ROOT / "doc" / "figures" / "channel_loss.png"
F_NYQUIST = 5.6e9


def main():
    # Read the committed network
    net = model.network()
    keep = net.f <= 20e9
    freqs = net.f[keep]
    loss = 20 * np.log10(np.abs(net.s[keep, 1, 0]))
    marker = 20 * np.log10(np.abs(model.s21([F_NYQUIST], net)[0]))
    print(f"|S21| at 5.6 GHz: {marker:.2f} dB")

    # Draw |S21| with the Nyquist point
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(freqs / 1e9, loss, color="tab:blue", linewidth=1.2)
    axes.plot([F_NYQUIST / 1e9], [marker], "o", color="tab:red")
    axes.annotate(f"{marker:.2f} dB at 5.6 GHz", (F_NYQUIST / 1e9, marker),
                  xytext=(8, 8), textcoords="offset points")
    axes.set_xlim(0, 20)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB, 40 ohm)")
    axes.grid(True, alpha=0.4)
    figure.tight_layout()

    # Save the figure
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURE, dpi=100, pil_kwargs={"optimize": True})
    print(f"wrote {FIGURE} ({FIGURE.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
