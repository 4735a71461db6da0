import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import thd, wrdata
from measure.figures import MeasureError

CORNERS = ("tt", "slow", "fast")
RANGES = ("wide", "narrow")
OUTPUTS = ("lp", "bp", "hp")
DPI = 100


def responses(model_runs, out):
    """LP, BP and HP magnitude on the extracted core at three corners, with the model dashed."""
    figure, axes = plt.subplots(2, 3, figsize=(9, 5), sharex="row", sharey=True)
    for row, name in enumerate(RANGES):
        for number, corner in enumerate(CORNERS):
            folder = model_runs / corner
            circuit = wrdata.read(folder / f"ac_{name}.txt", ["frequency"] + list(OUTPUTS))
            model = wrdata.read(folder / f"model_{name}.txt", ["frequency"] + list(OUTPUTS))
            for column, output in enumerate(OUTPUTS):
                axis = axes[row][column]
                axis.semilogx(circuit["frequency"], 20 * np.log10(np.abs(circuit[output])), color=f"C{number}",
                              linewidth=1.0, label=f"{corner}, extracted")
                axis.semilogx(model["frequency"], 20 * np.log10(np.abs(model[output])), color=f"C{number}",
                              linewidth=1.0, linestyle="--", label=f"{corner}, model")
                axis.set_title(f"{output.upper()} {name}", fontsize=9)
                axis.set_ylim(-60, 10)
                axis.grid(True, which="major", linewidth=0.3)
        axes[row][0].set_ylabel("gain (dB)")
    for axis in axes[1]:
        axis.set_xlabel("frequency (Hz)")
    axes[0][0].legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "response.png", dpi=DPI)
    plt.close(figure)


def wakeup(folder, out):
    """LP output after the enable edge with the wake-up rows' DC input, both ranges."""
    figure, axis = plt.subplots(figsize=(6, 3))
    for number, name in enumerate(RANGES):
        data = wrdata.read(folder / f"wakeup_{name}.txt", ["time", "v(en)", "lp"])
        axis.plot(data["time"] * 1e6, data["lp"] * 1e6, color=f"C{number}", label=f"LP output, {name}")
    data = wrdata.read(folder / "wakeup_wide.txt", ["time", "v(en)"])
    axis.plot(data["time"] * 1e6, data["v(en)"] * 10 / data["v(en)"].max(), color="0.6", linewidth=0.8,
              label="en, scaled to 10")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("current (uA)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png", dpi=DPI)
    plt.close(figure)


def thd_spectrum(folder, out):
    """Spectrum of the LP output over the distortion row's five periods of its 10 uA tone."""
    data = wrdata.read(folder / "thd.txt", ["time", "lp"])
    start, stop = thd.START, thd.START + thd.PERIODS / thd.FREQUENCY
    count = thd.PERIODS * 512
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, data["time"], data["lp"])
    magnitude = np.abs(np.fft.rfft(samples)) * 2 / count
    frequency = np.fft.rfftfreq(count, (stop - start) / count)
    shown = (frequency > 0) & (frequency <= 10 * thd.FREQUENCY)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.semilogy(frequency[shown] / 1e6, magnitude[shown] * 1e6, ".-", linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("LP output (uA peak)")
    figure.tight_layout()
    figure.savefig(out / "thd_spectrum.png", dpi=DPI)
    plt.close(figure)


def spread(folder, out):
    """Histograms of pole, Q and LP gain over the 30 fixed-seed samples at the typical corner."""
    figures = {"f0": "pole (MHz)", "q": "Q", "lp_gain": "LP gain (dB)"}
    logs = sorted(Path(folder).glob("tt_sample_*/post.log"))
    if len(logs) != 30:
        raise MeasureError(f"{folder} holds {len(logs)} samples at tt, not 30")
    samples = [dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE)) for log in logs]
    figure, axes = plt.subplots(2, 3, figsize=(9, 4.5))
    for row, name in enumerate(RANGES):
        for column, (stem, label) in enumerate(figures.items()):
            key = {"f0": f"f0_{name}_mhz", "q": f"q_{name}", "lp_gain": f"lp_gain_{name}_db"}[stem]
            missing = [log for log, sample in zip(logs, samples) if key not in sample]
            if missing:
                raise MeasureError(f"{missing[0]} gives no {key}")
            axis = axes[row][column]
            axis.hist([float(sample[key]) for sample in samples], bins=10, color=f"C{row}")
            axis.set_title(f"{label}, {name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "spread.png", dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="the datasheet's plots")
    parser.add_argument("--model", type=Path, required=True, help="run folder of the model bench, one folder per corner")
    parser.add_argument("--wakeup", type=Path, required=True, help="run folder of the wakeup bench")
    parser.add_argument("--thd", type=Path, required=True, help="run folder of the thd bench")
    parser.add_argument("--spread", type=Path, required=True, help="run folder of the ac bench with its 30 samples")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    responses(arguments.model, arguments.out)
    wakeup(arguments.wakeup, arguments.out)
    thd_spectrum(arguments.thd, arguments.out)
    spread(arguments.spread, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"plots: {error}")
