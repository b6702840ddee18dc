"""Transient records written by ngspice wrdata"""

import os


class RecordError(Exception):
    pass


def record_path(given, name):
    """Return the record given, or the one of that name in the sign-off run folder."""
    if given is not None:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("no record given and SIGNOFF_DIR unset")
    return os.path.join(folder, name)


def supply(given):
    """Return the supply given, or the run's corner supply."""
    if given is not None:
        return given
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def read_record(path, columns):
    """Return rows of time followed by the given number of signal columns."""
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'")
            if any(value != value for value in values):
                raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'")
            # wrdata repeats the time column before every vector
            if len(values) == 2 * columns:
                values = [values[0]] + values[1::2]
            if len(values) != columns + 1:
                raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
            rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: too few rows")
    for before, after in zip(rows, rows[1:]):
        if after[0] < before[0]:
            raise RecordError(f"{path}: time runs backwards at {after[0]:g}")
    return rows


def crossings(rows, column, level, rising):
    times = []
    for before, after in zip(rows, rows[1:]):
        a, b = before[column], after[column]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            fraction = (level - a) / (b - a)
            times.append(before[0] + fraction * (after[0] - before[0]))
    return times


def value_at(rows, column, time):
    if time < rows[0][0] or time > rows[-1][0]:
        raise RecordError(f"time {time:g} outside the record")
    low, high = 0, len(rows) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if rows[middle][0] <= time:
            low = middle
        else:
            high = middle
    t0, t1 = rows[low][0], rows[high][0]
    if t1 == t0:
        return rows[low][column]
    fraction = (time - t0) / (t1 - t0)
    return rows[low][column] + fraction * (rows[high][column] - rows[low][column])


def sampled_words(rows, vdd, start, input_column, sample_column, load_column, bit_columns,
                  read="between"):
    """Pair the input at each falling sample edge with the word loaded for it.

    With read="between" the bits are a register's outputs, read halfway
    between the first rising load edge after the sample, which brings the word
    out, and the next one. With read="load" they are the register's inputs,
    read at that first load edge, where the register takes them. Every bit must
    be at a logic level there.
    """
    if read not in ("between", "load"):
        raise ValueError(f"unknown read point {read!r}")
    level = vdd / 2
    sample_edges = [t for t in crossings(rows, sample_column, level, rising=False) if t >= start]
    load_edges = crossings(rows, load_column, level, rising=True)
    pairs = []
    for edge in sample_edges:
        following = [t for t in load_edges if t > edge]
        if len(following) < 2:
            break
        if read == "between":
            read_time = (following[0] + following[1]) / 2
        else:
            read_time = following[0]
        vin = value_at(rows, input_column, edge)
        word = 0
        for index, column in enumerate(bit_columns):
            bit = value_at(rows, column, read_time)
            if level * 0.4 < bit < level * 1.6:
                raise RecordError(f"bit at {bit:.3f} V is no logic level at {read_time:g} s")
            if bit > level:
                word |= 1 << index
        pairs.append((vin, word))
    return pairs
