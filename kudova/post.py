# =============================================================================
# post.py   Shared steps of the benches' post scripts
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from kudova.measure import MeasureError


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def read_columns(path, count):
    """A wrdata file, which writes the sweep variable before every vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count:
        raise MeasureError(f"{path.name} has {data.shape[1]} columns, not {count}")
    return data


def run(main):
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
