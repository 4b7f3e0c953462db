import os
import sys

import numpy as np


class MeasureError(Exception):
    """A measurement could not be made: a bad file, or a figure the data does not support."""


def fail(message):
    """Print one line `error: message` on stderr and exit 2."""
    print(f"error: {message}", file=sys.stderr)
    sys.exit(2)


def note(message):
    """Print one line `note: message` on stderr (a remark, not a failure)."""
    print(f"note: {message}", file=sys.stderr)


# READING

def read(path, min_rows=2):
    """Read one wrdata file into {column name: array}, complex where the vector is complex.

    Each name is there as written in the header and in lower case.
    Raises MeasureError on a missing, empty, garbled or truncated file, a header that does not
    match the rows, a non-numeric or non-finite number, fewer than min_rows rows, or a scale
    (first column) that does not rise.
    """
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not raw.strip():
        raise MeasureError(f"{path} is empty")
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file (non-ASCII bytes)") from None
    if "\0" in text:
        raise MeasureError(f"{path} is not a text file (NUL bytes)")
    if not text.endswith("\n"):
        raise MeasureError(f"{path} ends without a newline: its last line is cut short")

    lines = text.split("\n")[:-1]
    header, rows = lines[0], lines[1:]
    if not header.strip():
        raise MeasureError(f"{path} has no header line (set wr_vecnames before wrdata)")
    if is_number(header.split()[0]):
        raise MeasureError(f"{path} has no header line of names (set wr_vecnames before wrdata)")

    values = []
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path} line {number} is blank")
        if values and len(fields) != len(values[0]):
            raise MeasureError(f"{path} line {number} has {len(fields)} numbers, line 2 has {len(values[0])}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a field that is not a number") from None
    if len(values) < max(min_rows, 1):
        raise MeasureError(f"{path} has {len(values)} rows of data, at least {max(min_rows, 1)} needed")
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path} line {row + 2} holds a value that is not finite (nan or inf)")

    names = header_names(header, rows[0], data.shape[1])
    if names is None:
        raise MeasureError(f"{path}: the header does not name the {data.shape[1]} columns of the rows")
    scale = data[:, 0]
    if not np.all(np.diff(scale) > 0):
        row = int(np.argmax(np.diff(scale) <= 0))
        raise MeasureError(f"{path}: the scale `{names[0]}` does not rise at line {row + 3}")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column > 0 and column + 1 < len(names) and names[column + 1] == name:
            vector = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vector = data[:, column]
            column += 1
        if name in table:
            raise MeasureError(f"{path}: the column `{name}` is written twice")
        table[name] = vector
    for name in list(table):
        table.setdefault(name.lower(), table[name])
    return table


def header_names(header, first_row, count):
    """The count names of the header line, or None if the header does not give count names.

    Each name sits in a field as wide as a number in the rows (" %-Ns"), or runs on past it when
    longer; a name may hold spaces. A header without spaces inside names splits plainly.
    """
    plain = header.split()
    if len(plain) == count:
        return plain
    width = len(first_row.split()[0].lstrip("+-")) + 2
    names = []
    position = 0
    end_of_names = len(header.rstrip())
    while position < end_of_names:
        if header[position] != " ":
            return None
        end = position + width
        if end < len(header) and header[end] != " ":
            end = header.find(" ", end)
            end = len(header) if end < 0 else end
        names.append(header[position + 1:end].rstrip())
        position = end
    return names if len(names) == count else None


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column(table, name, path="", complex_needed=None):
    """The column `name` of a table from read(), checked for kind. The name is matched as written,
    in lower case, and as the node voltage v(name) (so `wrdata f v(outp)` serves for `outp`)."""
    vector = table.get(name, table.get(name.lower(), table.get(f"v({name.lower()})")))
    where = f"{path}: " if path else ""
    if vector is None:
        shown = ", ".join(sorted(key for key in table if key == key.lower()))
        raise MeasureError(f"{where}no column `{name}` (columns: {shown})")
    if complex_needed is True and not np.iscomplexobj(vector):
        raise MeasureError(f"{where}column `{name}` is real; a complex ac vector was expected")
    if complex_needed is False and np.iscomplexobj(vector):
        raise MeasureError(f"{where}column `{name}` is complex; a real vector was expected")
    return vector


def number_from_file(path):
    """The first number in a small text file that a deck wrote with echo."""
    try:
        with open(path) as handle:
            return float(handle.read().split()[0])
    except (OSError, IndexError, ValueError):
        raise MeasureError(f"cannot read a number from {path}") from None


def frequency_argument(parser):
    """--f0 HZ, or --f0-file FILE holding it."""
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--f0", type=float, help="tone frequency, Hz")
    group.add_argument("--f0-file", help="file holding the tone frequency in Hz")


def frequency_from(args):
    return args.f0 if args.f0 is not None else number_from_file(args.f0_file)


# RUN FOLDERS

Q_CODES = range(0, 8)


def q_codes(text):
    """The Q codes that a run was given: one code as the run states it ("7" or "7.0"), or every code for "all" or
    -1, which the decks take as every code."""
    try:
        value = -1.0 if text == "all" else float(text)
    except ValueError:
        value = None
    if value == -1:
        return list(Q_CODES)
    if value is None or not value.is_integer() or int(value) not in Q_CODES:
        raise MeasureError(f"Q code {text!r} is neither a code {Q_CODES[0]} to {Q_CODES[-1]} nor 'all'")
    return [int(value)]


def code_records(directory, stem, codes, suffix=".dat"):
    """{code: path} of the record of each Q code that the run was given. Every one must be there, and no other."""
    present = {code for code in Q_CODES if os.path.exists(os.path.join(directory, f"{stem}_qc{code}{suffix}"))}
    missing = [code for code in codes if code not in present]
    if missing:
        raise MeasureError(f"{directory} holds no {stem}_qc*{suffix} record for Q code(s) {missing}")
    extra = sorted(present - set(codes))
    if extra:
        raise MeasureError(f"{directory} holds {stem}_qc*{suffix} records for Q code(s) {extra}, which the run was "
                           f"not given (given: {codes})")
    return {code: os.path.join(directory, f"{stem}_qc{code}{suffix}") for code in codes}


# SHARED SIGNAL HELPERS

def check_record(t, *signals, least=3):
    """Arrays of a record as float arrays, checked: same length, finite, time strictly rising."""
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if t.ndim != 1 or len(t) < least:
        raise MeasureError(f"the record has {t.size} points, at least {least} needed")
    if any(array.shape != t.shape for array in arrays):
        raise MeasureError("the record's signals and time points differ in length")
    if not (np.all(np.isfinite(t)) and all(np.all(np.isfinite(array)) for array in arrays)):
        raise MeasureError("the record holds values that are not finite")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("the record's time points do not rise")
    return (t, *arrays)


def zero_crossings(t, v, direction=0):
    """Times where v crosses zero, by linear interpolation between samples.

    direction +1: rising only, -1: falling only, 0: both. A sample exactly at zero counts as positive.
    """
    positive = v >= 0
    rising = ~positive[:-1] & positive[1:]
    falling = positive[:-1] & ~positive[1:]
    crossing = rising if direction > 0 else falling if direction < 0 else rising | falling
    i = np.nonzero(crossing)[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def peak_between(t, y, start, stop):
    """Largest y over start <= t <= stop (t rising), refined by a parabola through the highest
    sample and its neighbours. Returns (time of the peak, value), or None when no sample lies
    in the interval."""
    first, last = np.searchsorted(t, start, "left"), np.searchsorted(t, stop, "right")
    if last <= first:
        return None
    i = first + int(np.argmax(y[first:last]))
    if 0 < i < len(t) - 1:
        # parabola y = a x^2 + b x + y[i] through the three points, x = time from t[i]
        x0, x2 = t[i - 1] - t[i], t[i + 1] - t[i]
        d0, d2 = y[i - 1] - y[i], y[i + 1] - y[i]
        a = (d0 / x0 - d2 / x2) / (x0 - x2)
        b = d0 / x0 - a * x0
        if a < 0:
            vertex = -b / (2 * a)
            if x0 <= vertex <= x2:
                return t[i] + vertex, y[i] - b * b / (4 * a)
    return t[i], y[i]


# PRINTING

def report(figures):
    """Print each figure as `name = number`. Every value must be a finite number."""
    lines = []
    for name, value in figures:
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            lines.append(f"{name} = {int(value)}")
            continue
        value = float(value)
        if not np.isfinite(value):
            raise MeasureError(f"the figure {name} came out {value}")
        lines.append(f"{name} = {value:.7g}")
    print("\n".join(lines))


def argument_parser(description):
    """An argparse parser whose usage errors print `error: ...` and exit 2, like every other fault."""
    import argparse

    parser = argparse.ArgumentParser(description=description)
    parser.error = lambda message: fail(f"{parser.prog}: {message}")
    return parser


def run(measure, argv=None):
    """Run measure(argv) -> list of (name, value) and print them. A MeasureError, or any other
    exception (a fault in the code itself: exit 3), becomes one `error:` line and a non-zero exit."""
    try:
        figures = measure(argv)
        report(figures)
    except MeasureError as error:
        fail(str(error))
    except Exception as error:              # noqa: BLE001 - no traceback in place of the error line
        print(f"error: unexpected {type(error).__name__}: {error} (a fault in measure/, not in the data)",
              file=sys.stderr)
        sys.exit(3)
    return 0
