import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from measure import spectrum, waveform
from measure.figures import MeasureError
from model import blocks, parameters
from model.parameters import ParameterError

STEP = 0.5e-9
ENABLE = 0.1e-6
CYCLES = 3
TONE = 1e-6
CORNERS = ("tt", "slow", "fast")
# per range, after each enable edge: the packet of two 1 uA tones at a quarter and four
# times the nominal pole starts, is read over whole periods of both tones, and ends with
# the disable edge; dc is the wake-up row's input and wake its limit
SCHEDULE = {
    "wide": {"pole": 8e6, "start": 1e-6, "read": 2e-6, "off": 3e-6, "period": 10e-6, "dc": 10e-6, "wake": 1e-6},
    "narrow": {"pole": 2e6, "start": 3e-6, "read": 5e-6, "off": 9e-6, "period": 40e-6, "dc": 2.5e-6, "wake": 3e-6},
}


def lp_filter(biquad, current):
    """LP output of the model to an input record sampled at STEP that starts from rest.

    The product with the model's response is taken on a record padded to twice its
    length, so that the FFT's circular convolution does not wrap.
    """
    count = 2 * len(current)
    frequency = np.fft.rfftfreq(count, STEP)
    frequency[0] = 1.0
    response = biquad.responses(frequency)["lp"]
    response[0] = response[0].real
    return np.fft.irfft(np.fft.rfft(current, count) * response, count)[:len(current)]


def enabled_response(biquad, bias_start, time, current, on, off):
    """The LP output over one enable cycle, zero while disabled.

    The outputs are parked while disabled. After the enable edge the filter starts from
    rest once the bias has started, and its node time constants set how it settles.
    """
    output = np.zeros_like(time)
    running = (time >= on + bias_start) & (time < off)
    output[running] = lp_filter(biquad, current[running])
    return output


def burst(biquad, bias_start, name):
    """Time, input and LP output of a record of CYCLES duty-cycled bursts."""
    schedule = SCHEDULE[name]
    time = np.arange(0, CYCLES * schedule["period"], STEP)
    current = np.zeros_like(time)
    output = np.zeros_like(time)
    windows = []
    for cycle in range(CYCLES):
        on = ENABLE + cycle * schedule["period"]
        start, off = on + schedule["start"], on + schedule["off"]
        packet = (time >= start) & (time < off)
        tones = np.zeros_like(time)
        for frequency in (schedule["pole"] / 4, 4 * schedule["pole"]):
            tones[packet] += TONE * np.sin(2 * np.pi * frequency * (time[packet] - start))
        current += tones
        output += enabled_response(biquad, bias_start, time, tones, on, off)
        windows.append((on + schedule["read"], off))
    return time, current, output, windows


def burst_figures(biquad, bias_start, name):
    """In-band gain, out-of-band gain and selectivity of each burst, read as the burst bench reads them."""
    schedule = SCHEDULE[name]
    time, current, output, windows = burst(biquad, bias_start, name)
    tones = [schedule["pole"] / 4, 4 * schedule["pole"]]
    rows = []
    for start, stop in windows:
        applied = spectrum.tone_amplitudes(time, current, tones, start, stop)
        found = spectrum.tone_amplitudes(time, output, tones, start, stop)
        rows.append({"in_band_db": 20 * np.log10(found[0] / applied[0]),
                     "out_of_band_db": 20 * np.log10(found[1] / applied[1]),
                     "selectivity_db": 20 * np.log10(found[0] / found[1])})
    return rows


def wake_up(biquad, bias_start, name):
    """Enable edge to the LP output within 1% of its final value, with the wake-up row's DC input."""
    schedule = SCHEDULE[name]
    time = np.arange(0, ENABLE + 4 * schedule["wake"], STEP)
    current = np.full_like(time, schedule["dc"])
    output = enabled_response(biquad, bias_start, time, current, ENABLE, time[-1] + STEP)
    try:
        delay, _ = waveform.settling_time(time, output, ENABLE, rising=True, name=f"model LP output, {name}")
    except MeasureError as error:
        raise ParameterError(str(error)) from None
    return delay


def noise_floor(biquad, density):
    """RMS input noise for a white input-referred density, over the LP noise bandwidth.

    The bandwidth is the integral of |LP|^2 to 1 GHz over the square of the LP gain at 10 kHz.
    """
    frequency = np.logspace(4, 9, 5001)
    magnitude = np.abs(biquad.responses(frequency)["lp"])
    bandwidth = np.trapezoid(magnitude ** 2, frequency) / magnitude[0] ** 2
    return density * np.sqrt(bandwidth), bandwidth


def one_percent_point(levels, distortion):
    """Input level where the THD first reaches 1%, interpolated in log level and log THD, or None."""
    above = [k for k, value in enumerate(distortion) if value >= 1.0]
    if not above:
        return None
    k = above[0]
    if k == 0:
        return levels[0]
    x0, x1 = np.log(levels[k - 1]), np.log(levels[k])
    y0, y1 = np.log(distortion[k - 1]), np.log(distortion[k])
    return float(np.exp(x0 - y0 * (x1 - x0) / (y1 - y0)))


def printed(path):
    """The name = number lines of a bench's output."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    return blocks.log_figures(path.read_text())


def thd_points(folder, name):
    """Input peaks in A and THD in % from the runs of the transistor bench thd_levels, in rising level."""
    points = []
    for log in sorted(Path(folder).glob("*/post.log")):
        values = printed(log)
        for key in (f"tone_{name}_ua", f"thd_{name}_pct"):
            if key not in values:
                raise ParameterError(f"{log} gives no {key}")
        points.append((values[f"tone_{name}_ua"] * 1e-6, values[f"thd_{name}_pct"]))
    if len(points) < 2:
        raise ParameterError(f"{folder} holds {len(points)} runs of thd_levels, fewer than two")
    points.sort()
    return [level for level, _ in points], [value for _, value in points]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule, ""]


def plot_burst(path, biquad, bias_start):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5))
    for axis, name in zip(axes, ("wide", "narrow")):
        time, current, output, _ = burst(biquad[name], bias_start[name], name)
        axis.plot(time * 1e6, current * 1e6, color="0.7", linewidth=0.5, label="input")
        axis.plot(time * 1e6, output * 1e6, color="C0", linewidth=0.6, label="LP output, model")
        axis.set_ylabel(f"{name} (uA)")
        axis.legend(loc="upper right", fontsize=7)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_range(path, sweeps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for number, (name, sweep) in enumerate(sweeps.items()):
        levels, distortion, floor = sweep
        axis.loglog(np.array(levels) * 1e6, distortion, "o-", color=f"C{number}", label=f"THD {name}, transistors")
        axis.axvline(floor * np.sqrt(2) * 1e6, color=f"C{number}", linestyle=":", label=f"noise floor {name}, peak")
    axis.axhline(1.0, color="0.5", linewidth=0.8)
    axis.set_xlabel("input tone peak (uA)")
    axis.set_ylabel("LP THD (%)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="the model's burst records and dynamic-range sweeps")
    parser.add_argument("--model", type=Path, required=True, help="run folder of the model bench, holding one folder per corner")
    parser.add_argument("--thd", type=Path, required=True, help="run folder of the thd_levels sweep")
    parser.add_argument("--noise", type=Path, required=True, help="post.log of the noise run")
    parser.add_argument("--revision", required=True, help="the commit that the runs were made on")
    parser.add_argument("--out", type=Path, required=True, help="the document to write")
    arguments = parser.parse_args()

    models = {corner: parameters.load(arguments.model / corner / "parameters.json") for corner in CORNERS}
    lines = [
        "Burst records and dynamic range",
        "===============================",
        "",
        "model/records.py wrote this document from the runs made by ``make records`` on commit "
        f"{arguments.revision}. It holds every result of those runs, those that miss a limit too.",
        "",
        "Burst records",
        "-------------",
        "",
        f"Each record runs the model through {CYCLES} enable cycles. After each enable edge the filter starts "
        "from rest once the bias has started, a packet of two 1 uA tones at a quarter and four times the nominal "
        "pole arrives, and the disable edge ends the packet. The bias start-up comes from the model bench's block "
        "run at the same corner. The wake-up is the time from the enable edge to the LP output within 1% of its "
        "final value with the wake-up row's DC input, 10 uA wide and 2.5 uA narrow. The model is linear and its "
        "outputs are parked while disabled, so every cycle of a record reads the same, and the table gives the first.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        for name in ("wide", "narrow"):
            biquad, extras = models[corner][name]
            wake = wake_up(biquad, extras["bias_start_s"], name)
            first = burst_figures(biquad, extras["bias_start_s"], name)[0]
            verdict = "met" if wake <= SCHEDULE[name]["wake"] and first["selectivity_db"] >= 18 else "missed"
            rows.append([corner, name, f"{extras['bias_start_s'] * 1e9:.0f}", f"{wake * 1e6:.3f}",
                         f"{first['in_band_db']:.2f}", f"{first['out_of_band_db']:.1f}",
                         f"{first['selectivity_db']:.1f}", verdict])
    lines += table(["Corner", "Range", "Bias start (ns)", "Wake-up (us)", "In-band (dB)", "Out-of-band (dB)",
                    "Selectivity (dB)", "Against 1 us, 3 us and 18 dB"], rows)
    plot_burst(arguments.out.parent / "burst_record.png",
               {name: models["tt"][name][0] for name in ("wide", "narrow")},
               {name: models["tt"][name][1]["bias_start_s"] for name in ("wide", "narrow")})
    lines += ["The record at the typical corner is plotted in burst_record.png.", ""]

    noise = printed(arguments.noise)
    if "in_noise_pa" not in noise:
        raise ParameterError(f"{arguments.noise} gives no in_noise_pa")
    lines += [
        "Dynamic range",
        "-------------",
        "",
        "The sweep runs an in-band tone from the noise floor to the 1% THD point in each range at the typical corner. "
        "The THD comes from the transistor bench thd_levels at the levels it runs, on the extracted core, and the 1% "
        "point is interpolated between the two levels around it. The noise floor is the RMS input noise over the "
        "model's LP noise bandwidth, for two white input-referred densities: the model's own sum of its blocks' "
        "noise, and the noise bench's figure at 800 kHz. The noise bench runs the wide range only, so the narrow "
        "floor from it is not given.",
        "",
    ]
    sweeps = {}
    rows = []
    for name in ("wide", "narrow"):
        biquad, _ = models["tt"][name]
        levels, distortion = thd_points(arguments.thd, name)
        model_density = biquad.input_noise(np.array([800e3]))[0][0]
        floor, bandwidth = noise_floor(biquad, model_density)
        point = one_percent_point(levels, distortion)
        bench_floor = noise_floor(biquad, noise["in_noise_pa"] * 1e-12)[0] if name == "wide" else None
        sweeps[name] = (levels, distortion, floor)
        top = f"{point * 1e6:.1f}" if point else f"above {levels[-1] * 1e6:g}"
        reach = point if point else levels[-1]
        dynamic = 20 * np.log10(reach / np.sqrt(2) / floor)
        bench = f"{20 * np.log10(reach / np.sqrt(2) / bench_floor):.1f}" if bench_floor else "not run"
        rows.append([name, f"{bandwidth / 1e6:.2f}", f"{model_density * 1e12:.1f}", f"{floor * 1e9:.1f}",
                     top, f"{dynamic:.1f}", bench])
    lines += table(["Range", "Noise bandwidth (MHz)", "Model density (pA/rtHz)", "Model floor (nA rms)",
                    "1% THD point (uA peak)", "Range, model noise (dB)", "Range, noise bench (dB)"], rows)
    rows = []
    for name in ("wide", "narrow"):
        levels, distortion = thd_points(arguments.thd, name)
        rows += [[name, f"{level * 1e6:.3g}", f"{value:.3f}"] for level, value in zip(levels, distortion)]
    lines += ["The transistor points are these.", ""]
    lines += table(["Range", "Tone peak (uA)", "THD (%)"], rows)
    plot_range(arguments.out.parent / "dynamic_range.png", sweeps)
    lines += ["dynamic_range.png plots the THD points against the input level with the model's noise floor.", ""]
    arguments.out.write_text("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, MeasureError, OSError) as error:
        sys.exit(f"records: {error}")
