"""The source and drain junctions of one transistor finger as layout/devices.py draws it."""

SD_LENGTH = 0.31    # drawn source or drain strip, shared by two fingers


def junctions(width):
    """ad, as, pd and ps of one finger: half of each shared strip, and its perimeter share."""
    area = round(width * SD_LENGTH / 2, 6)
    perimeter = round(width + SD_LENGTH, 6)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
