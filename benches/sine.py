# =============================================================================
# sine.py   Coherent sine record and power of the whole converter
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import measure, whole  # noqa: E402

RECORD = 32
CYCLES = 7
SEGMENTS = 4
FREQUENCY = CYCLES / RECORD / whole.FRAME
AMPLITUDE = 0.5 * 10 ** (-1 / 20)


def sources(first):
    """Code first + k is sampled in frame k + 1 of the segment."""
    phase = 360 * (CYCLES * first / RECORD - FREQUENCY * whole.sampling_instant(1))
    half = AMPLITUDE / 2
    return [
        f"vinp inp_source 0 sin(0.6 {half:.6f} {FREQUENCY:.6e} 0 0 {phase:.6f})",
        f"vinn inn_source 0 sin(0.6 {-half:.6f} {FREQUENCY:.6e} 0 0 {phase:.6f})",
        *whole.control_sources(),
    ]


def main():
    header, netlist, folder = whole.environment()
    vdd = float(os.environ["SIGNOFF_VDDD"])
    top = whole.top_level(folder)
    per = RECORD // SEGMENTS
    stop = whole.code_time(per) + 2 * whole.PERIOD
    currents = [f"i({source})" for source, _ in whole.SOURCES]
    voltages = [f"v({node})" for _, node in whole.SOURCES]
    decks = [whole.deck(f"sine segment {index}", header, netlist, top, sources(index * per), stop, [*voltages, *currents])
             for index in range(SEGMENTS)]
    places = whole.run(decks, folder)

    codes, powers = [], []
    for place in places:
        names = ["valid", *whole.BITS, *voltages, *currents]
        waves = whole.read_waves(place, names)
        found = whole.codes_of(waves, vdd)
        codes += [whole.code_at(found, whole.code_time(frame)) for frame in range(1, per + 1)]
        start, end = whole.frame_start(1), whole.frame_start(per + 1)
        powers.append(sum(measure.average_power(waves["time"], waves[voltage], -waves[current], start, end)
                          for voltage, current in zip(voltages, currents)))

    print("record: " + " ".join(str(code) for code in codes))
    print(f"sndr_db = {measure.sndr_db(codes, CYCLES):.3f}")
    print(f"power_mw = {1e3 * sum(powers) / len(powers):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (whole.SegmentError, measure.MeasureError) as error:
        whole.fail(str(error))
