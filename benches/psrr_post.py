import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import measure, spice

SPOTS_HZ = {"1k": 1e3, "10k": 10e3, "100k": 100e3, "1meg": 1e6, "10meg": 10e6}

path = Path(os.environ["SIGNOFF_DIR"]) / "psrr.txt"
try:
    table = spice.read_table(path, ("frequency", "supply_transfer"))
    freq, transfer = table["frequency"], table["supply_transfer"]
    least, at_hz = measure.least_supply_rejection(freq, transfer)
    spots = {name: measure.supply_rejection_db(freq, transfer, at) for name, at in SPOTS_HZ.items()}
except (spice.SpiceError, ValueError) as error:
    sys.exit(f"psrr: {error}")

print(f"psrr_db = {least:.3f}")
print(f"psrr_worst_khz = {at_hz / 1e3:.3f}")
for name, value in spots.items():
    print(f"psrr_{name}_db = {value:.3f}")
