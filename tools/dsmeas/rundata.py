"""Files of a bench run: where they are, and their numbers."""

import os

import numpy as np


def run_file(name):
    """A relative name is taken in the run folder that SIGNOFF_DIR names, where it is set."""
    if not os.path.isabs(name) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], name)
    return name


def run_folder_file(name, error):
    """A file of this run's folder; without SIGNOFF_DIR there is no run to read, so error(message)."""
    if not os.environ.get("SIGNOFF_DIR"):
        raise error("SIGNOFF_DIR is not set, so there is no run to read")
    return os.path.join(os.environ["SIGNOFF_DIR"], name)


def read_table(path, error=ValueError, min_rows=1, scale="time"):
    """Columns by name of a wrdata file written with wr_singlescale and wr_vecnames, with the
    analysis's scale first (time, frequency or v-sweep). A missing file raises OSError; anything
    else wrong with it raises error(message)."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != scale:
            raise error(f"{path}: no header with {scale} first")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise error(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise error(f"{path}:{number}: not a number") from None
    if len(rows) < min_rows:
        raise error(f"{path}: too few samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(header)}


def load_numbers(path, min_rows, min_columns, error, what):
    """A finite numeric table of at least min_rows x min_columns, or error(message)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise error(f"{path}: cannot read {what} ({problem})") from problem
    if data.shape[0] < min_rows or data.shape[1] < min_columns:
        raise error(f"{path}: expected {what} in at least {min_columns} columns")
    if not np.all(np.isfinite(data[:, :min_columns])):
        raise error(f"{path}: non-finite values")
    return data
