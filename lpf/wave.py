# ------------------------------------------------------------------
# wave.py   reader for ngspice wrdata waveform files
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np

from lpf import LpfError


class Wave(dict):
    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path

    def __missing__(self, name):
        raise LpfError(f"{self.path}: missing column '{name}'")


def read_wave(path, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise LpfError(f"{path}: no such waveform file")

    raw = path.read_bytes()
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise LpfError(f"{path}: not a text file (byte {error.start} is not UTF-8)") from None
    if "\0" in text:
        raise LpfError(f"{path}: not a text file (it holds a NUL byte)")

    # wrdata ends every line, so a missing newline means the file was cut and
    # its last number may have lost digits (e-01 read as e-0).
    if text and not text.endswith("\n"):
        raise LpfError(f"{path}: last line is cut, the file does not end with a newline")

    lines = text.splitlines()
    header = lines[0].split() if lines else []
    if not header or header[0] != scale:
        raise LpfError(f"{path}: first line must be a header starting with '{scale}'")
    if len(set(header)) != len(header):
        raise LpfError(f"{path}: repeated column name in header")

    rows = []
    line_numbers = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise LpfError(f"{path}:{number}: {len(fields)} values, "
                           f"header has {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LpfError(f"{path}:{number}: non-numeric value in '{line.strip()}'") from None
        line_numbers.append(number)
    if len(rows) < 2:
        raise LpfError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise LpfError(f"{path}:{line_numbers[np.argmax(bad)]}: value is not finite")

    # Equal times occur at breakpoints, and the later point is the valid one.
    time = data[:, 0]
    keep = np.append(time[1:] != time[:-1], True)
    data = data[keep]
    line_numbers = np.array(line_numbers)[keep]
    backward = np.diff(data[:, 0]) <= 0
    if backward.any():
        raise LpfError(f"{path}:{line_numbers[np.argmax(backward) + 1]}: {scale} goes backward")

    # A deck that checks its own start state runs from t = 0 and marks the
    # rows after its pre-roll in a record column, so only those are read.
    if "record" in header:
        flag = data[:, header.index("record")]
        if not np.all((flag == 0) | (flag == 1)):
            raise LpfError(f"{path}: record column holds values other than 0 and 1")
        if np.any(np.diff(flag) < 0):
            raise LpfError(f"{path}: record column falls back to 0 after the record starts")
        if np.count_nonzero(flag) < 2:
            raise LpfError(f"{path}: fewer than two rows in the record")
        data = data[flag == 1]

    return Wave(path, {name: data[:, index] for index, name in enumerate(header)})


def read_raw(path):
    """Vectors of a real binary raw file that ngspice's write command wrote."""
    path = Path(path)
    if not path.is_file():
        raise LpfError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise LpfError(f"{path}: not a binary raw file")
    lines = data[:marker].decode("utf-8", "replace").splitlines()

    fields = {}
    names = []
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [entry.split()[1] for entry in lines[number + 1:] if entry.strip()]
            break
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise LpfError(f"{path}: complex data, only real raw files are read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise LpfError(f"{path}: no variable or point count") from None
    if len(names) != count:
        raise LpfError(f"{path}: {len(names)} variables listed, {count} declared")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise LpfError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.isfinite(values).all():
        raise LpfError(f"{path}: a value is not finite")
    return Wave(path, {name: values[:, index] for index, name in enumerate(names)})
