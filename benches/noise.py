import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import blocks
from model import noise
from model import filter as filter_model
from simulation import deck, spice

SWEEP = "dec 20 1 100k"
LEVEL_PASSES = 4
X_LEVEL_MV = 1.0  # X of the feedback conveyor against agnd once Y is set
RESISTOR_TOLERANCE = 0.02
INTEGRATORS = (1, 2, 3)

DECK = """* hammer-pole noise block run: conveyors, resistor, switches and agnd, {temp} C
.include {header}
.include {netlist}
{cells}
.temp {temp}

vdd avdd 0 {{vdd}}

* REFERENCE AND ANALOG GROUND
* The agnd block sets the level and gives its own noise on agnd_block. The blocks below sit on
* a noiseless copy of that level (vagnd), so agnd's noise is counted once.
""" + blocks.reference(["ib_feedback", "ib_input", "ib_buffer"], ground="agnd_block") + """
vagnd analog_ground 0 dc {{vdd/2}}

* FEEDBACK CONVEYOR
* X into a noiseless resistor of res_50k's value, Y where X sits at agnd, zp1 at the next
* capacitor node's level and zp2 at the sum level.
vy_fb y_fb analog_ground dc 0 ac 1
vix_fb x_fb xload_fb dc 0
rload_fb xload_fb analog_ground 50k noisy=0
vzp1_fb zp1_fb analog_ground dc 0
vzp2_fb zp2_fb analog_ground dc 0
vzn_fb zn_fb analog_ground dc 0
xfeedback y_fb x_fb zp1_fb zp2_fb zn_fb ib_feedback avdd 0 moccii_feedback
hzp1_fb sense_zp1_fb 0 vzp1_fb 1
hzp2_fb sense_zp2_fb 0 vzp2_fb 1
hboth_fb sense_both_fb sense_zp1_fb vzp2_fb 1

* INPUT BUFFER
* Y at agnd, X on the photodiode alone, zp1 at the sum level. The shunt is opened so that
* the sensor's own noise stays out.
vy_bu y_bu analog_ground dc 0 ac 1
xsensor x_bu 0 photodiode rshunt=1e15
vzp1_bu zp1_bu analog_ground dc 0
xbuffer y_bu x_bu zp1_bu analog_ground analog_ground ib_buffer avdd 0 moccii
hzp1_bu sense_zp1_bu 0 vzp1_bu 1

* INPUT CONVEYOR
* Y at agnd, X on sum's wiring alone, since every current into sum comes from a
* high-impedance output.
vy_in y_in analog_ground dc 0 ac 1
cx_in x_in 0 0.3p
vzp1_in zp1_in analog_ground dc 0
vzp2_in zp2_in analog_ground dc 0
vzp3_in zp3_in analog_ground dc 0
vzn_in zn_in analog_ground dc 0
xinput y_in x_in zp1_in zp2_in zp3_in zn_in ib_input avdd 0 moccii_input
hzp1_in sense_zp1_in 0 vzp1_in 1

* RESISTOR
vres res analog_ground dc 0 ac 1
xres res analog_ground 0 res_50k
hres sense_res 0 vres 1
vvalue value analog_ground dc 0.1
xvalue value analog_ground 0 res_50k

* BANK SWITCHES AND UNIT
* Each on switch joins its plates to a capacitor node, so its R_on is read at the node's level.
{switches}
vunit unit analog_ground dc 0 ac 1
xunit unit analog_ground sky130_fd_pr__cap_mim_m3_1 {unit}

.control
save all

* LEVELS
op
let agnd_v = v(agnd_block)
set agnd_v = "$&agnd_v"
alter vagnd dc = $agnd_v
let r_50k_ohm = 0.1 / -i(vvalue)
set r_50k_ohm = "$&r_50k_ohm"
alter rload_fb = $r_50k_ohm
op
repeat {passes}
  let y_next = v(y_fb) - v(analog_ground) - (v(x_fb) - v(analog_ground)) / 0.99
  set y_next = "$&y_next"
  alter vy_fb dc = $y_next
  op
end
let y_level = v(y_fb) - v(analog_ground)
let pin_level = -y_level
set y_level = "$&y_level"
set pin_level = "$&pin_level"
alter vzp1_fb dc = $y_level
alter vzp2_fb dc = $pin_level
alter vzp1_in dc = $y_level
alter vzp1_bu dc = $pin_level
op
let x_fb_mv = (v(x_fb) - v(analog_ground)) * 1e3
echo "agnd_v = $agnd_v"
echo "r_50k_ohm = $r_50k_ohm"
echo "y_level = $y_level"
echo "x_fb_mv = $&x_fb_mv"
{on_resistances}

* UNIT CAPACITANCE
ac lin 1 50k 50k
let c_unit = -imag(i(vunit)) / (2 * pi * 50e3)
echo "c_unit = $&c_unit"

* SPECTRA
* KLU has no .noise, so these runs go back to Sparse.
option sparse
set wr_singlescale
set wr_vecnames
{spectra}
.endc
.end
"""

SPECTRUM = """noise v({output}) {source} {sweep}
setplot previous
wrdata {table} onoise_spectrum
"""

# The input source only names what ngspice refers the noise to; only the output noise is read.
SPECTRA = {  # table -> (output, input source)
    "noise_feedback_zp1": ("sense_zp1_fb", "vy_fb"),
    "noise_feedback_zp2": ("sense_zp2_fb", "vy_fb"),
    "noise_feedback_both": ("sense_both_fb", "vy_fb"),
    "noise_input_zp1": ("sense_zp1_in", "vy_in"),
    "noise_buffer_zp1": ("sense_zp1_bu", "vy_bu"),
    "noise_res_50k": ("sense_res", "vres"),
    "noise_agnd": ("agnd_block", "vres"),
}

# Switches that join a bit's plates to its node (or to the bank behind a lead resistor), and the
# bank's units. The lead resistors' own noise is left out: 5 kohm on node 1 adds about 0.16 pA/rtHz
# at the integrator's output, against nA of total output noise.
SWITCH = re.compile(r"^xon(\d+)\s+plate\d+\s+on\d+\s+(?:in|bank)\s+avss\s+(sky130_fd_pr__nfet_g5v0d10v5)\s+(.*)$")
UNIT = re.compile(r"^xcb(\d+)_\d+\s+agnd\s+plate\d+\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$")


def bank(index):
    """Switch parameters and unit count of each bit of integrator index, from its netlist."""
    bits, units, sizes = {}, {}, set()
    for line in (ROOT / "cells" / f"integrator_{index}.spice").read_text().splitlines():
        if match := SWITCH.match(line.strip()):
            bits[int(match.group(1))] = match.group(3).strip()
        elif match := UNIT.match(line.strip()):
            bit = int(match.group(1))
            units[bit] = units.get(bit, 0) + 1
            sizes.add(match.group(2).strip())
    if not bits or set(bits) != set(units) or len(sizes) != 1:
        raise SystemExit(f"integrator_{index}: cannot read its bank's switches and units")
    return bits, units, sizes.pop()


def on_resistance_name(parameters):
    return "r_on_" + re.sub(r"[^0-9a-z]+", "_", parameters.split(" ad=")[0].lower()).strip("_")


def block_deck(header, netlist, temp, cells, switch_sizes, unit):
    switches, measures = [], []
    for k, parameters in enumerate(sorted(switch_sizes)):
        name = on_resistance_name(parameters)
        switches.append(f"vsw{k} sw{k} y_fb dc 1m\n"
                        f"xsw{k} sw{k} avdd y_fb 0 sky130_fd_pr__nfet_g5v0d10v5 {parameters}")
        measures.append(f"let {name} = 1m / -i(vsw{k})\necho \"{name} = $&{name}\"")
    spectra = "".join(SPECTRUM.format(output=output, source=source, sweep=SWEEP, table=f"{table}.txt")
                      for table, (output, source) in SPECTRA.items())
    return DECK.format(temp=f"{temp:g}", header=header, netlist=netlist, cells=cells,
                       switches="\n".join(switches), unit=unit, passes=LEVEL_PASSES,
                       on_resistances="\n".join(measures), spectra=spectra)


def main():
    header, netlist, folder, temp = deck.environment()
    blocks_folder = Path(folder) / "noise_blocks"
    cells = "\n".join(f".include {ROOT / path}" for path in deck.missing_cells(netlist))

    # BLOCK NOISE RUNS
    banks = {index: bank(index) for index in INTEGRATORS}
    units = {unit for _, _, unit in banks.values()}
    if len(units) != 1:
        raise SystemExit("the three banks do not share one unit size")
    switch_sizes = {parameters for bits, _, _ in banks.values() for parameters in bits.values()}
    log = spice.run(block_deck(header, netlist, temp, cells, switch_sizes, units.pop()), blocks_folder,
                    name=f"noise_blocks_{temp:g}C")
    figures = spice.figures(log)
    needed = ["agnd_v", "r_50k_ohm", "y_level", "x_fb_mv", "c_unit"]
    needed += [on_resistance_name(parameters) for parameters in switch_sizes]
    for name in needed:
        if name not in figures:
            raise SystemExit(f"the noise block run printed no {name}")
    if abs(figures["x_fb_mv"]) > X_LEVEL_MV:
        raise SystemExit(f"the feedback conveyor's X sits {figures['x_fb_mv']:.3g} mV from agnd")
    spectra = {table: spice.read_spectrum(blocks_folder / f"{table}.txt", noise.BAND_LOW_HZ, noise.BAND_HIGH_HZ)
               for table in SPECTRA}

    # A poly resistor that the kit gives no noise (res_xhigh_po) would read far below 4kT/R.
    thermal = math.sqrt(4 * noise.BOLTZMANN * (temp + 273.15) / figures["r_50k_ohm"])
    resistor_ratio = spectra["noise_res_50k"][1][-1] / thermal
    if abs(resistor_ratio - 1) > RESISTOR_TOLERANCE:
        raise SystemExit(f"res_50k reads {resistor_ratio:.3f} times 4kT/R at 100 kHz")

    # CODE AND MODEL
    # The code is the tester's, picked from the transistors' mid-code cutoff at 27 C.
    _, pick = deck.pick_at_trim_temperature(header, netlist, folder)
    code = pick.code
    model = blocks.BlockRuns(header, netlist, folder, temp).filter([code])

    # NOISE TERMS
    freq = spectra["noise_res_50k"][0]
    density = {table: noise.on_grid(freq, spectrum, table) for table, spectrum in spectra.items()}
    terms = []
    terms += noise.conveyor_terms("buffer", ["sum"], [density["noise_buffer_zp1"]])
    terms += noise.conveyor_terms("input", ["node1"], [density["noise_input_zp1"]])
    for index, next_node in ((1, "node2"), (2, "node3")):
        terms += noise.conveyor_terms(f"integrator_{index}", [next_node, "sum"],
                                      [density["noise_feedback_zp1"], density["noise_feedback_zp2"]],
                                      both=density["noise_feedback_both"])
    terms += noise.conveyor_terms("integrator_3", ["sum"], [density["noise_feedback_zp2"]])
    terms += noise.conveyor_terms("lowpass", ["iout"], [density["noise_feedback_zp2"]])
    for x_node in ("x_int1", "x_int2", "x_int3", "x_lowpass"):
        terms.append(noise.resistor_term(f"resistor {x_node}", x_node, density["noise_res_50k"]))
    for index, (bits, units, _) in banks.items():
        for bit, parameters in bits.items():
            if code >> bit & 1:
                terms.append(noise.switch_term(
                    f"integrator_{index} switch {bit}", f"node{index}",
                    figures[on_resistance_name(parameters)], units[bit] * figures["c_unit"], temp, freq))
    capacitances = {node: value for node, value in model.wiring.items()
                    if node in filter_model.INJECTION_NODES}
    capacitances["iin"] = capacitances.get("iin", 0.0) + model.iin_capacitance
    capacitances["iout"] = capacitances.get("iout", 0.0) + model.lowpass.outputs["zp2"].capacitance
    terms.append(noise.agnd_term(density["noise_agnd"], capacitances, freq))

    # OUTPUT NOISE AND DYNAMIC RANGE
    # 2 uA peak's rms (1.414 uA) against the output noise from 1 Hz to 100 kHz
    result = noise.budget(model, terms, freq, code)
    rms = result.rms()

    # OUTPUT DENSITY FOR THE DATASHEET (A/rtHz)
    with open(Path(folder) / "output_noise.txt", "w") as table:
        table.write("frequency total\n")
        for f, density in zip(result.freq, result.total_density()):
            table.write(f"{f:.8e} {math.sqrt(density):.8e}\n")
    print(f"code = {code}")
    print(f"output_noise_na = {rms * 1e9:.4f}")
    print(f"dynamic_range_db = {noise.dynamic_range_db(rms):.3f}")
    # Code 0 leaves no switch on, so its group can be empty.
    for group in ("conveyors", "resistors", "switches", "agnd"):
        if group in result.groups.values():
            print(f"{group}_na = {result.group_rms(group) * 1e9:.4f}")
    for rank, (name, value) in enumerate(noise.largest({name: result.rms(name) for name in result.densities}), 1):
        print(f"largest term {rank}: {name}, {value * 1e9:.3f} nA")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        raise SystemExit(f"noise: {error}") from None
