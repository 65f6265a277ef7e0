# Single-tone gain extractor

import argparse
import sys

import numpy as np

from arofe import note, number, print_figure, raw, run
from arofe.fft import tone_amplitudes, whole_window


def tone_gain_db(time, signal, freq, ref_amplitude, start):
    """Return the gain in dB of the tone at freq against ref_amplitude, and the window end."""
    if not ref_amplitude > 0:
        raise ValueError("the reference amplitude must be positive")
    if not freq > 0:
        raise ValueError("the tone frequency must be positive")
    time = np.asarray(time, dtype=float)
    stop = whole_window(start, time[-1], freq)
    amplitude = abs(tone_amplitudes(time, signal, [freq], start, stop)[0])
    if amplitude == 0:
        raise ValueError(f"no tone at {freq:.6g} Hz")
    return 20 * np.log10(amplitude / ref_amplitude), stop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.tone",
                                     description="Gain of one tone from a transient raw file.")
    parser.add_argument("raw", help="ngspice raw file")
    parser.add_argument("--signal", required=True, help="output vector")
    parser.add_argument("--freq", required=True, type=number, help="tone frequency in Hz")
    parser.add_argument("--ref-amplitude", required=True, type=number,
                        help="reference amplitude in V")
    parser.add_argument("--start", required=True, type=number,
                        help="start of the analysis window in s")
    parser.add_argument("--figure", default="gain_db", help="name of the printed figure")
    args = parser.parse_args(argv)

    time, signal = raw.load(args.raw, args.signal, "time")
    gain, stop = tone_gain_db(time, signal, args.freq, args.ref_amplitude, args.start)
    note(f"window {args.start * 1e9:.3f} ns to {stop * 1e9:.3f} ns")
    print_figure(args.figure, gain)


if __name__ == "__main__":
    sys.exit(run("arofe.tone", main))
