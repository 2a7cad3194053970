import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import measure, spice

table = spice.read_table(Path(os.environ["SIGNOFF_DIR"]) / "thd.txt")

# last three periods, after the filter and the photodiode have settled
print(f"thd_db = {measure.thd_db(table['time'], table['i(vout)'], 10e3, 3):.3f}")
