# Output noise per sampling event of the noise bench, by source, five corners

import math
import sys

import numpy as np

from plotting import (COLORS, CORNERS, PlotDataError, arguments, bench_file, each_corner, figure,
                      main, read_figures, save)

SWITCHES = ("ls_switch_uv", "cf_switch_uv", "level_switch_uv")
TERMS = (
    ("OTA in LSH", ("ota_shift_uv",)),
    ("OTA in SMP", ("ota_smp_uv",)),
    ("switches\nC_LS, Cf, C_CLS", SWITCHES),
    ("T/H", ("th_switch_uv",)),
    ("input CM loop", ("icm_loop_uv",)),
    ("bias and rest", ("other_uv",)),
    ("total", ("out_noise_uv",)),
)


def terms(figures):
    """Each term in uV rms; the switch groups add as powers."""
    result = {}
    for label, names in TERMS:
        values = [figures[name] for name in names]
        if any(value < 0 for value in values):
            raise PlotDataError(f"negative noise in {names}")
        result[label] = math.sqrt(sum(value ** 2 for value in values))
    if result["total"] <= 0:
        raise PlotDataError("the total noise is zero")
    return result


def read(options):
    names = [name for _, group in TERMS for name in group]
    return each_corner(lambda corner: terms(read_figures(
        bench_file(options.run, "noise", corner, "run.log"), names)))


def draw(table, options):
    figure_handle, axes = figure()
    labels = [label for label, _ in TERMS]
    width = 0.8 / len(CORNERS)
    for index, (corner, color) in enumerate(zip(CORNERS, COLORS)):
        offsets = np.arange(len(labels)) + (index - (len(CORNERS) - 1) / 2) * width
        axes.bar(offsets, [table[corner][label] for label in labels], width, color=color,
                 label=corner)
    axes.set_xticks(np.arange(len(labels)))
    axes.set_xticklabels(labels, fontsize=8)
    axes.set_ylabel("output noise (uV rms)")
    axes.set_title("Output noise per held sample by source, worst position")
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    save(figure_handle, options.output)


def parser():
    return arguments("Output noise by source", "noise.png")


if __name__ == "__main__":
    sys.exit(main(read, draw, parser()))
