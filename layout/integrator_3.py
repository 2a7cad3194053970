import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from integrator import build_centred

if __name__ == "__main__":
    build_centred("integrator_3", 16, 16, (4, 6, 8, 10, 12))  # units inside the dummy ring, switch column of each bit
