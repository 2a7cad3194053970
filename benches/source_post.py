import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import measure, spice

folder = Path(os.environ["SIGNOFF_DIR"])
cutoffs = {}
for source in ("2p", "50p", "100p"):
    table = spice.read_table(folder / f"source_{source}.txt")
    cutoffs[source] = measure.cutoff_hz(table["frequency"], table["gain_db"])
    print(f"cutoff_{source}_khz = {cutoffs[source] / 1e3:.4f}")

print(f"source_shift_pct = {measure.shift_pct(cutoffs['2p'], cutoffs['50p']):.4f}")
print(f"source_shift_100p_pct = {measure.shift_pct(cutoffs['2p'], cutoffs['100p']):.4f}")
