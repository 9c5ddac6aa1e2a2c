"""Files of a bench run: where they are, and their numbers."""

import os

import numpy as np


def run_file(name):
    """A relative name is taken in the run folder that SIGNOFF_DIR names, where it is set."""
    if not os.path.isabs(name) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], name)
    return name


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
