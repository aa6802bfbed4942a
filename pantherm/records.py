# ==============================================================================
# records.py    readers of the datasheet's data records
# ==============================================================================

import csv
import math
from pathlib import Path

TRANSFER_COLUMNS = ("corner", "temp_c", "code", "reading_c", "error_c")
VREF_COLUMNS     = ("corner", "temp_c", "vref_v", "vptat_v", "idda_ua")


class RecordError(ValueError):
    pass


def read_curves(path, columns, make=""):
    """Rows of a record by corner, sorted by temperature, every value checked.

    Each corner needs at least two temperatures, each once.
    """
    path = Path(path)
    if not path.exists():
        hint = f"; run make {make}" if make else ""
        raise RecordError(f"{path} is missing{hint}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != columns:
            raise RecordError(f"{path}: columns {reader.fieldnames}, expected {list(columns)}")
        curves = {}
        for number, row in enumerate(reader, start=2):
            if None in row or any(value is None or value == "" for value in row.values()):
                raise RecordError(f"{path}:{number}: wrong number of fields")
            corner = row["corner"].strip()
            if not corner:
                raise RecordError(f"{path}:{number}: no corner")
            values = {}
            for name in columns[1:]:
                try:
                    values[name] = float(row[name])
                except ValueError:
                    raise RecordError(f"{path}:{number}: {name} is not a number: {row[name]!r}") from None
                if not math.isfinite(values[name]):
                    raise RecordError(f"{path}:{number}: {name} is {row[name]}")
            curves.setdefault(corner, []).append(values)

    if not curves:
        raise RecordError(f"{path}: no rows")
    for corner, rows in curves.items():
        temps = [row["temp_c"] for row in rows]
        if len(set(temps)) != len(temps):
            raise RecordError(f"{path}: {corner} repeats a temperature")
        if len(rows) < 2:
            raise RecordError(f"{path}: {corner} has fewer than two temperatures")
        rows.sort(key=lambda row: row["temp_c"])
    return curves


def read_transfer(path):
    curves = read_curves(path, TRANSFER_COLUMNS, "transfer")
    for corner, rows in curves.items():
        for row in rows:
            if not 0 <= row["code"] <= 8191 or row["code"] != int(row["code"]):
                raise RecordError(f"{path}: {corner} at {row['temp_c']} C: code {row['code']} "
                                  "is not a 13-bit result")
    return curves


def read_vref(path):
    return read_curves(path, VREF_COLUMNS, "vref")
