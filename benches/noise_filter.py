import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import noise
from simulation import deck, spice

DECK = """* hammer-pole whole-filter noise at code {code}, {temp} C
.include {header}
.include {netlist}
{cells}
.temp {temp}

vdd avdd 0 {{vdd}}
xdut avdd 0 iin iout iout_bp iout_br iout_hp analog_ground trim4 trim3 trim2 trim1 trim0 hammer_pole
{wires}
xcode trim4 trim3 trim2 trim1 trim0 avdd 0 code_pins code={code}
xsensor iin 0 photodiode rshunt=1e15
isignal iin 0 dc 0 ac 1

* ADC STAND-IN
* A noiseless X port: iout follows agnd at the pin level, and the current into it is sensed.
eadc adc 0 analog_ground 0 1
vout iout adc dc 0.24
hsense sense 0 vout 1
vout_bp iout_bp adc dc 0.24
vout_br iout_br adc dc 0.24
vout_hp iout_hp adc dc 0.24

.control
op
let pin_level = v(iin) - v(analog_ground)
set pin_level = "$&pin_level"
alter vout dc = $pin_level
alter vout_bp dc = $pin_level
alter vout_br dc = $pin_level
alter vout_hp dc = $pin_level
op
echo "pin_level = $pin_level"

* KLU has no .noise, so the run goes back to Sparse.
option sparse
noise v(sense) isignal {sweep}
setplot previous
set wr_singlescale
set wr_vecnames
wrdata {table} onoise_spectrum
.endc
.end
"""


def filter_deck(code, temp, header, netlist, table):
    cells = "\n".join(f".include {ROOT / path}" for path in deck.missing_cells(netlist))
    return DECK.format(code=code, temp=f"{temp:g}", header=header, netlist=netlist, cells=cells,
                       wires=deck.wire_loads(netlist), sweep="dec 20 1 100k", table=table)


def main():
    parser = argparse.ArgumentParser(description="whole-filter .noise at one code, through the sign-off's header and netlist")
    parser.add_argument("--code", type=int, required=True)
    code = parser.parse_args().code
    header, netlist, folder, temp = deck.environment()
    header, netlist = header.resolve(), netlist.resolve()
    name = f"noise_filter_code{code}_{temp:g}C"
    spice.run(filter_deck(code, temp, header, netlist, f"{name}.txt"), folder, name=name)
    freq, density = spice.read_spectrum(Path(folder) / f"{name}.txt", noise.BAND_LOW_HZ, noise.BAND_HIGH_HZ)
    rms = noise.integrated_rms(freq, density ** 2)
    print(f"output_noise_na = {rms * 1e9:.4f}")
    print(f"dynamic_range_db = {noise.dynamic_range_db(rms):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        raise SystemExit(f"noise_filter: {error}") from None
