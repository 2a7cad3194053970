import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import deck, operating_points as ops, spice

header, netlist, folder, temp = deck.environment()

# ONE LOAD, EVERY CODE
# A failed operating point is counted, so the run's messages are judged by ops.read, not by spice.run.
levels = deck.cell_includes(netlist)


def run(codes):
    name = "op_codes" if codes == ops.CODES else f"op_codes_from_{codes[0]}"
    output, messages = spice.run_unchecked(ops.filter_deck(header, netlist, levels, temp, codes), folder, name=name)
    return ops.read(output, messages, codes, [ops.REFERENCE] + ops.X_PORTS)


try:
    result = ops.solve(ops.CODES, run)
except spice.SpiceError as error:
    sys.exit(f"op_codes: {error}")

if result.failed:
    print("operating point not found at codes " + ", ".join(str(code) for code in result.failed))
print(f"op_failures = {len(result.failed)}")

worst = result.worst_offset(ops.X_PORTS, ops.REFERENCE)
if worst:
    print(f"x_dc_worst_mv = {worst[0] * 1e3:.4f}")
    print(f"x_dc_worst_code = {worst[1]}")
