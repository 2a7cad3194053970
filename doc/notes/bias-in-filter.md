# The drawn bias in the whole filter

## Failure

With bias given its layout key in signoff/hammer_pole.toml, the whole filter found no operating
point at typical in the offset, ac and power benches (dynamic gmin, true gmin and source stepping
all failed), while the drawn bias alone converged and the same decks converged with the
schematic bias. The offset bench also stopped on its probe of the core current,
`@r.xdut.xbias.xr1.rbody[i]`, the first resistor segment of the schematic: Magic's extraction
numbers its devices, so that instance does not exist there.

## Cause

Every whole-filter bench holds five references, not one: the filter's own xbias and one in each
of the four ADC input stand-ins of benches/frontend.spice. Magic's netlist of bias carries 176
transistor fingers (8 of them shorted dummies) and 294 wiring capacitors, where the schematic has
34 transistors. The drawn block is correct at DC: alone, with the start-up bench's loads and no
nodeset, it reaches its operating point by plain Newton iteration, and nr sits at 115.289 mV
against 115.291 mV for the schematic (typical, no mismatch). Every inner net has a DC path, and
the start-up devices join kick and sense as the schematic does.

What failed is ngspice's stepping on the bigger matrix. The runs below were plain ngspice `op`
runs of the ac bench's deck at typical with the mismatch switch on, taken from a sign-off run
folder, on the tree before the schematics were written in drawn fingers, with bias keyed in a
scratch copy of the configuration (not committed). Each change leaves the circuit the same at DC,
or very nearly:

| Extracted bias in all five places | Seed 1 | Seed 4 | Seed 22 |
|---|---|---|---|
| Magic's netlist, finger by finger | fails | fails | fails |
| parallel fingers merged (34 devices, mean junction areas, dummies dropped) | dynamic gmin | dynamic gmin | dynamic gmin |
| wiring capacitors removed | dynamic gmin | dynamic gmin | dynamic gmin |
| one wiring capacitor removed (ib3 to ib7, 0.06 fF) | fails | not run | fails |

Wiring capacitors do nothing at DC; they change only the matrix's pattern and so KLU's ordering,
which places the fault in the solver's path and not in a state of the circuit. Two changes to the
start-up (xms longer, xmp wider) each converged at some seeds and not at others, so the start-up
is a lever on the path but not the cause, and it was left as it is.

## Fix

No change to cells/bias.spice or layout/bias.py. The filter's benches simulate the drawn bias
from its reduced extraction, build/reduced/bias.spice, written by layout/reduce.py (176
transistors to 34, 3 MIM units to 3, 294 wiring capacitors kept), which the cell's `extracted`
key hands to the sign-off (note "Reduced extraction"). benches/offset.sp reads the core current
through a copy of the four resistor segments (same model and sizes) driven from the labelled net
nr by a unity-gain source, added after every instance of the deck so that the mismatch draws of
the filter do not move. On the schematic it read 4.8564165967 uA, equal in every printed digit to
the old probe.

## Runs with every leaf drawn

With every leaf of the filter simulated from its reduced extraction (present tree):

- `make sim BENCH=offset CORNER=typical`: iref 4.8563 uA, iout -0.0115 uA, iout_bp -0.0032 uA,
  iout_br -0.0162 uA, iout_hp -0.0014 uA, 34 s on one core.
- `make sim BENCH=op_codes CORNER=typical`: no code fails, 2 min 50 s of CPU.
- The whole sign-off at three corners and 30 mismatch samples: see the README's results, which
  name the run.
