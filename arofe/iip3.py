# Two-tone IIP3 extractor

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from arofe import note, number, print_figure, raw, run
from arofe.fft import common_base, level_dbv, tone_amplitudes, whole_window

# Refuse IM3 products this far under their fundamental. The resampled FFT
# leaves a residue near -150 dBc, and a bench with no IM3 at all would
# otherwise report an enormous IIP3.
FLOOR_DBC = 120


@dataclass
class Side:
    im3_freq: float
    fund_freq: float
    fund_dbv: float
    im3_dbv: float
    iip3_dbm: float


@dataclass
class Result:
    iip3_dbm: float
    lower: Side
    upper: Side
    start: float
    stop: float


def iip3(time, signal, tones, pin_dbm, start, stop=None):
    """Return the worst-side IIP3 of a two-tone transient, with both sides."""
    low, high = sorted(float(tone) for tone in tones)
    if not 0 < low < high:
        raise ValueError("the two tones must be positive and distinct")
    if 2 * low - high <= 0:
        raise ValueError("the lower IM3 product 2f1-f2 falls at or below 0 Hz")

    # window whole periods of the common base of both tones
    time = np.asarray(time, dtype=float)
    if stop is None:
        stop = whole_window(start, time[-1], common_base([low, high]))
    freqs = [low, high, 2 * low - high, 2 * high - low]
    amplitudes = np.abs(tone_amplitudes(time, signal, freqs, start, stop))
    levels = [level_dbv(amplitude) for amplitude in amplitudes]

    # compare each IM3 product with its nearer fundamental
    sides = []
    for fund, im3 in ((0, 2), (1, 3)):
        if levels[fund] - levels[im3] > FLOOR_DBC:
            raise ValueError(f"IM3 product at {freqs[im3] / 1e6:.3f} MHz lies "
                             f"{levels[fund] - levels[im3]:.1f} dB under its fundamental, "
                             f"below the extraction floor of {FLOOR_DBC} dB")
        value = pin_dbm + (levels[fund] - levels[im3]) / 2
        sides.append(Side(freqs[im3], freqs[fund], levels[fund], levels[im3], value))
    worst = min(side.iip3_dbm for side in sides)
    return Result(worst, sides[0], sides[1], start, stop)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.iip3",
                                     description="Two-tone IIP3 from a transient raw file.")
    parser.add_argument("raw", help="ngspice raw file")
    parser.add_argument("--signal", required=True, help="output vector, e.g. outd")
    parser.add_argument("--tones", required=True, nargs=2, type=number,
                        metavar=("F1", "F2"), help="tone frequencies in Hz")
    parser.add_argument("--pin-dbm", required=True, type=number,
                        help="available input power of each tone in dBm")
    parser.add_argument("--start", required=True, type=number,
                        help="start of the analysis window in s")
    parser.add_argument("--figure", default="iip3_dbm", help="name of the printed figure")
    args = parser.parse_args(argv)

    time, signal = raw.load(args.raw, args.signal, "time")
    result = iip3(time, signal, args.tones, args.pin_dbm, args.start)
    note(f"window {result.start * 1e9:.3f} ns to {result.stop * 1e9:.3f} ns")
    for label, side in (("lower", result.lower), ("upper", result.upper)):
        note(f"{label} side: fundamental {side.fund_freq / 1e6:.3f} MHz at "
             f"{side.fund_dbv:.2f} dBV, IM3 {side.im3_freq / 1e6:.3f} MHz at "
             f"{side.im3_dbv:.2f} dBV, IIP3 {side.iip3_dbm:.2f} dBm")
    print_figure(args.figure, result.iip3_dbm)


if __name__ == "__main__":
    sys.exit(run("arofe.iip3", main))
