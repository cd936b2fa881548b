import csv
import math

TARGET_DB = 33.0
WINDOW_DB = 0.5
MIDDLE_CODE = 8
CODES = range(16)


class TrimError(ValueError):
    """The reading is unusable, or no code brings the gain within the window of the target."""


def check_table(offsets):
    """A table gives every code 0 to 15 a finite offset in dB from the middle code, which has 0."""
    if sorted(offsets) != list(CODES):
        raise TrimError(f"table must list codes 0 to 15, has {sorted(offsets)}")
    for code, offset in offsets.items():
        if not math.isfinite(offset):
            raise TrimError(f"offset of code {code} is not finite")
    if offsets[MIDDLE_CODE] != 0.0:
        raise TrimError("offset of the middle code must be 0 dB")
    return offsets


def table_from_gains(gains_db):
    """Offsets from the gain (dB) simulated at every code."""
    return check_table({code: gains_db[code] - gains_db[MIDDLE_CODE] for code in gains_db})


def midpoint_table(tables):
    """Offsets halfway between the largest and smallest offset of each code over several corners' tables.

    The tt table alone left the end codes 0.78 dB off at ff with bcs passives, 85 C and 1.32 V, where every
    step is smaller. The midpoint bounds the error at any corner by half the spread of that code's offsets.
    """
    tables = [check_table(dict(table)) for table in tables]
    if len(tables) < 2:
        raise TrimError("a midpoint table needs the tables of at least two corners")
    return check_table({code: (max(t[code] for t in tables) + min(t[code] for t in tables)) / 2 for code in CODES})


def table_spread(tables, offsets):
    """Largest distance of any corner's offset from the table's, over every code."""
    return max(abs(table[code] - offsets[code]) for table in tables for code in CODES)


def read_table(path):
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(row for row in handle if not row.startswith("#"))]
    try:
        offsets = {int(row["code"]): float(row["offset_db"]) for row in rows}
    except (KeyError, ValueError) as error:
        raise TrimError(f"{path}: unreadable table ({error})") from None
    if len(offsets) != len(rows):
        raise TrimError(f"{path}: a code is listed twice")
    return check_table(offsets)


def select_code(reading_db, offsets, target_db=TARGET_DB, window_db=WINDOW_DB):
    """Code whose offset brings the middle-code reading nearest the target, and the gain it predicts."""
    try:
        reading = float(reading_db)
    except (TypeError, ValueError):
        raise TrimError(f"reading is not a number: {reading_db!r}") from None
    if not math.isfinite(reading):
        raise TrimError(f"reading is not finite: {reading_db!r}")
    check_table(offsets)

    code = min(CODES, key=lambda c: (abs(reading + offsets[c] - target_db), c))
    predicted = reading + offsets[code]
    if abs(predicted - target_db) > window_db:
        raise TrimError(f"reading {reading:.2f} dB: the nearest code {code} gives {predicted:.2f} dB, "
                        f"more than {window_db} dB from {target_db} dB")
    return code, predicted


def largest_step_db(offsets):
    return max(abs(offsets[c + 1] - offsets[c]) for c in range(15))
