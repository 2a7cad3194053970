import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import measure, spice

path = Path(os.environ["SIGNOFF_DIR"]) / "bank.txt"
try:
    table = spice.read_table(path, ("code", "capacitance"))
except spice.SpiceError as error:
    sys.exit(f"bank: {error}")

codes = np.arange(measure.BANK_CODES)
if table["code"].shape != codes.shape or np.any(table["code"] != codes):
    sys.exit(f"bank: {path} does not hold codes 0 to {codes[-1]} in order, one row each")

try:
    step_error = measure.bank_step_error_units(table["capacitance"])
    span = measure.bank_span(table["capacitance"])
except ValueError as error:
    sys.exit(f"bank: {path}: {error}")

print(f"step_error_units = {step_error:.4f}")
print(f"span = {span:.4f}")
