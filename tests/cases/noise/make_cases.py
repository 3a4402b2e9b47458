"""Writes the noise test cases in this folder: python3 tests/cases/noise/make_cases.py"""

import pathlib

import numpy

FOLDER = pathlib.Path(__file__).resolve().parent
HEADER = "# written by tests/cases/noise/make_cases.py\n"


def sweep():
    return 10 ** numpy.linspace(6, 11, 101)


def wrdata(name, frequency, *densities):
    lines = [" ".join(f"{frequency[row]:.10e} {density[row]:.10e}" for density in densities)
             for row in range(frequency.size)]
    (FOLDER / name).write_text(HEADER + "\n".join(lines) + "\n")


def main():
    frequency = sweep()

    # 4 nV/rtHz flat: over a 40 ps window 0.4472 mV rms
    wrdata("slicer_white.txt", frequency, numpy.full(frequency.size, 4e-9))

    # output 10 nV/rtHz flat over 1 MHz to 100 GHz is 3.162 mV rms, referred with a gain of 5
    wrdata("stage_flat.txt", frequency, numpy.full(frequency.size, 1e-8), numpy.full(frequency.size, 2e-9))

    text = (FOLDER / "slicer_white.txt").read_text().splitlines()
    text[40] = text[40].replace("e-09", "e-O9")
    (FOLDER / "slicer_garbled.txt").write_text("\n".join(text) + "\n")
    (FOLDER / "slicer_truncated.txt").write_text("\n".join(text[:6]) + "\n")

    summary = "# noise and jitter from .noise runs (schematic) at corner {corner}, written by sigla.noise\n"
    summary = HEADER + summary
    (FOLDER / "summary_tt.txt").write_text(summary.format(corner="tt") + "slicer_noise_mv 0.55\nstrobe_jitter_ps 1.25\n")
    (FOLDER / "summary_garbled.txt").write_text(summary.format(corner="tt") + "slicer_noise_mv 0.55\nstrobe_jitter_ps one\n")
    (FOLDER / "summary_missing.txt").write_text(summary.format(corner="tt") + "slicer_noise_mv 0.55\n")
    (FOLDER / "summary_ss_hot.txt").write_text(summary.format(corner="ss_hot")
                                               + "slicer_noise_mv 0.61\nstrobe_jitter_ps 1.7\n")


if __name__ == "__main__":
    main()
