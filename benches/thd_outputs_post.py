import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import measure, spice

folder = Path(os.environ["SIGNOFF_DIR"])

# last five periods, after the loop has settled from the tone's start
for output, vector, tone_hz in (("bp", "i(vout_bp)", 50e3), ("hp", "i(vout_hp)", 200e3)):
    table = spice.read_table(folder / f"thd_{output}.txt")
    print(f"thd_{output}_db = {measure.thd_db(table['time'], table[vector], tone_hz, 5):.3f}")
    print(f"tone_{output}_ua = {measure.tone_amplitude(table['time'], table[vector], tone_hz, 5) * 1e6:.4f}")
