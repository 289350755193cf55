# =============================================================================
# converter.py   Eight DC codes of the whole converter
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import measure, whole  # noqa: E402

INPUTS = [-0.45, -0.3214, -0.1929, -0.0643, 0.0643, 0.1929, 0.3214, 0.45]
SEGMENTS = 2


def sources(inputs):
    """Input k is sampled in frame k + 1 and set at 10r of frame k."""
    points_p, points_n = [], []
    for index, vin in enumerate(inputs):
        start = 0 if index == 0 else whole.frame_start(index) + 10 * whole.PERIOD
        if index:
            points_p.append(f"{start:.5e} {0.6 + inputs[index - 1] / 2:.6f}")
            points_n.append(f"{start:.5e} {0.6 - inputs[index - 1] / 2:.6f}")
        points_p.append(f"{start + 1e-9:.5e} {0.6 + vin / 2:.6f}")
        points_n.append(f"{start + 1e-9:.5e} {0.6 - vin / 2:.6f}")
    return [
        f"vinp inp_source 0 pwl({' '.join(points_p)})",
        f"vinn inn_source 0 pwl({' '.join(points_n)})",
        *whole.control_sources(),
    ]


def main():
    header, netlist, folder = whole.environment()
    vdd = float(os.environ["SIGNOFF_VDDD"])
    top = whole.top_level(folder)
    per = len(INPUTS) // SEGMENTS
    groups = [INPUTS[index * per:(index + 1) * per] for index in range(SEGMENTS)]
    stop = whole.code_time(per) + 2 * whole.PERIOD
    decks = [whole.deck(f"converter segment {index}", header, netlist, top, sources(group), stop)
             for index, group in enumerate(groups)]
    places = whole.run(decks, folder)

    codes = []
    for place, group in zip(places, groups):
        found = whole.codes_of(whole.read_waves(place, ["valid", *whole.BITS]), vdd)
        codes += [whole.code_at(found, whole.code_time(index + 1)) for index in range(len(group))]

    worst, errors = measure.code_error(INPUTS, codes)
    for vin, code, error in zip(INPUTS, codes, errors):
        print(f"vin {vin:+.4f} V  code {code:4d}  ideal {measure.ideal_code(vin):4d}  error {error:+d}")
    print(f"code_error_lsb = {worst}")


if __name__ == "__main__":
    try:
        main()
    except (whole.SegmentError, measure.MeasureError) as error:
        whole.fail(str(error))
