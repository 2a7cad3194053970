#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from simulation import measure, spice

SPEC = ROOT / "build" / "signoff" / "hammer_pole" / "spec"
OFFSET_300 = ROOT / "build" / "signoff" / "hammer_pole.sim.offset" / "spec" / "offset"
MODEL_RECORDS = ROOT / "doc" / "model_records.md"
NOISE_TABLE = "output_noise.txt"  # frequency and total (A/rtHz), in each run folder of the noise bench
PSRR_TABLE = "psrr.txt"           # frequency and supply_transfer (A/V, complex), in each run folder of the psrr bench
PLOTS = ROOT / "doc" / "plots"

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
TARGET_HZ = 50e3
THD_CORNER = "slow_cold"
THD_TONE_HZ = 10e3
THD_PERIODS = 3           # as the THD row reads them
OFFSET_SAMPLES = 300
DPI = 100
SIZE = (6.4, 4.0)

TRANSISTOR_PLOTS = ["trimmed_response.png", "outputs.png", "thd_spectrum.png", "offset_histogram.png", "supply_rejection.png"]
MODEL_PLOTS = ["cutoff_against_code.png", "output_noise.png"]
LAYOUT_PLOTS = ["integrator_1_layout.png", "integrator_2_layout.png", "integrator_3_layout.png",
                "moccii_input_layout.png", "bias_layout.png", "agnd_layout.png"]


class PlotError(Exception):
    pass


def _figures(path):
    """name = number lines of a run's log."""
    try:
        return spice.figures(Path(path).read_text(errors="replace"))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    except spice.SpiceError as error:
        raise PlotError(f"{path}: {error}") from None


def _table(path, columns):
    try:
        return spice.read_table(path, columns)
    except spice.SpiceError as error:
        raise PlotError(str(error)) from None


def _save(figure, name):
    import matplotlib.pyplot as plt

    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=SIZE)


# TRIMMED RESPONSES

def trimmed_responses(spec=SPEC):
    """Each corner's ac response at its picked code, as the trim bench left it."""
    responses = {}
    for corner in CORNERS:
        folder = Path(spec) / "trim" / corner
        figures = _figures(folder / "command.log")
        if "code" not in figures:
            raise PlotError(f"{folder / 'command.log'} prints no code")
        code = int(figures["code"])
        table = _table(folder / f"ac_outputs_code{code}_27C.txt", ["frequency", "gain_db"])
        responses[corner] = (code, table["frequency"], table["gain_db"])
    return responses


def plot_trimmed_responses(spec=SPEC):
    responses = trimmed_responses(spec)
    figure, axes = _figure()
    for corner, (code, frequency, gain_db) in responses.items():
        axes.semilogx(frequency, gain_db, color=COLOURS[corner], label=f"{corner}, code {code}")

    frequency = np.logspace(2, 8, 600)
    axes.semilogx(frequency, measure.butterworth_db(frequency, TARGET_HZ), "k--", linewidth=1,
                  label="ideal, 50 kHz")
    axes.set_xlim(1e2, 1e8)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("current gain (dB)")
    axes.set_title("Trimmed response, 27 C")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return _save(figure, "trimmed_response.png")


# FOUR OUTPUTS

OUTPUT_COLUMNS = {"low-pass": "gain_db", "band-pass": "bp_db", "band-reject": "br_db", "high-pass": "hp_db"}


def output_responses(spec=SPEC, corner="typical"):
    """Every output's ac response at the corner's picked code, the band-reject's with its fine sweep."""
    folder = Path(spec) / "trim" / corner
    figures = _figures(folder / "command.log")
    if "code" not in figures:
        raise PlotError(f"{folder / 'command.log'} prints no code")
    code = int(figures["code"])
    name = f"ac_outputs_code{code}_27C"
    table = _table(folder / f"{name}.txt", ["frequency"] + list(OUTPUT_COLUMNS.values()))
    fine = _table(folder / f"{name}_fine.txt", ["frequency", "br_fine_db"])
    curves = {output: (table["frequency"], table[column]) for output, column in OUTPUT_COLUMNS.items()}
    curves["band-reject"] = measure.merged_curve(curves["band-reject"], (fine["frequency"], fine["br_fine_db"]))
    return code, curves


def plot_outputs(spec=SPEC):
    code, curves = output_responses(spec)
    figure, axes = _figure()
    for output, (frequency, gain_db) in curves.items():
        axes.semilogx(frequency, gain_db, label=output)
    axes.set_xlim(1e2, 1e8)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("current gain (dB)")
    axes.set_title(f"The four outputs at typical, code {code}, 27 C")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return _save(figure, "outputs.png")


# THD SPECTRUM

def thd_spectrum(spec=SPEC):
    """Harmonic levels against the fundamental over the periods that the THD row reads."""
    path = Path(spec) / "thd" / THD_CORNER / "thd.txt"
    table = _table(path, ["time", "i(vout)"])
    try:
        record, periods = measure._last_periods(table["time"], table["i(vout)"], THD_TONE_HZ, THD_PERIODS)
        thd_db = measure.thd_db(table["time"], table["i(vout)"], THD_TONE_HZ, THD_PERIODS)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None

    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    harmonics = np.arange(1, 11)  # THD sums 2 to 10
    level_db = 10 * np.log10(power[periods * harmonics] / power[periods])
    return harmonics, level_db, thd_db


def plot_thd_spectrum(spec=SPEC):
    harmonics, level_db, thd_db = thd_spectrum(spec)
    figure, axes = _figure()
    floor = min(-160.0, float(np.floor(level_db.min() / 10) * 10))
    axes.vlines(harmonics * THD_TONE_HZ / 1e3, floor, level_db, color="tab:blue")
    axes.plot(harmonics * THD_TONE_HZ / 1e3, level_db, "o", color="tab:blue", markersize=4)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level against the fundamental (dBc)")
    axes.set_title(f"Output spectrum, 10 kHz at 2 uA peak, {THD_CORNER}: THD {thd_db:.1f} dB")
    axes.grid(True, linewidth=0.3)
    return _save(figure, "thd_spectrum.png")


# OFFSET HISTOGRAM

def offsets(folder=OFFSET_300, samples=OFFSET_SAMPLES):
    """iout_ua of every sample of the 300-sample offset run."""
    folder = Path(folder)
    names = sorted(path.name for path in folder.glob("typical_sample_*")) if folder.is_dir() else []
    numbers = sorted(int(name.rsplit("_", 1)[1]) for name in names)
    if numbers != list(range(1, samples + 1)):
        raise PlotError(f"{folder} holds {len(numbers)} samples, not 1 to {samples}; run make offset-300")

    values = []
    for number in numbers:
        log = folder / f"typical_sample_{number}" / "run.log"
        figures = _figures(log)
        if "iout_ua" not in figures:
            raise PlotError(f"{log} prints no iout_ua")
        values.append(figures["iout_ua"])
    return np.array(values)


def plot_offset_histogram(folder=OFFSET_300):
    values = offsets(folder)
    sigma = float(np.std(values, ddof=1))
    figure, axes = _figure()
    axes.hist(values, bins=30, color="tab:blue", edgecolor="white")
    axes.set_xlabel("output offset current (uA)")
    axes.set_ylabel("samples")
    axes.set_title(f"Output offset, {len(values)} mismatch samples at typical: "
                   f"mean {values.mean():.3f} uA, sigma {sigma:.3f} uA")
    axes.title.set_fontsize(9)
    axes.grid(True, linewidth=0.3)
    return _save(figure, "offset_histogram.png")


# SUPPLY REJECTION

PSRR_SPAN_HZ = (10, 10e6)


def supply_rejection(spec=SPEC):
    """Rejection (dB) against frequency at each corner, from the psrr bench's run folders."""
    curves = {}
    for corner in CORNERS:
        path = Path(spec) / "psrr" / corner / PSRR_TABLE
        table = _table(path, ["frequency", "supply_transfer"])
        try:
            frequency, rejection = measure.supply_rejection_curve_db(table["frequency"], table["supply_transfer"])
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from None
        if frequency[0] > PSRR_SPAN_HZ[0] or frequency[-1] < PSRR_SPAN_HZ[1]:
            raise PlotError(f"{path}: the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                            f"not {PSRR_SPAN_HZ[0]:g} to {PSRR_SPAN_HZ[1]:g} Hz")
        curves[corner] = (frequency, rejection)
    return curves


def plot_supply_rejection(spec=SPEC):
    curves = supply_rejection(spec)
    figure, axes = _figure()
    low, high = measure.SUPPLY_BAND_HZ
    axes.axvspan(low, high, color="0.93", label=f"row's band, {low:g} Hz to {high / 1e3:g} kHz")
    for corner, (frequency, rejection) in curves.items():
        axes.semilogx(frequency, rejection, color=COLOURS[corner], label=corner)
    axes.set_xlim(*PSRR_SPAN_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title(f"Supply rejection at mid-code: {measure.FULL_SCALE_A * 1e6:g} uA against the output "
                   f"from {measure.RIPPLE_V * 1e3:g} mV on avdd")
    axes.title.set_fontsize(9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return _save(figure, "supply_rejection.png")


# MODEL

def _markdown_tables(text):
    """(header, rows) of every pipe table in a markdown text."""
    tables = []
    lines = text.splitlines()
    i = 0
    while i + 1 < len(lines):
        if lines[i].startswith("|") and re.match(r"^\|(\s*:?-+:?\s*\|)+\s*$", lines[i + 1]):
            header = [cell.strip() for cell in lines[i].strip().strip("|").split("|")]
            rows = []
            i += 2
            while i < len(lines) and lines[i].startswith("|"):
                rows.append([cell.strip() for cell in lines[i].strip().strip("|").split("|")])
                i += 1
            tables.append((header, rows))
        else:
            i += 1
    return tables


def model_cutoffs(path=MODEL_RECORDS, codes=32):
    """Cutoff (kHz) of every code at 27 C, transistors and model, from the records' table by code."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    names = [f"{corner} transistors (kHz)" for corner in CORNERS]
    found = [(header, rows) for header, rows in _markdown_tables(text)
             if header[0] == "code" and all(name in header for name in names)]
    if len(found) != 1:
        raise PlotError(f"{path} holds {len(found)} tables of cutoff against code with "
                        f"{', '.join(names)}, not one")
    header, rows = found[0]

    cutoffs = {}
    for corner, name in zip(CORNERS, names):
        column = header.index(name)
        if column + 1 >= len(header) or header[column + 1] != "model (kHz)":
            raise PlotError(f"{path}: the column after {name!r} is not 'model (kHz)'")
        table = []
        for row in rows:
            if len(row) != len(header):
                raise PlotError(f"{path}: row {row[0]!r} has {len(row)} cells, the header {len(header)}")
            try:
                table.append((int(row[0]), float(row[column]), float(row[column + 1])))
            except ValueError:
                raise PlotError(f"{path}: row {row[0]!r} of {corner} is not numbers") from None
        table.sort()
        if [code for code, _, _ in table] != list(range(codes)):
            raise PlotError(f"{path}: the codes of {corner} are not 0 to {codes - 1}")
        if not all(np.isfinite(value) and value > 0 for _, transistors, model in table for value in (transistors, model)):
            raise PlotError(f"{path}: a cutoff of {corner} is not positive and finite")
        cutoffs[corner] = np.array(table)
    return cutoffs


def plot_cutoff_against_code(path=MODEL_RECORDS):
    cutoffs = model_cutoffs(path)
    figure, axes = _figure()
    for corner, table in cutoffs.items():
        axes.plot(table[:, 0], table[:, 2], color=COLOURS[corner], label=f"{corner}, model")
        axes.plot(table[:, 0], table[:, 1], "o", color=COLOURS[corner], markersize=3,
                  label=f"{corner}, transistors")
    axes.axhspan(TARGET_HZ / 1e3 * 0.97, TARGET_HZ / 1e3 * 1.03, color="0.85", label="50 kHz ± 3 %")
    axes.set_xlabel("code")
    axes.set_ylabel("cutoff (kHz)")
    axes.set_title("Cutoff against code, 27 C")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    return _save(figure, "cutoff_against_code.png")


def output_noise(spec=SPEC):
    """Output noise density (A/rtHz) of the model at each corner, from the noise bench's run folders."""
    densities = {}
    for corner in CORNERS:
        path = Path(spec) / "noise" / corner / NOISE_TABLE
        table = _table(path, ["frequency", "total"])
        if np.iscomplexobj(table["total"]) or not np.all(table["total"] > 0):
            raise PlotError(f"{path}: the total density must be real and positive")
        densities[corner] = (table["frequency"], table["total"])
    return densities


def plot_output_noise(spec=SPEC):
    densities = output_noise(spec)
    figure, axes = _figure()
    for corner, (frequency, density) in densities.items():
        axes.loglog(frequency, density * 1e12, color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (pA/rtHz)")
    axes.set_title("Output noise current density, model")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return _save(figure, "output_noise.png")


def model_plots(spec=SPEC):
    """The model's plots whose records exist."""
    present = []
    if MODEL_RECORDS.is_file():
        present.append(("cutoff_against_code.png", plot_cutoff_against_code))
    if (Path(spec) / "noise").is_dir():
        present.append(("output_noise.png", plot_output_noise))
    return present


# MAIN

def main(argv=None):
    argparse.ArgumentParser(description="Write the datasheet's plots into doc/plots.").parse_args(argv)
    makers = [plot_trimmed_responses, plot_outputs, plot_thd_spectrum, plot_offset_histogram, plot_supply_rejection]
    present = model_plots()
    makers += [maker for _, maker in present]
    try:
        for maker in makers:
            path = maker()
            print(f"plots: wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1e3:.0f} kB)")
    except PlotError as error:
        sys.exit(f"plots: {error}")

    # a model plot without its records goes only once every other plot was written
    for name in MODEL_PLOTS:
        if name not in [plot for plot, _ in present]:
            (PLOTS / name).unlink(missing_ok=True)
            print(f"plots: the model's records for {name} do not exist yet, so it is left out")


if __name__ == "__main__":
    main()
