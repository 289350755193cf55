# =============================================================================
# model.py   Behavioural model with this corner's block figures
# =============================================================================

import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import blocks, linearity, measure, model, whole  # noqa: E402

SEED = 1
CYCLES = 921
# The specification's limit on the first-stage comparator's offset spread,
# drawn for both comparators because a corner run has no mismatch
COMPARATOR_OFFSET = 4e-3


def main():
    header, netlist, folder = whole.environment()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    parameters, found = blocks.measure(header, netlist, folder / "blocks", temperature)

    generator = np.random.default_rng(SEED)
    offsets = COMPARATOR_OFFSET * generator.standard_normal(2)
    parameters = replace(parameters, comparator1_offset=offsets[0], comparator2_offset=offsets[1])
    sine, ramp = model.records(parameters, SEED, cycles=CYCLES)
    dnl, inl = linearity.ramp_dnl_inl(ramp)

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"comparator1_offset_mv = {1e3 * offsets[0]:.3f}")
    print(f"comparator2_offset_mv = {1e3 * offsets[1]:.3f}")
    print(f"sndr_db = {measure.sndr_db(sine, CYCLES):.3f}")
    print(f"dnl_lsb = {linearity.worst(dnl):.4f}")
    print(f"inl_lsb = {linearity.worst(inl):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (whole.SegmentError, measure.MeasureError) as error:
        whole.fail(str(error))
