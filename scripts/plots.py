# ----------------------------------------------------------------------------
# plots.py
# Datasheet curves from the sign-off run's outputs
# ----------------------------------------------------------------------------

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt_27C_1v20", "ss_m20C_1v08", "ff_85C_1v32"]
SLOW = "ss_m20C_1v08"
BAND_GHZ = (0.5, 3.0)
CARRIER_HZ = 2.45e9
BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0
SIZE = (5.0, 3.2)
DPI = 100
SOURCE = "extracted, make signoff"


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    """Plots of an ngspice raw file, binary or ASCII, as dicts of name to array."""
    if not os.path.isfile(path):
        sys.exit(f"error: {path} is missing; run make signoff first")
    with open(path, "rb") as handle:
        data = handle.read()
    plots = []
    offset = 0
    while offset < len(data):
        header = {}
        names = []
        while True:
            end = data.index(b"\n", offset)
            line = data[offset:end].decode("latin-1")
            offset = end + 1
            if line.startswith("Variables:"):
                count = int(header["No. Variables"])
                for _ in range(count):
                    end = data.index(b"\n", offset)
                    names.append(data[offset:end].decode("latin-1").split()[1])
                    offset = end + 1
                continue
            if line.startswith("Binary:") or line.startswith("Values:"):
                break
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        points = int(header["No. Points"])
        complex_values = "complex" in header.get("Flags", "")
        width = 2 if complex_values else 1
        if line.startswith("Values:"):
            sys.exit(f"error: {path} is ASCII; the datasheet reads binary raw files")
        size = points * len(names) * width * 8
        if offset + size > len(data):
            sys.exit(f"error: {path} is truncated")
        values = np.frombuffer(data, dtype="<f8", count=points * len(names) * width, offset=offset)
        offset += size
        values = values.reshape(points, len(names), width)
        plot = {"name": header.get("Plotname", "")}
        for index, name in enumerate(names):
            column = values[:, index, :]
            plot[name] = column[:, 0] + 1j * column[:, 1] if complex_values else column[:, 0]
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b"\r"):
            offset += 1
    return plots


def vector(plot, name, path):
    if name not in plot:
        sys.exit(f"error: {path} has no vector {name}")
    return plot[name]


def band(frequency, values):
    ghz = np.real(frequency) / 1e9
    keep = (ghz >= BAND_GHZ[0]) & (ghz <= BAND_GHZ[1])
    return ghz[keep], values[keep]


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, target):
    fig.tight_layout()
    fig.savefig(target, dpi=DPI)
    plt.close(fig)
    print(f"plots: {target}")


# The specification's limit and its band, then the file
def save_band(fig, axes, limit, target):
    axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8, label="limit")
    axes.axvspan(1.0, 2.6, color="grey", alpha=0.1)
    axes.legend(fontsize=7)
    save(fig, target)


def s11(run, target):
    fig, axes = figure(f"S11 ({SOURCE})", "Frequency (GHz)", "S11 (dB)")
    for corner in CORNERS:
        path = os.path.join(run, "sparam", corner, "sparam.raw")
        plot = read_raw(path)[0]
        ghz, values = band(vector(plot, "frequency", path), vector(plot, "s_1_1", path))
        axes.plot(ghz, 20 * np.log10(np.abs(values)), label=corner, linewidth=1)
    save_band(fig, axes, -8, target)


def gain(run, target):
    fig, axes = figure(f"Gain, input pin to mixer load ({SOURCE})", "Frequency (GHz)", "Gain (dB)")
    for corner in CORNERS:
        path = os.path.join(run, "gain", corner, "gain.raw")
        low = [plot for plot in read_raw(path) if abs(np.real(plot.get("charge_level", [1])[0])) < 0.1]
        if not low:
            sys.exit(f"error: {path} has no AC plot with charge low")
        plot = low[0]
        ratio = vector(plot, "v(rfout)", path) / vector(plot, "v(rfin)", path)
        ghz, values = band(vector(plot, "frequency", path), ratio)
        axes.plot(ghz, 20 * np.log10(np.abs(values)), label=corner, linewidth=1)
    save_band(fig, axes, 9, target)


def noise(run, target):
    fig, axes = figure(f"Noise figure at 290 K ({SOURCE})", "Frequency (GHz)", "NF (dB)")
    for corner in CORNERS:
        path = os.path.join(run, "noise", corner, "noise.raw")
        plot = [plot for plot in read_raw(path) if plot["name"].startswith("Noise Spectral Density")]
        if not plot:
            sys.exit(f"error: {path} has no noise spectrum")
        density = np.real(vector(plot[0], "inoise_spectrum", path))
        factor = 1 + density ** 2 / (4 * BOLTZMANN * T0 * SOURCE_OHM)
        ghz, values = band(vector(plot[0], "frequency", path), 10 * np.log10(factor))
        axes.plot(ghz, values, label=corner, linewidth=1)
    save_band(fig, axes, 6, target)


def wakeup(run, target):
    path = os.path.join(run, "wakeup", SLOW, "wakeup.raw")
    plot = read_raw(path)[0]
    time = vector(plot, "time", path) * 1e9
    rfout = vector(plot, "v(rfout)", path)
    en_time = time[np.argmax(vector(plot, "v(en)", path) > 0.5 * vector(plot, "v(en)", path).max())]
    keep = (time >= en_time - 20) & (time <= en_time + 250)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), dpi=DPI, sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    top.set_title(f"Wake-up at {SLOW}, count 6, -40 dBm ({SOURCE})", fontsize=9)
    top.plot(time[keep] - en_time, (rfout[keep] - rfout[keep][-1]) * 1e3, linewidth=0.3)
    top.set_ylabel("rfout, AC part (mV)", fontsize=8)
    top.grid(True, linewidth=0.3)
    top.tick_params(labelsize=7)
    for offset, name in enumerate(["en", "bias_en", "charge", "ready"]):
        level = vector(plot, f"v({name})", path)
        bottom.plot(time[keep] - en_time, level[keep] / level.max() * 0.8 + 1.2 * (3 - offset),
                    linewidth=1, label=name)
        bottom.text(-19, 1.2 * (3 - offset) + 0.2, name, fontsize=7)
    bottom.set_yticks([])
    bottom.set_xlabel("Time from the rise of en (ns)", fontsize=8)
    bottom.tick_params(labelsize=7)
    bottom.grid(True, axis="x", linewidth=0.3)
    save(fig, target)


def compression(run, target):
    path = os.path.join(run, "model", "tt_27C_1v20", "compress.txt")
    if not os.path.isfile(path):
        sys.exit(f"error: {path} is missing; run make signoff first")
    fit = {}
    levels = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "level":
                levels.append((float(fields[1]), float(fields[2])))
            else:
                fit[fields[0]] = float(fields[1])
    if "a1" not in fit or "a3" not in fit or len(levels) < 2:
        sys.exit(f"error: {path} lacks the fit or the levels")

    def dbm(amplitude):
        return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * SOURCE_OHM) / 1e-3)

    a1, a3 = fit["a1"], fit["a3"]
    intercept = math.sqrt(4 / 3 * abs(a1 / a3))
    sweep = np.logspace(math.log10(levels[0][0] / 3), math.log10(intercept), 200)
    fig, axes = figure("Compression at 2.45 GHz, tt_27C_1v20 (schematic, make signoff)",
                       "Input, available power (dBm)", "Output fundamental (dBV peak)")
    axes.plot(dbm([x for x, _ in levels]), 20 * np.log10([y for _, y in levels]), "o",
              markersize=4, label="transient, five levels")
    # The cubic's fundamental peaks at the IIP3 amplitude over root 3 and is drawn up to there
    bend = sweep[sweep <= intercept / math.sqrt(3)]
    axes.plot(dbm(bend), 20 * np.log10(np.abs(a1 * bend + 0.75 * a3 * bend ** 3)),
              linewidth=1, label="fitted cubic, fundamental")
    axes.plot(dbm(sweep), 20 * np.log10(a1 * sweep), linestyle="--", linewidth=0.8, label="a1 x")
    axes.plot(dbm(sweep), 20 * np.log10(0.75 * abs(a3) * sweep ** 3), linestyle=":", linewidth=0.8,
              label="3/4 a3 x^3")
    axes.set_ylim(20 * math.log10(a1 * sweep[0]) - 30, 20 * math.log10(a1 * intercept) + 5)
    axes.axvline(dbm(intercept), color="grey", linewidth=0.6)
    axes.text(dbm(intercept) - 0.5, axes.get_ylim()[0] + 2, f"IIP3 {dbm(intercept):.1f} dBm",
              fontsize=7, ha="right")
    axes.legend(fontsize=7)
    save(fig, target)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUN_FOLDER OUTPUT_FOLDER")
    run, output = sys.argv[1], sys.argv[2]
    os.makedirs(output, exist_ok=True)
    s11(run, os.path.join(output, "curve_s11.png"))
    gain(run, os.path.join(output, "curve_gain.png"))
    noise(run, os.path.join(output, "curve_nf.png"))
    wakeup(run, os.path.join(output, "curve_wakeup.png"))
    compression(run, os.path.join(output, "curve_compression.png"))


if __name__ == "__main__":
    main()
