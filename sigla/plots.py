"""Plots for the datasheet: python3 -m sigla.plots eye RUN_FOLDER OUT.png"""

import json
import pathlib
import sys

import numpy

from sigla import lane, measure, spice


def eye_plot(folder, out):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = pathlib.Path(folder)
    record = json.loads((folder / "lane.json").read_text())
    time, wave = spice.read_wrdata(folder / "lane.txt", lane.WAVES)
    ui = record["ui"]
    bits = numpy.array(record["sent"])
    height, width, best, shift = measure.eye(time, wave["dq"], bits, ui, record["first_bit"], record["vref_v"])

    # centre the plot between the mean crossings of VREF
    rising = measure.rising_edges(time, wave["dq"], record["vref_v"])
    falling = measure.rising_edges(time, -wave["dq"], -record["vref_v"])
    crossings = numpy.concatenate([rising, falling])
    phase = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * (crossings - best) / ui))) / (2 * numpy.pi) * ui
    best = best + phase + ui / 2

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    offsets = numpy.linspace(-ui, ui, 201)
    for index in range(bits.size - shift - 2):
        centre = best + index * ui
        if centre + ui > time[-1]:
            break
        axes.plot(offsets * 1e12, numpy.interp(centre + offsets, time, wave["dq"]), color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.axhline(record["vref_v"], color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from mid-eye (ps)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(f"DQ at the slicer input, transistor lane (schematic), {record['corner']}\n"
                   f"{height * 1e3:.0f} mV, {width / ui:.2f} UI over {index} UI", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "eye":
        sys.exit(__doc__)
    eye_plot(sys.argv[2], sys.argv[3])
