# Wake-up settling extractor

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from arofe import note, number, print_figure, raw, run
from arofe.fft import check_window, clean, grid_count, interpolate

FINAL_WINDOWS = 10


class DeadChain(ValueError):
    pass


@dataclass
class Result:
    settle: float
    final: float
    ends: np.ndarray
    amplitudes: np.ndarray


def window_amplitudes(time, signal, freq, t0, cycles=16, final_windows=FINAL_WINDOWS, hop=None):
    """Return the end times and tone amplitudes of windows of whole cycles from t0.

    The windows lie back to back, or start every `hop` seconds where it is given.
    """
    time, signal = clean(time, signal)
    if not freq > 0 or cycles < 1 or cycles != int(cycles):
        raise ValueError("the frequency must be positive and the cycle count a positive integer")
    width = cycles / freq
    count = int(np.floor((time[-1] - t0) / width * (1 + 1e-12)))
    if count < final_windows + 1:
        raise ValueError(f"{count} windows of {cycles} cycles fit after t0, "
                         f"need at least {final_windows + 1}")
    stop = t0 + count * width
    check_window(time, t0, stop)
    per_window = -(-grid_count(time, t0, stop, freq) // count)

    # place the window starts
    if hop is None:
        starts = t0 + width * np.arange(count)
    elif not 0 < hop <= width:
        raise ValueError("the hop must be positive and no longer than a window")
    else:
        starts = t0 + hop * np.arange(int(np.floor((stop - width - t0) / hop * (1 + 1e-12))) + 1)

    # demodulate every window on its own uniform grid
    grid = starts[:, None] + width * np.arange(per_window)[None, :] / per_window
    samples = interpolate(time, signal, grid.ravel()).reshape(grid.shape)
    phasor = np.exp(-2j * np.pi * cycles * np.arange(per_window) / per_window)
    amplitudes = 2 * np.abs(samples @ phasor) / per_window
    return starts + width, amplitudes


def settle_time(time, signal, freq, t0, tol_db=0.5, cycles=16, floor=1e-4, final_windows=FINAL_WINDOWS,
                hop=None):
    """Return the time from t0 to the end of the last window outside tol_db of the final amplitude.

    The final amplitude is the median of the last back-to-back windows. With `hop`, the
    windows that are judged start every hop seconds, so the figure moves in steps of hop.
    """
    if final_windows < 1:
        raise ValueError("the final amplitude needs at least one window")
    ends, amplitudes = window_amplitudes(time, signal, freq, t0, cycles, final_windows)
    final = float(np.median(amplitudes[-final_windows:]))
    if final < floor:
        raise DeadChain(f"final amplitude {final:.3g} V is below the floor of "
                        f"{floor:.3g} V, so the chain has not settled")
    if hop is not None:
        ends, amplitudes = window_amplitudes(time, signal, freq, t0, cycles, final_windows, hop)

    with np.errstate(divide="ignore"):
        error = 20 * np.log10(amplitudes / final)
    outside = np.flatnonzero(np.abs(error) > tol_db)
    if outside.size and outside[-1] == len(amplitudes) - 1:
        raise ValueError("the amplitude is still outside the tolerance in the last window")
    settle = ends[outside[-1]] - t0 if outside.size else 0.0
    return Result(settle, final, ends, amplitudes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.settle",
                                     description="Settling time of a tone's amplitude after wake-up.")
    parser.add_argument("raw", help="ngspice raw file")
    parser.add_argument("--signal", required=True, help="output vector")
    parser.add_argument("--freq", required=True, type=number, help="tone frequency in Hz")
    parser.add_argument("--t0", required=True, type=number, help="power-down release time in s")
    parser.add_argument("--tol-db", type=number, default=0.5, help="tolerance band in dB")
    parser.add_argument("--cycles", type=int, default=16, help="tone cycles in a window")
    parser.add_argument("--floor", type=number, default=1e-4,
                        help="lowest final amplitude of a live chain in V")
    parser.add_argument("--final-windows", type=int, default=FINAL_WINDOWS,
                        help="windows at the end whose median is the final amplitude")
    parser.add_argument("--hop", type=number, default=None,
                        help="start a judged window every HOP seconds (default: back to back)")
    parser.add_argument("--figure", default="settle_us", help="name of the printed figure")
    args = parser.parse_args(argv)

    time, signal = raw.load(args.raw, args.signal, "time")
    result = settle_time(time, signal, args.freq, args.t0, args.tol_db,
                         args.cycles, args.floor, args.final_windows, args.hop)
    note(f"{len(result.amplitudes)} windows of {args.cycles} cycles, "
         f"final amplitude {result.final * 1e3:.4f} mV")
    print_figure(args.figure, result.settle * 1e6)


if __name__ == "__main__":
    sys.exit(run("arofe.settle", main))
