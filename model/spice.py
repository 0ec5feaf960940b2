import os
import re
import subprocess

import numpy as np

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# ngspice writes these where an analysis or a line of the deck went wrong
NGSPICE_ERRORS = ("Error", "error:", "Timestep too small", "singular matrix",
                  "no such vector", "not found")


class BenchError(Exception):
    """A simulation or its output that the model cannot use."""


def inline(path, seen=()):
    """The deck's lines with every .include replaced by the file it names."""
    path = os.path.abspath(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise BenchError(f"missing include {path}")
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            match = INCLUDE.match(line)
            if match:
                target = os.path.join(os.path.dirname(path), match[1])
                lines += inline(target, seen + (path,))
            else:
                lines.append(line)
    return lines


def assemble(deck, header, netlist, params=None):
    """A runnable deck: the bench's title, the corner's header and cells, the bench, then params.

    The params go after the bench's own lines and before its .end, because
    ngspice keeps the last .param of a name: they override a default that the
    bench sets itself (the fixture's trim_b0..trim_b4).
    """
    lines = inline(deck)
    body = lines[1:]
    end = len(body)
    while end > 0 and not body[end - 1].strip():
        end -= 1
    if end > 0 and body[end - 1].strip().lower() == ".end":
        end -= 1
    settings = [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    out = [lines[0], f".include {header}", f".include {netlist}"] + body[:end] + settings + body[end:]
    return "\n".join(out) + "\n"


def run(deck, header, netlist, folder, params=None, expect=()):
    """Runs one deck in its own folder; fails on an ngspice error or a missing output file."""
    os.makedirs(folder, exist_ok=True)
    name = os.path.splitext(os.path.basename(deck))[0]
    folder = os.path.abspath(folder)
    deck_path = os.path.join(folder, name + ".sp")
    with open(deck_path, "w") as handle:
        handle.write(assemble(deck, header, netlist, params))
    for stale in expect:
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log_text = handle.read()
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {deck_path}")
    for line in log_text.splitlines():
        if any(word in line for word in NGSPICE_ERRORS) and "warning" not in line.lower():
            raise BenchError(f"{log_path}: {line.strip()}")
    for output in expect:
        if not os.path.isfile(os.path.join(folder, output)):
            raise BenchError(f"{deck_path} wrote no {output}")
    return log_text


def read_printed(path):
    """Every value that ngspice printed as "name = number"; other lines are passed over."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = VALUE.match(line)
            if match:
                try:
                    values[match[1].lower()] = float(match[2])
                except ValueError:
                    continue
    return values


def read_values(path, names):
    """Named values that ngspice printed ("name = number"); each must be there as a finite number."""
    values = read_printed(path)
    for name in names:
        if name not in values or not np.isfinite(values[name]):
            raise BenchError(f"{path}: no value for {name}")
    return {name: values[name] for name in names}


def read_table(path, vectors, complex_values):
    """wrdata columns: per vector a scale column, then the real part (and the imaginary part).

    Returns the frequency and one array per vector. Every row must have every
    column, the scale must rise, and no value may be NaN or infinite.
    """
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    width = 3 if complex_values else 2
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != width * vectors:
                raise BenchError(f"{path}:{number}: {len(fields)} columns, expected {width * vectors}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number")
    if len(rows) < 10:
        raise BenchError(f"{path}: {len(rows)} rows, too few for a fit")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: NaN or infinite value")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError(f"{path}: frequency does not rise from above zero")
    columns = []
    for k in range(vectors):
        base = k * width
        if not np.allclose(table[:, base], frequency):
            raise BenchError(f"{path}: vector {k + 1} has another scale")
        if complex_values:
            columns.append(table[:, base + 1] + 1j * table[:, base + 2])
        else:
            columns.append(table[:, base + 1])
    return frequency, columns
