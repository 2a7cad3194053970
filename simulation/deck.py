"""Whole-filter decks for the command benches, built on the sign-off header and netlist."""
import os
import re
from pathlib import Path

from model import trim
from simulation import measure, spice

TARGET_HZ = 50e3
MID_CODE = 16
TRIM_TEMP = 27

ROOT = Path(__file__).resolve().parent.parent
# The sign-off netlist holds the cells that a bench names and the cells below them, so every other cell comes
# from the sources, unless the netlist already defines it.
OTHER_CELLS = ["cells/res_50k.spice", "cells/bias.spice", "cells/agnd.spice", "cells/moccii.spice", "cells/moccii_input.spice",
               "cells/moccii_feedback.spice", "cells/moccii_tap.spice", "cells/moccii_lowpass.spice",
               "cells/integrator_2.spice", "cells/integrator_3.spice",
               "cells/hammer_pole.spice", "benches/frontend.spice"]
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# ESTIMATED WIRE LOADS
# They stand for the top-level wiring where the filter comes from its schematic. A netlist that defines
# hammer_pole itself is the extracted macro, which holds its own wiring, so it gets none.
WIRE_LOADS = "benches/wire_loads.spice"
WIRES = "xwires xdut.sum xdut.node1 xdut.node2 xdut.node3 iin iout iout_bp iout_br iout_hp analog_ground 0 wire_loads"

# Each output into its own ADC input, as every filter bench reads them (a template line of its own)
ADC_INPUTS = """vout iout adc 0
xadc adc analog_ground avdd_adc 0 adc_input
vout_bp iout_bp adc_bp 0
xadc_bp adc_bp analog_ground avdd_adc 0 adc_input tie={tie_others}
vout_br iout_br adc_br 0
xadc_br adc_br analog_ground avdd_adc 0 adc_input tie={tie_others}
vout_hp iout_hp adc_hp 0
xadc_hp adc_hp analog_ground avdd_adc 0 adc_input tie={tie_others}"""

AC_DECK = """* hammer-pole ac response at code {code}, {temp} C
.include {header}
.include {netlist}
{levels}
.temp {temp}

vdd avdd 0 {{vdd}}
vadc avdd_adc 0 {{vdd}}
xdut avdd 0 iin iout iout_bp iout_br iout_hp analog_ground trim4 trim3 trim2 trim1 trim0 hammer_pole
{wires}
xcode trim4 trim3 trim2 trim1 trim0 avdd 0 code_pins code={code}
xsensor iin 0 photodiode
isignal iin 0 dc 0 ac 1u
{adc_inputs}

.control
save {saves}
ac dec 50 100 100meg
{gains}
set wr_singlescale
set wr_vecnames
wrdata {table} {columns}
{fine}
.endc
.end
"""

# OUTPUTS: the sense source of each, and the column of its gain
OUTPUTS = {"lp": ("vout", "gain_db"), "bp": ("vout_bp", "bp_db"), "br": ("vout_br", "br_db"), "hp": ("vout_hp", "hp_db")}

# A fine sweep around the cutoff, where the band-reject null lies: 0.05 % steps, so a 60 dB null reads within
# 1 dB. A null outside it is still found on the coarse sweep, shallower than it is.
FINE_SWEEP = """ac lin 401 45k 55k
let br_fine_db = db(i(vout_br) / 1u)
wrdata {table} br_fine_db"""


def environment():
    """Header, netlist, run folder and temperature that the sign-off command hands over."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through the sign-off command") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"{path} does not exist")
    return header, netlist, folder, temp


def defined_cells(netlist):
    return set(name.lower() for name in SUBCKT.findall(Path(netlist).read_text()))


def missing_cells(netlist):
    """Cell files whose subcircuits the sign-off netlist does not define."""
    defined = defined_cells(netlist)
    missing = []
    for path in OTHER_CELLS:
        names = set(name.lower() for name in SUBCKT.findall((ROOT / path).read_text()))
        if not names:
            raise SystemExit(f"{path} defines no subcircuit")
        if not names <= defined:
            missing.append(path)
    return missing


def cell_includes(netlist):
    """Include lines for the cell files that the sign-off netlist lacks."""
    return "\n".join(f".include {ROOT / path}" for path in missing_cells(netlist))


def wire_loads(netlist):
    """Include and instance of the estimated wire loads, or nothing where the netlist defines the filter."""
    if "hammer_pole" in defined_cells(netlist):
        return ""
    return f".include {ROOT / WIRE_LOADS}\n{WIRES}"


def _ac_deck(code, temp, header, netlist, name, outputs, fine):
    saves = " ".join(f"i({OUTPUTS[output][0]})" for output in outputs)
    gains = "\n".join(f"let {OUTPUTS[output][1]} = db(i({OUTPUTS[output][0]}) / 1u)" for output in outputs)
    columns = " ".join(OUTPUTS[output][1] for output in outputs)
    return AC_DECK.format(adc_inputs=ADC_INPUTS, code=code, temp=f"{temp:g}", header=header, netlist=netlist,
                          levels=cell_includes(netlist), wires=wire_loads(netlist), table=f"{name}.txt",
                          saves=saves, gains=gains, columns=columns,
                          fine=FINE_SWEEP.format(table=f"{name}_fine.txt") if fine else "")


def response(code, temp, header, netlist, folder):
    """Frequency and gain (dB) of the whole filter at one code and temperature."""
    name = f"ac_code{code}_{temp:g}C"
    spice.run(_ac_deck(code, temp, header, netlist, name, ["lp"], fine=False), folder, name=name)
    table = spice.read_table(Path(folder) / f"{name}.txt")
    return table["frequency"], table["gain_db"]


def outputs_response(code, temp, header, netlist, folder):
    """Frequency and gain (dB) of every output at one code and temperature, the band-reject's with its fine sweep.

    Returns {output: (frequency, gain_db)} for lp, bp, br and hp.
    """
    name = f"ac_outputs_code{code}_{temp:g}C"
    spice.run(_ac_deck(code, temp, header, netlist, name, list(OUTPUTS), fine=True), folder, name=name)
    table = spice.read_table(Path(folder) / f"{name}.txt")
    fine = spice.read_table(Path(folder) / f"{name}_fine.txt")
    curves = {output: (table["frequency"], table[column]) for output, (_, column) in OUTPUTS.items()}
    curves["br"] = measure.merged_curve(curves["br"], (fine["frequency"], fine["br_fine_db"]))
    return curves


def cutoff(code, temp, header, netlist, folder):
    return measure.cutoff_hz(*response(code, temp, header, netlist, folder))


def pick_at_trim_temperature(header, netlist, folder):
    """Mid-code cutoff at 27 C and the code a production tester picks from it."""
    f_mid = cutoff(MID_CODE, TRIM_TEMP, header, netlist, folder)
    pick = trim.pick_code(f_mid, TARGET_HZ, mid_code=MID_CODE, parasitic_units=trim.FILTER_PARASITIC_UNITS)
    return f_mid, pick
