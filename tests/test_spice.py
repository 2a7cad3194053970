from pathlib import Path

import numpy as np
import pytest

from simulation import spice

CASES = Path(__file__).parent / "cases"

RC_DECK = """* rc table
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 1meg
wrdata ac.txt v(out) vdb(out)
let corner = 1/(2*pi*1k*1n)
echo "corner_hz = $&corner"
.endc
.end
"""


# TABLES

def test_ngspice_table_with_complex_column(tmp_path):
    log = spice.run(RC_DECK, tmp_path, "rc")
    assert (tmp_path / "rc.log").read_text() == log
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()

    table = spice.read_table(tmp_path / "ac.txt")
    assert set(table) == {"frequency", "v(out)", "vdb(out)"}
    freq = table["frequency"]
    assert len(freq) == 31 and freq[0] == pytest.approx(1e3)

    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-9)
    assert np.iscomplexobj(table["v(out)"])
    assert np.allclose(table["v(out)"], expected, rtol=1e-6)
    assert np.allclose(table["vdb(out)"], 20 * np.log10(np.abs(expected)), atol=1e-6)

    assert spice.figures(log)["corner_hz"] == pytest.approx(1 / (2 * np.pi * 1e-6))


def test_written_table_pairs_columns():
    table = spice.read_table(CASES / "table_ac.txt")
    assert table["frequency"].tolist() == [1e3, 1e4]
    assert table["v(out)"].tolist() == [1 - 0.2j, 0.5 - 0.5j]
    assert not np.iscomplexobj(table["vdb(out)"])


def test_named_columns_must_be_there():
    assert set(spice.read_table(CASES / "table_ac.txt", ("frequency", "v(out)"))) >= {"frequency", "v(out)"}
    with pytest.raises(spice.SpiceError, match="no column 'i.vout.'"):
        spice.read_table(CASES / "table_ac.txt", ("frequency", "i(vout)"))


@pytest.mark.parametrize("name, message", [
    ("table_short_row.txt", "1 fields"),
    ("table_text_field.txt", "not a number"),
    ("table_nan.txt", "not finite"),
    ("table_header_only.txt", "no rows"),
    ("table_no_names.txt", "no names"),
    ("table_scale_repeated.txt", "apart from its pair"),
    ("no_such_table.txt", "cannot read"),
])
def test_bad_table_raises(name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_table(CASES / name)



def test_spectrum_reads():
    freq, density = spice.read_spectrum(CASES / "noise_spectrum.txt", 1.0, 100e3)
    assert freq[0] == 1.0 and freq[-1] == 1e5
    assert density[0] == pytest.approx(1e-11)


@pytest.mark.parametrize("case", [
    "noise_nan.txt", "noise_header_only.txt", "noise_narrow.txt", "noise_zero.txt",
    "noise_other_column.txt", "noise_falling.txt", "noise_text_field.txt", "noise_absent.txt",
])
def test_bad_spectrum_fails(case):
    with pytest.raises(spice.SpiceError):
        spice.read_spectrum(CASES / case, 1.0, 100e3)


# RUNS

def test_syntax_error_raises(tmp_path):
    deck = RC_DECK.replace("c1 out 0 1n", "c1 out 0 1n foo=")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


def test_failed_meas_raises(tmp_path):
    deck = RC_DECK.replace(".endc", "meas ac f_low when vdb(out)=-90\n.endc")
    with pytest.raises(spice.SpiceError, match="measure"):
        spice.run(deck, tmp_path)


def test_time_out_raises(tmp_path):
    deck = RC_DECK.replace("ac dec 10 1k 1meg", "tran 1p 1")
    with pytest.raises(spice.SpiceError, match="timed out"):
        spice.run(deck, tmp_path, timeout=1)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.run(RC_DECK, tmp_path)


@pytest.mark.parametrize("name, line", [
    ("log_meas_failed.log", "Error: measure  t50"),
    ("log_timestep.log", "doAnalyses: TRAN"),
])
def test_fatal_log_lines(name, line):
    with pytest.raises(spice.SpiceError, match=line):
        spice.check_log((CASES / name).read_text())


def test_clean_log_passes():
    spice.check_log((CASES / "log_clean.log").read_text())


# FIGURES

def test_figures_from_log():
    values = spice.figures((CASES / "log_figures.log").read_text())
    assert values == {"dc_gain_db": -0.13, "f3db": 4.98750e4, "vmax": 9.999546e-01, "rise": 2.197201e-06}


@pytest.mark.parametrize("name", ["log_nan.log", "log_empty_figure.log"])
def test_figures_reject_non_numbers(name):
    with pytest.raises(spice.SpiceError):
        spice.figures((CASES / name).read_text())


# OPERATING POINT WITHOUT TRANSIENT FALLBACK

def test_failed_operating_point_raises(tmp_path):
    deck = (CASES / "op_fails.sp").read_text()
    with pytest.raises(spice.SpiceError, match="operating point"):
        spice.run(deck, tmp_path)


def test_signoff_init_turns_fallback_off():
    import tomllib
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "hammer_pole.toml").read_text())
    assert "optran 1 1 1 0 0 0" in config["spice"]["init"]
    assert "optran 1 1 1 0 0 0" in spice.SPICEINIT
