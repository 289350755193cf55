# =============================================================================
# converter.py   Eight DC codes of the whole converter
# =============================================================================

import concurrent.futures
import os
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import blocks, measure, model, whole  # noqa: E402

INPUTS = [-0.45, -0.3214, -0.1929, -0.0643, 0.0643, 0.1929, 0.3214, 0.45]
SEGMENTS = 1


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


def model_codes(header, netlist, folder):
    """The model's codes from this corner's block runs, with neither the
    noise nor the mismatch that the transistor run lacks."""
    temperature = float(os.environ["SIGNOFF_TEMP"])
    parameters, _ = blocks.measure(header, netlist, folder / "model", temperature, noise=False)
    parameters = replace(parameters, mismatch1=0.0, mismatch2=0.0)
    return model.Converter(parameters).convert(INPUTS, noise=False)


def main():
    header, netlist, folder = whole.environment()
    vdd = float(os.environ["SIGNOFF_VDDD"])
    top = whole.top_level(folder)
    per = len(INPUTS) // SEGMENTS
    groups = [INPUTS[index * per:(index + 1) * per] for index in range(SEGMENTS)]
    stop = whole.code_time(per) + 2 * whole.PERIOD
    decks = [whole.deck(f"converter segment {index}", header, netlist, top, sources(group), stop)
             for index, group in enumerate(groups)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        segments = pool.submit(whole.run, decks, folder)
        modelled = pool.submit(model_codes, header, netlist, folder)
        places, model_found = segments.result(), modelled.result()

    codes = []
    for place, group in zip(places, groups):
        found = whole.codes_of(whole.read_waves(place, ["valid", *whole.BITS]), vdd)
        codes += [whole.code_at(found, whole.code_time(index + 1)) for index in range(len(group))]

    worst, errors = measure.code_error(INPUTS, codes)
    gaps = [int(modelled) - code for modelled, code in zip(model_found, codes)]
    for vin, code, error, gap in zip(INPUTS, codes, errors, gaps):
        print(f"vin {vin:+.4f} V  code {code:4d}  ideal {measure.ideal_code(vin):4d}  error {error:+d}"
              f"  model {code + gap:4d}")
    print(f"code_error_lsb = {worst}")
    print(f"model_gap_lsb = {max(abs(gap) for gap in gaps)}")


if __name__ == "__main__":
    try:
        main()
    except (whole.SegmentError, measure.MeasureError) as error:
        whole.fail(str(error))
