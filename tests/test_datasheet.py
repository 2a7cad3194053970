import importlib.util
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests") / "cases"


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load_script("datasheet")


def summaries(values="datasheet_values.csv", pending="datasheet_pending"):
    config = datasheet.load_config(CASES / "datasheet_config.toml", root=ROOT)
    rows = datasheet.read_values(ROOT / CASES / values)
    items = datasheet.read_pending(ROOT / CASES / pending)
    return {summary.row.name: summary for summary in datasheet.summarize(config, rows, items)}


# MIN, TYPICAL, MAX AND WORST

def test_least_typical_greatest():
    rows = summaries()
    cutoff = rows["cutoff_error"]
    assert (cutoff.least, cutoff.typical, cutoff.greatest) == (0.6, 0.6, 1.1)
    assert cutoff.worst.where == "slow_cold" and cutoff.met


def test_worst_of_each_kind_of_limit():
    rows = summaries()
    assert rows["attenuation"].worst.value == 28.1                   # lone min: the least
    assert rows["cutoff_error"].worst.value == 1.1                   # lone max: the greatest
    assert rows["dc_gain"].worst.value == -0.5                       # both: nearest a limit, not the greatest
    assert rows["held"].worst.where == "typical temp=85"


def test_worst_is_the_same_in_both_orders():
    forward = summaries()
    backward = summaries("datasheet_values_reversed.csv")
    for name, summary in forward.items():
        other = backward[name]
        assert (summary.least, summary.typical, summary.greatest) == (other.least, other.typical, other.greatest)
        assert (summary.worst and summary.worst.where) == (other.worst and other.worst.where)


def test_conditions_samples_and_statistics():
    rows = summaries()
    assert rows["held"].typical == 2.6                               # worst of the typical corner's temperatures
    spread = rows["shape_spread"]
    assert spread.typical == pytest.approx(0.2) and spread.worst.where == "typical sample 2"
    assert rows["offset"].typical == 0.15 and rows["offset"].worst.where == "typical, sigma of 3 samples"


def test_missed_limit_is_not_met():
    config = datasheet.load_config(CASES / "datasheet_config.toml", root=ROOT)
    row = config.rows["attenuation"]
    assert datasheet.margin(row, 25.9) < 0 < datasheet.margin(row, 26.1)


def test_source_of_each_row():
    rows = summaries()
    assert rows["cutoff_error"].source == "filter, integrator_1 extracted"
    assert rows["attenuation"].source == "filter, integrator_1 extracted"
    assert rows["window_error"].source == "schematic"
    assert rows["agreement"].source == "model"


def test_source_names_every_leaf_at_once_only_when_all_are_drawn():
    every = list(datasheet.FILTER_LEAVES)
    assert datasheet.filter_source(every) == "filter, every leaf extracted"
    assert datasheet.filter_source(list(reversed(every))) == "filter, every leaf extracted"
    assert datasheet.filter_source(every[1:]) == f"filter, {', '.join(every[1:])} extracted"
    assert datasheet.filter_source([]) == "filter, schematic"
    assert datasheet.filter_source(["hammer_pole"]) == "macro extracted"


def test_row_that_fails_off_the_corners_says_so_only_when_met():
    held = summaries()["held"]
    stretch = replace(held, row=replace(held.row, name="cutoff_held_stretch", stretch=True))
    assert datasheet.status(stretch) == ("met (stretch) at the three sign-off corners, "
                                         "fails at 85 C with typical transistors at 3.6 V")
    assert datasheet.status(replace(stretch, met=False)) == "not met (stretch)"
    assert datasheet.status(held) == "met"


# PENDING ROWS

def test_pending_row_without_value_is_listed_as_not_met():
    agreement = summaries()["agreement"]
    assert agreement.values == [] and agreement.met is None
    assert agreement.pending == "the model is not built yet"
    assert datasheet.status(agreement).startswith("not yet met")


def test_row_without_value_fails_unless_pending():
    with pytest.raises(datasheet.DatasheetError, match="agreement"):
        summaries(pending="datasheet_pending_without_row")


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("case, message", [
    ("datasheet_missing_row.csv", "cutoff_error"),
    ("datasheet_missing_corner.csv", "fast_hot"),
    ("datasheet_missing_condition.csv", "slow_cold"),
    ("datasheet_missing_sample.csv", "samples"),
    ("datasheet_garbled.csv", "not a number"),
    ("datasheet_nan.csv", "not finite"),
    ("datasheet_unit.csv", "'V'"),
    ("datasheet_short_line.csv", "4 fields"),
    ("datasheet_stray_row.csv", "stray_row"),
])
def test_bad_values_fail(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        summaries(case)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run the sign-off first"):
        datasheet.read_values(tmp_path / "values.csv")


def test_script_exits_non_zero_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(SystemExit) as exit_:
        datasheet.main(["--output", "datasheet.md"])
    assert exit_.value.code != 0 and "cannot read" in str(exit_.value.code)


# PLOT INPUTS

plots = load_script("plots")


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_thd_spectrum_levels(tmp_path):
    (tmp_path / "thd" / "slow_cold").mkdir(parents=True)
    time = np.arange(0, 500e-6, 0.1e-6)
    signal = 2e-6 * np.sin(2 * np.pi * 10e3 * time) + 2e-8 * np.sin(2 * np.pi * 30e3 * time)
    write_table(tmp_path / "thd" / "slow_cold" / "thd.txt", ["time", "i(vout)"], [time, signal])

    harmonics, level_db, thd_db = plots.thd_spectrum(tmp_path)
    assert level_db[0] == pytest.approx(0)
    assert level_db[2] == pytest.approx(-40, abs=0.01)              # third harmonic at 1 %
    assert level_db[1] < -100
    assert thd_db == pytest.approx(-40, abs=0.01)


def test_thd_spectrum_without_record_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="thd.txt"):
        plots.thd_spectrum(tmp_path)


def test_offsets_need_every_sample(tmp_path):
    for number, value in enumerate([0.1, -0.2, 0.3], 1):
        folder = tmp_path / f"typical_sample_{number}"
        folder.mkdir()
        (folder / "run.log").write_text(f"iout_ua = {value}\niref_ua = 4.8\n")
    assert list(plots.offsets(tmp_path, samples=3)) == [0.1, -0.2, 0.3]

    (tmp_path / "typical_sample_2" / "run.log").write_text("iref_ua = 4.8\n")
    with pytest.raises(plots.PlotError, match="iout_ua"):
        plots.offsets(tmp_path, samples=3)
    with pytest.raises(plots.PlotError, match="not 1 to 4"):
        plots.offsets(tmp_path, samples=4)


def test_trimmed_responses_need_the_picked_code(tmp_path):
    for corner in plots.CORNERS:
        folder = tmp_path / "trim" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("f_mid_khz = 46.8\ncode = 13\n")
        write_table(folder / "ac_outputs_code16_27C.txt", ["frequency", "gain_db"], [[1e2, 1e3], [0.0, 0.0]])
    with pytest.raises(plots.PlotError, match="ac_outputs_code13_27C.txt"):
        plots.trimmed_responses(tmp_path)


def test_output_responses_need_every_output_and_the_fine_sweep(tmp_path):
    folder = tmp_path / "trim" / "typical"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("code = 12\n")
    columns = ["frequency", "gain_db", "bp_db", "br_db", "hp_db"]
    write_table(folder / "ac_outputs_code12_27C.txt", columns[:-1], [[1e2, 1e3], [0.0, 0.0], [-3.0, -1.0], [0.0, -9.0]])
    with pytest.raises(plots.PlotError, match="hp_db"):
        plots.output_responses(tmp_path)
    write_table(folder / "ac_outputs_code12_27C.txt", columns, [[1e2, 1e3], [0.0, 0.0], [-3.0, -1.0], [0.0, -9.0], [-60.0, -40.0]])
    with pytest.raises(plots.PlotError, match="_fine.txt"):
        plots.output_responses(tmp_path)
    write_table(folder / "ac_outputs_code12_27C_fine.txt", ["frequency", "br_fine_db"], [[4e2, 5e2], [-30.0, -40.0]])
    code, curves = plots.output_responses(tmp_path)
    assert code == 12
    assert list(curves["band-reject"][0]) == [1e2, 4e2, 5e2, 1e3]
    assert list(curves["band-reject"][1]) == [0.0, -30.0, -40.0, -9.0]
    assert list(curves["high-pass"][1]) == [-60.0, -40.0]


def test_model_cutoffs_from_the_records():
    cutoffs = plots.model_cutoffs(ROOT / CASES / "datasheet_model_records.md")
    code, transistors, model = cutoffs["slow_cold"][4]
    assert code == 4
    assert transistors == pytest.approx(36.5 * 43 / 31, abs=1e-3)
    assert model == pytest.approx(transistors * 1.01, abs=2e-3)
    assert cutoffs["fast_hot"][0, 1] > cutoffs["typical"][0, 1] > cutoffs["slow_cold"][0, 1]


@pytest.mark.parametrize("case, message", [
    ("datasheet_model_records_missing_code.md", "not 0 to 31"),
    ("datasheet_model_records_garbled.md", "not numbers"),
    ("datasheet_values.csv", "0 tables"),
])
def test_bad_model_records_fail(case, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.model_cutoffs(ROOT / CASES / case)


def test_output_noise_needs_every_corner(tmp_path):
    frequency = np.logspace(0, 5, 11)
    for corner in plots.CORNERS[:2]:
        (tmp_path / "noise" / corner).mkdir(parents=True)
        write_table(tmp_path / "noise" / corner / "output_noise.txt", ["frequency", "total"],
                    [frequency, np.full(11, 2e-13)])
    with pytest.raises(plots.PlotError, match="fast_hot"):
        plots.output_noise(tmp_path)

    (tmp_path / "noise" / "fast_hot").mkdir()
    write_table(tmp_path / "noise" / "fast_hot" / "output_noise.txt", ["frequency", "total"],
                [frequency, np.zeros(11)])
    with pytest.raises(plots.PlotError, match="positive"):
        plots.output_noise(tmp_path)


# TRIM PICKS

def write_trim_logs(folder, picks):
    for corner, (f_mid_khz, code) in picks.items():
        (folder / "trim" / corner).mkdir(parents=True)
        (folder / "trim" / corner / "command.log").write_text(
            f"f_mid_khz = {f_mid_khz}\ncode = {code}\nf_trimmed_khz = 50.3\nerror_pct = 0.6\nspare_codes = 4\n")


def test_trim_picks_follow_the_testers_law(tmp_path):
    corners = [{"name": "typical"}, {"name": "slow_cold"}, {"name": "fast_hot"}]
    write_trim_logs(tmp_path, {"typical": (46.8329, 13), "slow_cold": (36.0, 4), "fast_hot": (61.6, 26)})
    picks, parasitic_units = datasheet.trim_picks(tmp_path, corners)
    assert [figures["code"] for _, figures in picks] == [13, 4, 26]


def test_trim_pick_off_the_law_fails(tmp_path):
    write_trim_logs(tmp_path, {"typical": (46.8329, 14)})
    with pytest.raises(datasheet.DatasheetError, match="tester's law gives 13"):
        datasheet.trim_picks(tmp_path, [{"name": "typical"}])


def test_trim_log_without_code_fails(tmp_path):
    (tmp_path / "trim" / "typical").mkdir(parents=True)
    (tmp_path / "trim" / "typical" / "command.log").write_text("f_mid_khz = 46.8\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks code"):
        datasheet.trim_picks(tmp_path, [{"name": "typical"}])


# SUPPLY REJECTION

def write_transfer(path, frequency, transfer):
    rows = "".join(f" {f:.10e}  {t.real:.10e}  {t.imag:.10e}\n" for f, t in zip(frequency, transfer))
    path.write_text(" frequency  supply_transfer  supply_transfer\n" + rows)


def test_supply_rejection_of_each_corner(tmp_path):
    frequency = np.logspace(1, 7, 61)
    for scale, corner in zip([1, 2, 4], plots.CORNERS):
        (tmp_path / "psrr" / corner).mkdir(parents=True)
        write_transfer(tmp_path / "psrr" / corner / "psrr.txt", frequency, np.full(61, scale * 1e-7 + 0j))
    curves = plots.supply_rejection(tmp_path)
    assert curves["typical"][1] == pytest.approx(np.full(61, 66.0206), abs=1e-4)
    assert curves["slow_cold"][1][0] == pytest.approx(66.0206 - 6.0206, abs=1e-4)
    assert curves["fast_hot"][1][-1] == pytest.approx(66.0206 - 12.0412, abs=1e-4)


def test_supply_rejection_needs_every_corner_and_the_whole_sweep(tmp_path):
    frequency = np.logspace(1, 7, 61)
    for corner in plots.CORNERS[:2]:
        (tmp_path / "psrr" / corner).mkdir(parents=True)
        write_transfer(tmp_path / "psrr" / corner / "psrr.txt", frequency, np.full(61, 1e-7 + 0j))
    with pytest.raises(plots.PlotError, match="fast_hot"):
        plots.supply_rejection(tmp_path)

    (tmp_path / "psrr" / "fast_hot").mkdir()
    write_transfer(tmp_path / "psrr" / "fast_hot" / "psrr.txt", frequency[:50], np.full(50, 1e-7 + 0j))
    with pytest.raises(plots.PlotError, match="not 10 to 1e\\+07 Hz"):
        plots.supply_rejection(tmp_path)

    write_transfer(tmp_path / "psrr" / "fast_hot" / "psrr.txt", frequency, np.zeros(61, dtype=complex))
    with pytest.raises(plots.PlotError, match="zero"):
        plots.supply_rejection(tmp_path)


def write_psrr_logs(folder, corners, leave_out=None):
    figures = {"psrr_1k_db": 85.6, "psrr_10k_db": 65.4, "psrr_db": 48.4, "psrr_worst_khz": 50.0,
               "psrr_100k_db": 51.7, "psrr_1meg_db": 38.9, "psrr_10meg_db": 49.0}
    for corner in corners:
        (folder / "psrr" / corner).mkdir(parents=True)
        text = "".join(f"{name} = {value}\n" for name, value in figures.items() if name != leave_out)
        (folder / "psrr" / corner / "post.log").write_text(text)


def test_supply_rejection_spots_of_each_corner(tmp_path):
    write_psrr_logs(tmp_path, ["typical", "slow_cold"])
    spots = datasheet.supply_rejection_spots(tmp_path, [{"name": "typical"}, {"name": "slow_cold"}])
    assert [corner for corner, _ in spots] == ["typical", "slow_cold"]
    assert spots[1][1]["psrr_db"] == 48.4 and spots[1][1]["psrr_worst_khz"] == 50.0


def test_supply_rejection_spots_need_every_figure_and_corner(tmp_path):
    write_psrr_logs(tmp_path, ["typical"], leave_out="psrr_worst_khz")
    with pytest.raises(datasheet.DatasheetError, match="lacks psrr_worst_khz"):
        datasheet.supply_rejection_spots(tmp_path, [{"name": "typical"}])
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.supply_rejection_spots(tmp_path, [{"name": "fast_hot"}])

    (tmp_path / "psrr" / "typical" / "post.log").write_text("psrr_db = nan\n")
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        datasheet.supply_rejection_spots(tmp_path, [{"name": "typical"}])


# SOURCE AND POWER-UP FIGURES

def test_post_spots_read_the_source_bench_and_need_every_figure(tmp_path):
    folder = tmp_path / "source" / "typical"
    folder.mkdir(parents=True)
    folder.joinpath("post.log").write_text(
        "cutoff_2p_khz = 45.7\ncutoff_50p_khz = 45.8\ncutoff_100p_khz = 45.6\n"
        "source_shift_pct = 0.22\nsource_shift_100p_pct = 0.12\n")
    (corner, figures), = datasheet.post_spots(tmp_path, "source", [{"name": "typical"}], datasheet.SOURCE_FIGURES)
    assert corner == "typical" and figures["source_shift_pct"] == 0.22 and figures["cutoff_100p_khz"] == 45.6
    with pytest.raises(datasheet.DatasheetError, match="lacks startup_peak_ua"):
        datasheet.post_spots(tmp_path, "source", [{"name": "typical"}], ["startup_peak_ua"])
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.post_spots(tmp_path, "powerup", [{"name": "typical"}], datasheet.POWERUP_FIGURES)


def test_bench_named_like_a_drawn_cell_reads_its_deck_and_an_area_reads_the_layout():
    import dataclasses
    config = datasheet.load_config(CASES / "datasheet_config.toml", root=ROOT)
    row = config.rows["window_error"]
    benches = dict(config.benches, integrator_1={"deck": "tests/cases/datasheet_filter.sp"})
    named = dataclasses.replace(config, benches=benches)
    assert datasheet.source(named, dataclasses.replace(row, figure="integrator_1.phase_deg")) == \
        "filter, integrator_1 extracted"
    assert datasheet.source(config, dataclasses.replace(row, figure="integrator_1.area_um2")) == \
        "integrator_1 layout"


# MACRO ABSTRACT AND ITS TRIM

def macro_pins(lef="datasheet_macro.lef", schematic="datasheet_macro.spice"):
    macro = datasheet.read_lef(ROOT / CASES / lef)
    return macro, datasheet.pin_map(macro, datasheet.schematic_ports(ROOT / CASES / schematic))


def test_pin_on_each_edge_in_the_schematics_order():
    macro, rows = macro_pins()
    assert (macro.width, macro.height) == (100, 50) and macro.area_mm2 == pytest.approx(0.005)
    assert [(row.name, row.side, row.start, row.end) for row in rows] == [
        ("vss", "bottom", 70, 71.5), ("vin", "left", 10, 12), ("vdd", "top", 40, 42), ("vout", "right", 30, 33.5)]
    assert [(row.direction, row.use, row.layers) for row in rows] == [
        ("inout", "ground", "met4"), ("input", "signal", "met3"), ("inout", "power", "met3"), ("output", "signal", "met4")]


def test_pin_map_is_the_same_from_a_lef_in_the_other_order():
    assert macro_pins("datasheet_macro_reversed.lef")[1] == macro_pins()[1]
    macro, _ = macro_pins()
    reordered = datasheet.pin_map(macro, ["vout", "vdd", "vin", "vss"])
    assert [row.name for row in reordered] == ["vout", "vdd", "vin", "vss"]


@pytest.mark.parametrize("case, message", [
    ("datasheet_macro_off_boundary.lef", "vout on met4 touches no edge"),
    ("datasheet_macro_missing_pin.lef", "lacks pin vss"),
    ("datasheet_macro_garbled.lef", "not a number"),
])
def test_bad_lef_fails(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        macro_pins(case)


def test_missing_lef_and_stray_pin_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read the LEF"):
        datasheet.read_lef(tmp_path / "hammer_pole.lef")
    macro, _ = macro_pins()
    with pytest.raises(datasheet.DatasheetError, match="vdd is no port"):
        datasheet.pin_map(macro, ["vss", "vin", "vout"])


def test_pin_in_a_corner_or_outside_has_no_edge():
    assert datasheet.pin_side(("met3", 0, 0, 1, 1), 100, 50) == (None, "touches the left and the bottom edges at once")
    assert datasheet.pin_side(("met3", 99, 20, 101, 21), 100, 50) == (None, "lies outside the boundary")


def test_floor_plan_text_must_match_the_lef():
    row = datasheet.PinRow("iout", "output", "signal", "left", "met3", 294.05, 294.55)
    datasheet.check_floor_plan([row])
    with pytest.raises(datasheet.DatasheetError, match="iout on the left edge, the LEF on the right"):
        datasheet.check_floor_plan([datasheet.PinRow("iout", "output", "signal", "right", "met3", 1, 2)])
    with pytest.raises(datasheet.DatasheetError, match="vss is not placed"):
        datasheet.check_floor_plan(macro_pins()[1])


MACRO_CORNERS = [{"name": "typical"}, {"name": "slow_cold"}, {"name": "fast_hot"}]


def test_macro_trim_of_each_corner():
    picks, _ = datasheet.trim_picks(ROOT / CASES / "datasheet_macro_run" / "spec", MACRO_CORNERS)
    assert [(corner, figures["code"], figures["spare_codes"]) for corner, figures in picks] == [
        ("typical", 13, 13), ("slow_cold", 5, 5), ("fast_hot", 26, 5)]
    assert picks[0][1]["error_pct"] == 1.0496 and picks[2][1]["f_trimmed_khz"] == 50.0901


@pytest.mark.parametrize("corner, message", [
    ("typical", "cannot parse figure line"),
    ("slow_cold", "lacks spare_codes"),
    ("fast_hot", "cannot read"),
])
def test_garbled_or_missing_macro_trim_log_fails(corner, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.trim_picks(ROOT / CASES / "datasheet_macro_run_garbled" / "spec", [{"name": corner}])


def test_macro_section_tables():
    import types
    macro, rows = macro_pins()
    picks, _ = datasheet.trim_picks(ROOT / CASES / "datasheet_macro_run" / "spec", MACRO_CORNERS)
    text = datasheet.macro_section(types.SimpleNamespace(name="toy_macro"), macro, rows, picks)
    assert "of 100 × 50 um (0.005 mm2)" in text
    assert "| vout | output | signal | right | met4 | 30.00 to 33.50 |" in text
    assert text.index("| vss |") < text.index("| vin |") < text.index("| vdd |") < text.index("| vout |")
    assert "| slow_cold | 36.7 | 5 | 49.97 | 0.06 | 5 |" in text
    assert "configuration toy_macro ran the trim bench" in text
