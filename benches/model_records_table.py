import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import spice

CORNERS = ("typical", "slow_cold", "fast_hot")
TRIM_TEMP = 27
HELD_TEMPS = (0, 85)
CODES = range(32)
MID_CODE = 16


def figures(folder, corner, temp):
    path = Path(folder) / corner / "spec" / "model_records" / f"{corner}_temp_{float(temp)}" / "command.log"
    try:
        return spice.figures(path.read_text())
    except OSError as error:
        raise SystemExit(f"model records: cannot read {path}: {error}") from None
    except spice.SpiceError as error:
        raise SystemExit(f"model records: {path}: {error}") from None


def value(run, name, where):
    if name not in run:
        raise SystemExit(f"model records: {where} printed no {name}")
    return run[name]


def main(folder):
    runs = {(corner, temp): figures(folder, corner, temp) for corner in CORNERS for temp in (TRIM_TEMP,) + HELD_TEMPS}
    lines = []

    # EVERY CODE AT 27 C
    lines.append("| code | " + " | ".join(f"{corner} transistors (kHz) | model (kHz) | error (%)" for corner in CORNERS) + " |")
    lines.append("|---" * (1 + 3 * len(CORNERS)) + "|")
    worst = {}
    for code in CODES:
        cells = [str(code)]
        for corner in CORNERS:
            run = runs[corner, TRIM_TEMP]
            where = f"{corner} at {TRIM_TEMP} C"
            error = value(run, f"error_code{code}_pct", where)
            worst[corner] = max(worst.get(corner, 0.0), abs(error))
            cells += [f"{value(run, f'transistors_code{code}_khz', where):.3f}",
                      f"{value(run, f'model_code{code}_khz', where):.3f}", f"{error:+.3f}"]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")

    # PICKED CODE, HELD, AND SHAPE AT MID-CODE
    lines.append("| corner | temperature (C) | code | transistors (kHz) | model (kHz) | error (%) |")
    lines.append("|---|---|---|---|---|---|")
    for corner in CORNERS:
        code = int(value(runs[corner, TRIM_TEMP], "code", corner))
        for temp in (TRIM_TEMP,) + HELD_TEMPS:
            run = runs[corner, temp]
            where = f"{corner} at {temp} C"
            if int(value(run, "code", where)) != code:
                raise SystemExit(f"model records: {where} holds code {run['code']:g}, not the picked {code}")
            lines.append(f"| {corner} | {temp} | {code} | {value(run, f'transistors_code{code}_khz', where):.3f} | "
                         f"{value(run, f'model_code{code}_khz', where):.3f} | {value(run, f'error_code{code}_pct', where):+.3f} |")
    lines.append("")

    lines.append("| corner | worst error over the codes at 27 C (%) | shape error at mid-code, transistors (dB) | model (dB) |")
    lines.append("|---|---|---|---|")
    for corner in CORNERS:
        run = runs[corner, TRIM_TEMP]
        lines.append(f"| {corner} | {worst[corner]:.3f} | {value(run, f'transistors_shape_code{MID_CODE}_db', corner):.3f} | "
                     f"{value(run, f'model_shape_code{MID_CODE}_db', corner):.3f} |")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: model_records_table.py FOLDER")
    main(sys.argv[1])
