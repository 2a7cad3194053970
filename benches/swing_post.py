import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import measure, spice

TONE_HZ = 45e3
PERIODS = 3

table = spice.read_table(Path(os.environ["SIGNOFF_DIR"]) / "swing.txt")
time = table["time"]
swings = [measure.peak_swing(time, table[f"v(xdut.node{node})"], TONE_HZ, PERIODS) for node in (1, 2, 3)]

print(f"node_swing_mv = {max(swings) * 1e3:.2f}")
print(f"thd45_db = {measure.thd_db(time, table['i(vout)'], TONE_HZ, PERIODS):.3f}")
