import re
from pathlib import Path

from model import conveyor, filter as filter_model
from simulation import deck, spice

ROOT = Path(__file__).resolve().parent.parent
WIRE_LOADS = ROOT / "benches" / "wire_loads.spice"
ADMITTANCE_HZ = deck.TARGET_HZ  # bank capacitance is read where the cutoff lies
SWEEP = "ac dec 20 100 100meg"
LEVEL_PASSES = 4

BIAS_OUTPUTS = 9


def reference(used, ground="analog_ground"):
    """Bias block and agnd buffer for a block run; bias outputs past the used ones return to avdd."""
    if not 0 < len(used) <= BIAS_OUTPUTS:
        raise ValueError(f"the bias block has {BIAS_OUTPUTS} outputs, not {len(used)}")
    spare = range(len(used), BIAS_OUTPUTS)
    outputs = " ".join(list(used) + [f"ib{index}" for index in spare])
    lines = [f"xbias avdd 0 {outputs} iba bias", f"xagnd avdd 0 iba {ground} agnd"]
    lines += [f"rspare{index} ib{index} avdd 1" for index in spare]
    return "\n".join(lines)


PREAMBLE = """* hammer-pole model block run: {title}, {temp} C
.include {header}
.include {netlist}
{levels}
.temp {temp}
{params}
vdd avdd 0 {{vdd}}

* REFERENCE AND ANALOG GROUND
""" + reference(["ib_dut"]) + "\n"

TABLE = """set wr_singlescale
set wr_vecnames
wrdata {table} {vectors}"""

# CONVEYOR
# Y, the X return and the Z nodes are sources against agnd. A capacitor node's conveyor has Y set
# so that X sits at agnd; a pin's conveyor has Y at agnd and X returned to its own level, so that
# X carries no DC current either way. Each Z+ output is then held at the level of the node it
# feeds in the filter.
CONVEYOR = """
vy y analog_ground dc 0 ac 0
vix x xload dc 0
xr xload xreturn 0 res_50k
vreturn xreturn analog_ground dc 0
iinj analog_ground x dc 0 ac 0
{z_sources}
vzn zn analog_ground dc 0
xdut y x {z_ports} zn ib_dut avdd 0 {variant}

.control
save all
op
{levels}
let x_offset = v(x) - v(analog_ground)
let y_level = v(y) - v(analog_ground)
let agnd_v = v(analog_ground)
echo "x_offset = $&x_offset"
echo "y_level = $&y_level"
echo "agnd_v = $&agnd_v"

alter vy acmag = 1
{sweep}
let vx = v(x) - v(analog_ground)
let ix = i(vix)
let iy = i(vy)
{z_currents}
{drive_table}
alter vy acmag = 0

alter iinj acmag = 1
{sweep}
let vx = v(x) - v(analog_ground)
let ix = i(vix)
{inject_table}
alter iinj acmag = 0
{z_runs}
.endc
.end
"""

Z_RUN = """
alter v{output} acmag = 1
{sweep}
let iz = i(v{output})
{table}
alter v{output} acmag = 0"""

NODE_LEVELS = """repeat {passes}
  let y_next = v(y) - v(analog_ground) - (v(x) - v(analog_ground)) / 0.99
  set y_next = "$&y_next"
  alter vy dc = $y_next
  op
end"""

PIN_LEVELS = """repeat {passes}
  let x_next = v(x) - v(analog_ground)
  set x_next = "$&x_next"
  alter vreturn dc = $x_next
  op
end"""

# A capacitor node sits as far below agnd as a pin sits above it, so a node conveyor reads the
# pin level as its Y mirrored about agnd, and a pin conveyor reads the node level as its X
# mirrored.
Z_LEVEL = {
    (False, "node"): "v(y) - v(analog_ground)",
    (False, "pin"): "v(analog_ground) - v(y)",
    (True, "node"): "v(analog_ground) - v(x)",
    (True, "pin"): "v(x) - v(analog_ground)",
}

Z_HOLD = """let z_level = {expression}
set z_level = "$&z_level"
alter v{output} dc = $z_level"""

Z_PORT = re.compile(r"^zp[0-9]+$")


def z_outputs(cell_text, variant):
    """The Z+ ports of a conveyor variant, in the order of its subcircuit line."""
    match = re.search(rf"^\.subckt\s+{variant}\s+(.*)$", cell_text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ValueError(f"no subcircuit {variant}")
    ports = match.group(1).split()
    outputs = [port for port in ports if Z_PORT.match(port)]
    if ports[:2] != ["y", "x"] or ports[2:2 + len(outputs)] != outputs or not outputs:
        raise ValueError(f"{variant}: ports {' '.join(ports)} are not y x zp... zn ibias avdd avss")
    return outputs


# RESISTOR, PHOTODIODE
TWO_TERMINAL = """
va a analog_ground dc {level} ac 1
{device}

.control
{sweep}
let y = -i(va)
{table}
.endc
.end
"""

# INTEGRATOR
# The node is driven against agnd at its level, the two outputs held at node 2 and iin levels,
# and the off branches at the node's level.
INTEGRATOR = """
.param code = {first_code}
vin in analog_ground dc {node_level} ac 1
voutp outp analog_ground dc {node_level}
vlevel hold analog_ground dc {node_level}
vfb fb analog_ground dc {pin_level}
xdut in outp fb analog_ground hold trim4 trim3 trim2 trim1 trim0 ib_dut avdd 0 integrator_{index}
xcode trim4 trim3 trim2 trim1 trim0 avdd 0 code_pins code={{code}}

.control
{codes}
alterparam code = {sweep_code}
reset
{sweep}
let y = -i(vin)
let vx = v(xdut.x) - v(analog_ground)
let i_zp1 = i(voutp)
let i_zp2 = i(vfb)
{table}
.endc
.end
"""

ONE_CODE = """alterparam code = {code}
reset
ac lin 1 {hz} {hz}
let bank_g = -real(i(vin))
let bank_b = -imag(i(vin))
echo "bank_g_{code} = $&bank_g"
echo "bank_b_{code} = $&bank_b"
"""


class BlockRuns:
    """Runs each block once in folder, with the sign-off's header and netlist."""

    def __init__(self, header, netlist, folder, temp):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder) / "model_blocks"
        self.temp = temp
        self.levels = "\n".join(f".include {ROOT / path}" for path in deck.missing_cells(netlist))

    def _run(self, name, title, body, params=""):
        text = PREAMBLE.format(title=title, temp=f"{self.temp:g}", header=self.header,
                               netlist=self.netlist, levels=self.levels, params=params) + body
        return spice.run(text, self.folder, name=f"{name}_{self.temp:g}C")

    def _table(self, name, suffix):
        return spice.read_table(self.folder / f"{name}_{self.temp:g}C_{suffix}.txt")

    def _write(self, name, suffix, vectors):
        return TABLE.format(table=f"{name}_{self.temp:g}C_{suffix}.txt", vectors=vectors)

    # CONVEYORS

    def conveyor(self, variant, pin, levels):
        """Conveyor fitted from its block run.

        pin: True where Y sits at agnd and X at a pin, False where Y sits at a capacitor node.
        levels: Z+ output -> "node", "pin" or "agnd", the level that output is held at; every
        Z+ output of the variant must be given one.
        """
        outputs = z_outputs((ROOT / "cells" / f"{variant}.spice").read_text(), variant)
        if set(levels) != set(outputs):
            raise ValueError(f"{variant}: levels given for {sorted(levels)}, the cell has {outputs}")
        script = (PIN_LEVELS if pin else NODE_LEVELS).format(passes=LEVEL_PASSES)
        held = [Z_HOLD.format(expression=Z_LEVEL[pin, level], output=output)
                for output, level in levels.items() if level != "agnd"]
        if held:
            script += "\n" + "\n".join(held) + "\nop"
        body = CONVEYOR.format(
            variant=variant, levels=script, sweep=SWEEP,
            z_sources="\n".join(f"v{output} {output} analog_ground dc 0 ac 0" for output in outputs),
            z_ports=" ".join(outputs),
            z_currents="\n".join(f"let i_{output} = i(v{output})" for output in outputs),
            drive_table=self._write(variant, "drive", "vx ix iy " + " ".join(f"i_{output}" for output in outputs)),
            inject_table=self._write(variant, "inject", "vx ix"),
            z_runs="".join(Z_RUN.format(output=output, sweep=SWEEP, table=self._write(variant, output, "iz"))
                           for output in outputs))
        figures = spice.figures(self._run(variant, f"conveyor {variant}", body))
        for name in ("x_offset", "y_level", "agnd_v"):
            if name not in figures:
                raise spice.SpiceError(f"{variant}: the block run printed no {name}")
        fitted = conveyor.fit(self._table(variant, "drive"), self._table(variant, "inject"),
                              {output: self._table(variant, output) for output in outputs})
        return fitted, figures

    # RESISTOR AND PHOTODIODE

    def _two_terminal(self, name, title, device, level):
        body = TWO_TERMINAL.format(level=f"{level:.6g}", device=device, sweep=SWEEP,
                                   table=self._write(name, "y", "y"))
        self._run(name, title, body)
        return filter_model.fit_admittance(self._table(name, "y"), name)

    def resistor(self):
        conductance, _ = self._two_terminal("res_50k", "res_50k", "xr a analog_ground 0 res_50k", 0.0)
        if not conductance > 0:
            raise ValueError(f"res_50k: conductance {conductance:.4g} S is not positive")
        return 1 / conductance

    def photodiode(self, pin_level):
        return self._two_terminal("photodiode", "photodiode at the iin level", "xsensor a 0 photodiode", pin_level)

    # INTEGRATORS

    def integrator(self, index, codes, node_level, pin_level, sweep_code=deck.MID_CODE):
        name = f"integrator_{index}"
        codes = sorted(set(codes))
        body = INTEGRATOR.format(
            first_code=codes[0], node_level=f"{node_level:.6g}", pin_level=f"{pin_level:.6g}",
            index=index, sweep_code=sweep_code, sweep=SWEEP,
            codes="".join(ONE_CODE.format(code=code, hz=f"{ADMITTANCE_HZ:g}") for code in codes),
            table=self._write(name, "sweep", "y vx i_zp1 i_zp2"))
        figures = spice.figures(self._run(name, f"{name} bank", body))
        bank = {}
        for code in codes:
            for figure in (f"bank_g_{code}", f"bank_b_{code}"):
                if figure not in figures:
                    raise spice.SpiceError(f"{name}: the block run printed no {figure}")
            bank[code] = complex(figures[f"bank_g_{code}"], figures[f"bank_b_{code}"])
        return bank, self._table(name, "sweep")

    # WHOLE MODEL

    def filter(self, codes):
        """Filter model from every block, with the banks at the given codes."""
        codes = sorted(set(codes) | {deck.MID_CODE})
        feedback, feedback_figures = self.conveyor("moccii_feedback", pin=False, levels={"zp1": "node", "zp2": "pin"})
        node_level = feedback_figures["y_level"]
        pin_level = -node_level
        input_conveyor, input_figures = self.conveyor("moccii_input", pin=True,
                                                     levels={"zp1": "node", "zp2": "pin", "zp3": "pin"})
        lowpass, _ = self.conveyor("moccii_lowpass", pin=False, levels={"zp1": "pin", "zp2": "pin"})
        tap, _ = self.conveyor("moccii_tap", pin=False, levels={"zp1": "pin", "zp2": "pin"})
        plain, _ = self.conveyor("moccii", pin=True, levels={"zp1": "agnd", "zp2": "agnd"})
        resistance = self.resistor()
        pd_conductance, pd_capacitance = self.photodiode(input_figures["x_offset"])

        integrators = []
        for index in (1, 2, 3):
            bank, sweep = self.integrator(index, codes, node_level, pin_level)
            integrators.append(filter_model.fit_integrator(feedback, sweep, bank, ADMITTANCE_HZ,
                                                           f"integrator_{index}"))

        return filter_model.Filter(
            input=input_conveyor, integrators=tuple(integrators), lowpass=lowpass, tap=tap,
            buffer=plain, load=plain, resistance=resistance,
            iin_conductance=pd_conductance, iin_capacitance=pd_capacitance,
            wiring=wiring(WIRE_LOADS.read_text()))


# WIRE LOADS OF THE TOP LEVEL

WIRE = re.compile(r"^c(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def spice_value(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnu]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wiring(text):
    """Capacitance to avss of each filter node from the estimated wire loads of the top level.

    The loads' nets are the filter's own, but for agnd (analog_ground), which the model holds as an ideal ground.
    """
    loads = {}
    for line in text.splitlines():
        match = WIRE.match(line.strip())
        if not match:
            continue
        _, node, other, value = match.groups()
        if other != "avss":
            raise ValueError(f"wire load not to avss: {line.strip()}")
        if node == "analog_ground":
            continue
        if node not in filter_model.NODES:
            raise ValueError(f"wire load on a node that the model does not hold: {line.strip()}")
        loads[node] = loads.get(node, 0.0) + spice_value(value)
    if not loads:
        raise ValueError("no wire loads found")
    return loads
