import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import deck, operating_points as ops, spice

header, netlist, folder, temp = deck.environment()

# ONE RUN, EVERY CODE
# A failed operating point is counted, so the run's messages are judged by ops.read, not by spice.run.
text = ops.filter_deck(header, netlist, deck.cell_includes(netlist), temp)
try:
    output, messages = spice.run_unchecked(text, folder, name="op_codes")
    result = ops.read(output, messages, ops.CODES, [ops.REFERENCE] + ops.X_PORTS)
except spice.SpiceError as error:
    sys.exit(f"op_codes: {error}")

if result.failed:
    print("operating point not found at codes " + ", ".join(str(code) for code in result.failed))
print(f"op_failures = {len(result.failed)}")

worst = result.worst_offset(ops.X_PORTS, ops.REFERENCE)
if worst:
    print(f"x_dc_worst_mv = {worst[0] * 1e3:.4f}")
    print(f"x_dc_worst_code = {worst[1]}")
