# Attenuation step extractor

import argparse
import sys

import numpy as np

from arofe import note, print_figure, raw, run

CODES = 8


def gain_db(plot, signal, reference=None):
    """Return the frequencies in ascending order and the gain of signal against reference there."""
    freq = np.asarray(plot.scale.real, dtype=float)
    value = np.asarray(plot.vector(signal))
    if reference is not None:
        base = np.asarray(plot.vector(reference))
        if np.any(base == 0):
            raise ValueError(f"reference vector '{reference}' is zero")
        value = value / base
    magnitude = np.abs(value)
    if np.any(magnitude == 0):
        raise ValueError(f"vector '{signal}' is zero, so its gain has no value in dB")

    # sort by frequency, refusing repeated points
    order = np.argsort(freq, kind="stable")
    freq = freq[order]
    if np.any(np.diff(freq) <= 0):
        raise ValueError("repeated frequency points")
    return freq, 20 * np.log10(magnitude[order])


def steps_db(gains):
    """Return step(n, f) = gain(n, f) - gain(n + 1, f) for every adjacent pair."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim == 0 or gains.shape[0] < 2:
        raise ValueError("steps need at least two codes")
    return gains[:-1] - gains[1:]


def collect(paths, signal, reference=None):
    """Read one AC raw file per code and return the frequencies and the gains (code by frequency)."""
    freq = None
    gains = []
    for path in paths:
        plot = raw.select(raw.read(path), signal, "frequency", str(path))
        if not plot.is_complex:
            raise ValueError(f"{path}: the plot holding '{signal}' is not an AC plot")
        points, gain = gain_db(plot, signal, reference)

        # hold every file to the first one's frequencies
        if freq is None:
            freq = points
        elif len(points) != len(freq) or not np.allclose(points, freq, rtol=1e-9, atol=0):
            raise ValueError(f"{path}: frequencies differ from those of {paths[0]}")
        gains.append(gain)
    return freq, np.array(gains)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.steps",
                                     description="Adjacent gain steps from AC raw files in code order.")
    parser.add_argument("raw", nargs="+", help="AC raw files, code 0 first")
    parser.add_argument("--signal", required=True, help="output vector")
    parser.add_argument("--ref", help="reference vector (gain against 1 V without it)")
    parser.add_argument("--codes", type=int, default=CODES, help="number of codes expected")
    parser.add_argument("--figure", default="step_db", help="name of the printed figure")
    args = parser.parse_args(argv)

    if len(args.raw) != args.codes or args.codes < 2:
        raise ValueError(f"{len(args.raw)} raw files given for {args.codes} codes")
    freq, gains = collect(args.raw, args.signal, args.ref)
    steps = steps_db(gains)
    for code, row in enumerate(steps):
        for point, step in zip(freq, row):
            note(f"codes {code} to {code + 1} at {point / 1e6:.3f} MHz")
            print_figure(args.figure, step)


if __name__ == "__main__":
    sys.exit(run("arofe.steps", main))
