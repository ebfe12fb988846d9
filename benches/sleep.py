# ------------------------------------------------------------------------------
# sleep.py   Figures of the null_phase and sleep_leakage benches
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))

import logic  # noqa: E402


class BenchError(Exception):
    pass


ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CHAR_TOML = os.path.join(ROOT, "char", "char.toml")

# S is read at its 50% point, Z low below 10% and high above 90% of VDD. The
# residual is Z's distance from ground, so that an undershoot counts too.
SLEEP_SHARE = 0.5
LOW_SHARE = 0.1
HIGH_SHARE = 0.9
RESIDUAL_NS = 50.0


# ---- Cells -------------------------------------------------------------------

def sleep_cells(path=CHAR_TOML):
    """Sleep-gated cells of the characteriser's list: name to (data inputs, function)."""
    try:
        with open(path, "rb") as stream:
            cells = tomllib.load(stream)["cell"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BenchError("cannot read the cell list %s: %s" % (path, error))
    found = {}
    for name, cell in sorted(cells.items()):
        inputs = cell.get("inputs", [])
        if "S" not in inputs:
            continue
        if "function" not in cell:
            raise BenchError("%s has S but no function in %s" % (name, path))
        found[name] = ([pin for pin in inputs if pin != "S"], logic.Function(cell["function"], inputs))
    if not found:
        raise BenchError("no sleep-gated cell in %s" % path)
    return found


def high_vectors(inputs, function):
    """Bit strings, in input order, of the DATA vectors that drive Z high with S low."""
    vectors = []
    for number in range(2 ** len(inputs)):
        bits = format(number, "0%db" % len(inputs))
        state = dict(zip(inputs, (int(bit) for bit in bits)))
        state["S"] = 0
        if function.value(state):
            vectors.append(bits)
    return vectors


# ---- Waveforms ---------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BenchError("cannot read %s: %s" % (path, error))
    if len(lines) < 2:
        raise BenchError("%s holds no samples" % path)
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise BenchError("%s does not start with a time column and unique names" % path)
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BenchError("%s line %d has %d values for %d names" % (path, number, len(fields), len(names)))
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise BenchError("%s line %d: '%s' is no number" % (path, number, field))
            if not math.isfinite(value):
                raise BenchError("%s line %d: %s is not finite" % (path, number, field))
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("%s: time does not rise" % path)
    return columns


def crossing(time, values, level, rising, after=None):
    """First time after 'after' at which values cross level in the given sense, or None."""
    for index in range(1, len(time)):
        if after is not None and time[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            share = (level - low) / (high - low)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise BenchError("the run ends at %.3f ns, before %.3f ns" % (time[-1] * 1e9, moment * 1e9))
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


# ---- NULL phase --------------------------------------------------------------

Z_COLUMN = re.compile(r"^v\(z_(\w+?)_([01]+)\)$")


def null_phase(columns, cells):
    """Residual and fall of every case; each case is (cell, vector, residual_pct, fall_ns or None)."""
    for name in ("v(vdd)", "v(s)"):
        if name not in columns:
            raise BenchError("the waveforms hold no %s" % name)
    time = columns["time"]
    vdd = columns["v(vdd)"][0]
    if vdd <= 0:
        raise BenchError("VDD is %g V" % vdd)
    sleep = crossing(time, columns["v(s)"], SLEEP_SHARE * vdd, rising=True)
    if sleep is None:
        raise BenchError("S never rises through %d%% of VDD" % (SLEEP_SHARE * 100))
    start = [index for index, value in enumerate(columns["v(s)"]) if time[index] < sleep and value < LOW_SHARE * vdd]
    if not start:
        raise BenchError("S is never low before it rises")

    cases = []
    for name in columns:
        if name in ("time", "v(vdd)", "v(s)"):
            continue
        match = Z_COLUMN.match(name)
        if not match:
            raise BenchError("column %s is neither v(vdd), v(s) nor v(z_CELL_VECTOR)" % name)
        cell, vector = match.groups()
        if cell not in cells:
            raise BenchError("column %s names %s, which is no sleep-gated cell" % (name, cell))
        if vector not in high_vectors(*cells[cell]):
            raise BenchError("column %s: %s is no vector of %s that drives Z high" % (name, vector, cell))
        values = columns[name]
        before = values[start[-1]]
        if before <= HIGH_SHARE * vdd:
            raise BenchError("%s %s: Z is %.1f%% of VDD before S rises, not high" % (cell, vector, 100 * before / vdd))
        residual = 100.0 * abs(value_at(time, values, sleep + RESIDUAL_NS * 1e-9)) / vdd
        low = crossing(time, values, LOW_SHARE * vdd, rising=False, after=sleep)
        cases.append((cell, vector, residual, None if low is None else (low - sleep) * 1e9))

    for cell, (inputs, function) in sorted(cells.items()):
        run = {vector for name, vector, _, _ in cases if name == cell}
        missing = [vector for vector in high_vectors(inputs, function) if vector not in run]
        if missing:
            raise BenchError("%s: no waveform for the vectors %s (%s)" % (cell, " ".join(missing), "".join(inputs)))
    return cases


def report_null_phase(cases, out):
    for cell in sorted({case[0] for case in cases}):
        own = [case for case in cases if case[0] == cell]
        residual = max(case[2] for case in own)
        print("%s_residual = %.4f" % (cell, residual), file=out)
        falls = [case[3] for case in own]
        if None in falls:
            print("# %s: Z stays above %d%% of VDD for %s" % (cell, LOW_SHARE * 100,
                  " ".join(case[1] for case in own if case[3] is None)), file=out)
        else:
            print("%s_fall = %.4f" % (cell, max(falls)), file=out)
    print("residual_pct = %.4f" % max(case[2] for case in cases), file=out)
    falls = [case[3] for case in cases]
    if None in falls:
        print("# fall_ns has no value: some output never fell below %d%% of VDD" % (LOW_SHARE * 100), file=out)
    else:
        print("fall_ns = %.4f" % max(falls), file=out)


# ---- Leakage -----------------------------------------------------------------

CURRENT_LINE = re.compile(r"^i\(vdd_(\w+)_(awake|sleep)\)\s*=\s*(\S+)$")


def read_currents(path):
    """Current into VDD of each cell and state, in A, from the bench's print file."""
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise BenchError("cannot read %s: %s" % (path, error))
    currents = {}
    for line in lines:
        match = CURRENT_LINE.match(line)
        if not match:
            raise BenchError("%s: cannot read '%s'" % (path, line))
        cell, state, field = match.groups()
        try:
            value = -float(field)
        except ValueError:
            raise BenchError("%s: '%s' is no number" % (path, field))
        if not math.isfinite(value):
            raise BenchError("%s: %s is not finite" % (path, field))
        if (cell, state) in currents:
            raise BenchError("%s: %s %s is given twice" % (path, cell, state))
        currents[(cell, state)] = value
    return currents


def leakage(currents, cells):
    """(cell, awake A, asleep A, ratio) of every sleep-gated cell."""
    unknown = sorted({cell for cell, _ in currents} - set(cells))
    if unknown:
        raise BenchError("currents of %s, which is no sleep-gated cell" % " ".join(unknown))
    rows = []
    for cell in sorted(cells):
        if (cell, "awake") not in currents or (cell, "sleep") not in currents:
            raise BenchError("%s lacks its awake or its asleep current" % cell)
        awake, asleep = currents[(cell, "awake")], currents[(cell, "sleep")]
        if awake <= 0 or asleep <= 0:
            raise BenchError("%s draws %g A awake and %g A asleep; both must flow into VDD" % (cell, awake, asleep))
        rows.append((cell, awake, asleep, asleep / awake))
    return rows


def report_leakage(rows, out):
    for cell, awake, asleep, ratio in rows:
        print("%s_awake_pa = %.4f" % (cell, awake * 1e12), file=out)
        print("%s_sleep_pa = %.4f" % (cell, asleep * 1e12), file=out)
        print("%s_ratio = %.4f" % (cell, ratio), file=out)
    print("worst_ratio = %.4f" % max(row[3] for row in rows), file=out)
    print("worst_na = %.6f" % (max(row[2] for row in rows) * 1e9), file=out)


# ---- Command -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the null_phase and sleep_leakage benches")
    parser.add_argument("bench", choices=["null_phase", "sleep_leakage"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cells", default=CHAR_TOML, help="cell list (default char/char.toml)")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.dir:
            raise BenchError("no run folder: give --dir or set SIGNOFF_DIR")
        cells = sleep_cells(arguments.cells)
        if arguments.bench == "null_phase":
            cases = null_phase(read_table(os.path.join(arguments.dir, "null_phase.txt")), cells)
            report_null_phase(cases, sys.stdout)
        else:
            rows = leakage(read_currents(os.path.join(arguments.dir, "sleep_leakage.txt")), cells)
            report_leakage(rows, sys.stdout)
    except (BenchError, logic.LogicError) as error:
        print("%s: %s" % (arguments.bench, error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
