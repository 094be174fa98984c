# ----------------------------------------------------------------------------
# wrdata.py    ngspice wrdata reader and figure printer
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np


class DataError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise DataError(f"{path} is empty")

    names = lines[0]
    if _is_number(names[0]):
        raise DataError(f"{path} has no header line of vector names")
    if len(lines) < 2:
        raise DataError(f"{path} has no data rows")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path} line {number} has {len(fields)} fields, "
                            f"expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path} line {number} holds a non-number") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path} line {number} holds NaN or inf")
        rows.append(values)
    table = np.array(rows)

    # A name written twice in a row is a complex vector (real, imaginary)
    data = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in data:
            raise DataError(f"{path} has vector {name} more than once")
        if column + 1 < len(names) and names[column + 1] == name:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1
    return data


def write(path, data):
    names = []
    table = []
    for name, values in data.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.transpose(table):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def columns(data, *names, complex_names=()):
    missing = [name for name in names + tuple(complex_names) if name not in data]
    if missing:
        raise DataError(f"missing column {', '.join(missing)}")
    for name in complex_names:
        if not np.iscomplexobj(data[name]):
            raise DataError(f"column {name} is real, expected complex")
    for name in names:
        if np.iscomplexobj(data[name]):
            raise DataError(f"column {name} is complex, expected real")
    return [data[name] for name in names + tuple(complex_names)]


def constant(values, name):
    if np.ptp(values) != 0:
        raise DataError(f"column {name} is not constant")
    return float(values[0])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(name, measure, argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(args) > 1:
            raise DataError(f"usage: python3 -m measure.{name} [FILE]")
        if args:
            path = args[0]
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.txt")
        else:
            raise DataError("no FILE given and SIGNOFF_DIR is not set")
        lines = format_figures(measure(read(path)))
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def format_figures(figures):
    # Everything is formatted before anything is printed, so a bad figure
    # leaves stdout empty
    lines = []
    for key, value in figures:
        if isinstance(value, str):
            lines.append(f"{key} = {value}")
            continue
        if not math.isfinite(value):
            raise DataError(f"figure {key} is not finite")
        lines.append(f"{key} = {value:.6g}")
    return lines
