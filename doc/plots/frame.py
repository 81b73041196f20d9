# One conversion frame of the chain bench: held output and the phases

import sys

import numpy as np

from plotting import PlotDataError, arguments, bench_file, figure, main, read_table, save

CORNER = "tt_27C_1v20"
CYCLE = 25e-9
PHASES = ("rst", "smp", "cfv", "xfer", "lsh", "trk")
COLUMNS = ("time", "vout", "v(en)", "v(pos)") + tuple(f"v({phase})" for phase in PHASES)

# sensor units as the chain bench drives them, 0 to 4 for -FS to +FS
POSITIONS = {"minus": 0, "zero": 2, "half": 3, "plus": 4}
TITLES = {"minus": "-FS", "zero": "zero", "half": "+FS/2", "plus": "+FS"}


def edges(time, signal, level, rising):
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index + 1]


def frame(waves, position):
    """The first frame whose held sample is at the given sensor position, from one rising
    edge of RST to the next."""
    time = waves["time"]
    vdd = np.max(waves["v(en)"])
    if vdd <= 0:
        raise PlotDataError("EN never rises")
    starts = edges(time, waves["v(rst)"], vdd / 2, rising=True)
    for hold in edges(time, waves["v(trk)"], vdd / 2, rising=False):
        if round(float(np.interp(hold, time, waves["v(pos)"]))) != position:
            continue
        before = starts[starts < hold]
        after = starts[starts > hold]
        if len(before) == 0 or len(after) == 0:
            continue
        start, end = before[-1], after[0]
        if not 15.5 * CYCLE < end - start < 16.5 * CYCLE:
            raise PlotDataError(f"frame at {start * 1e6:.3f} us is not 16 cycles long")
        inside = (time >= start) & (time <= end)
        picked = {name: values[inside] for name, values in waves.items()}
        picked["time"] = picked["time"] - start
        for phase in PHASES:
            if np.max(picked[f"v({phase})"]) < vdd / 2:
                raise PlotDataError(f"{phase.upper()} is never asserted in the frame")
        return {"start": start, "hold": hold - start, "vdd": vdd, "waves": picked}
    raise PlotDataError(f"no whole frame holds a sample at position {position}")


def read(options):
    waves = read_table(bench_file(options.run, "chain", CORNER, "chain.dat"), COLUMNS)
    if np.any(np.diff(waves["time"]) < 0):
        raise PlotDataError("time runs backwards in chain.dat")
    return frame(waves, POSITIONS[options.position])


def draw(data, options):
    waves = data["waves"]
    time_ns = waves["time"] * 1e9
    hold_ns = data["hold"] * 1e9
    figure_handle, (top, bottom) = figure(2, heights=(3, 2))

    # held output
    top.plot(time_ns, waves["vout"] * 1e3, color="tab:blue")
    top.axvline(hold_ns, color="gray", linestyle=":")
    top.annotate("hold", (hold_ns, top.get_ylim()[1]), xytext=(3, -12), textcoords="offset points",
                 color="gray")
    top.set_ylabel("T/H output (mV)")
    top.set_title(f"One frame at {TITLES[options.position]} position, {CORNER}, "
                  f"from {data['start'] * 1e6:.3f} us")
    top.grid(alpha=0.3)

    # phases as logic rows
    for row, phase in enumerate(PHASES):
        level = len(PHASES) - 1 - row
        logic = np.clip(waves[f"v({phase})"] / data["vdd"], 0, 1) * 0.7 + level
        bottom.fill_between(time_ns, level, logic, color="tab:green", alpha=0.35, linewidth=0)
        bottom.plot(time_ns, logic, color="tab:green", linewidth=1)
    bottom.set_yticks([len(PHASES) - 1 - row + 0.35 for row in range(len(PHASES))])
    bottom.set_yticklabels([phase.upper() for phase in PHASES])
    bottom.set_ylim(-0.2, len(PHASES))
    bottom.axvline(hold_ns, color="gray", linestyle=":")
    bottom.set_xticks(np.arange(0, 16 * CYCLE * 1e9 + 1, 2 * CYCLE * 1e9))
    bottom.grid(axis="x", alpha=0.3)
    bottom.set_xlabel("time from RST (ns), 25 ns cycles")
    save(figure_handle, options.output)


def parser():
    result = arguments("Held output and phases over one frame", "frame.png")
    result.add_argument("--position", choices=sorted(POSITIONS), default="half",
                        help="position of the held sample, first frame that holds it")
    return result


if __name__ == "__main__":
    sys.exit(main(read, draw, parser()))
