# Differential DC gain of the OTA against its differential output, five corners

import sys

import numpy as np

from plotting import (COLORS, CORNERS, PlotDataError, arguments, bench_file, each_corner, figure,
                      main, read_table, save)

COLUMNS = ("output", "gain_db", "peak_column")


def curve(table):
    output, gain_db = table["output"], table["gain_db"]
    if np.any(np.diff(output) <= 0):
        raise PlotDataError("the output does not rise along the sweep")
    peak = float(table["peak_column"][0])
    if not np.all(table["peak_column"] == peak) or not output[0] < -peak < peak < output[-1]:
        raise PlotDataError("the peak column is not one level inside the sweep")
    return {"output": output, "gain_db": gain_db, "peak": peak,
            "at_peak": [float(np.interp(level, output, gain_db)) for level in (-peak, peak)]}


def read(options):
    return each_corner(lambda corner: curve(read_table(
        bench_file(options.run, "ota_dc", corner, "ota_dc_gain.dat"), COLUMNS)))


def draw(curves, options):
    figure_handle, axes = figure()
    for corner, color in zip(CORNERS, COLORS):
        data = curves[corner]
        label = f"{corner}, peak {data['peak'] / 2 * 1e3:.0f} mV a side"
        axes.plot(data["output"], data["gain_db"], color=color, label=label)
        axes.plot([-data["peak"], data["peak"]], data["at_peak"], "o", color=color, markersize=4)
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("OTA DC gain against output level, dots at the full-scale peak")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower center", fontsize=8)
    save(figure_handle, options.output)


def parser():
    return arguments("OTA gain against output level", "gain.png")


if __name__ == "__main__":
    sys.exit(main(read, draw, parser()))
