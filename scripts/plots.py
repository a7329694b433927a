"""Draws the datasheet's plots from the data that scripts/datasheet_data.tcl writes."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    titles, rows = [], []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            titles.append(line[1:].strip())
        elif line.strip():
            rows.append([float(word) for word in line.split()])
    if not rows:
        sys.exit(f"plots: no data in {path}")
    return titles, list(zip(*rows))


def spectrum(axes, path, label):
    titles, (frequency, power) = read_table(path)
    axes.plot(frequency, power, linewidth=0.8, label=f"{label}: {titles[1]}")
    return titles[0]


def main(data, out):
    data, out = Path(data), Path(out)

    # MODEL SPECTRUM
    figure, axes = plt.subplots(figsize=(7, 3.2))
    title = spectrum(axes, data / "model_spectrum.txt", "model")
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("power relative to the fundamental (dBc)")
    axes.set_ylim(-140, 5)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "rhosa_model_spectrum.png", dpi=110)

    # TRANSISTOR FFT AND MODEL
    figure, axes = plt.subplots(figsize=(7, 3.2))
    title = spectrum(axes, data / "fft_spectrum.txt", "transistors")
    spectrum(axes, data / "model_fft_spectrum.txt", "model")
    axes.set_title("1.5 Vppd at 63/128 of fs, 128 points, tt", fontsize=9)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("power relative to the fundamental (dBc)")
    axes.set_ylim(-120, 5)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "rhosa_fft.png", dpi=110)

    # LINEARITY
    titles, (code, dnl, inl) = read_table(data / "model_linearity.txt")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    upper.plot(code, dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(titles[0], fontsize=8)
    lower.plot(code, inl, linewidth=0.6, color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "rhosa_model_linearity.png", dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py DATA_FOLDER OUT_FOLDER")
    main(sys.argv[1], sys.argv[2])
