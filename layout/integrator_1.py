import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from integrator import build

BIT_COLUMNS = (1, 3, 4, 5, 7)


def unit_map():
    """Kind of every site of the inner 8 x 8 array: "dummy", "fixed" or "bitN".

    The array is built from quads that are mirrored about both axes,
    so every bit from 2 up has its centroid in the middle. Bit 1 is a pair
    through the centre. Bit 0 and the odd fixed unit sit on one diagonal of
    the centre quad, with two dummies on the other, and the corners are dummies.
    """
    quads = [
        ["dummy", "bit4", "fixed", "bit3"],
        ["bit4", "fixed", "bit2", "fixed"],
        ["fixed", "bit3", "fixed", "bit4"],
        [None, "fixed", "bit4", None],
    ]
    inner = {}
    for r in range(4):
        for c in range(4):
            kind = quads[r][c]
            if kind is None:
                continue
            for rr, cc in ((r, c), (7 - r, 7 - c), (r, 7 - c), (7 - r, c)):
                inner[(rr, cc)] = kind
    # split quad: bit 1 on one diagonal, a dummy pair on the other
    inner[(3, 0)] = inner[(4, 7)] = "bit1"
    inner[(3, 7)] = inner[(4, 0)] = "dummy"
    # centre quad
    inner[(3, 3)] = "bit0"
    inner[(4, 4)] = "fixed"
    inner[(3, 4)] = inner[(4, 3)] = "dummy"
    return inner


if __name__ == "__main__":
    build("integrator_1", unit_map(), BIT_COLUMNS)
