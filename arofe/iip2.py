# Two-tone IIP2 extractor

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from arofe import note, number, print_figure, raw, run
from arofe.fft import common_base, level_dbv, tone_amplitudes, whole_window

# Refuse IM2 products this far under their fundamental, as the IIP3
# extractor does, so that a bench with no IM2 reports no huge intercept.
FLOOR_DBC = 120

# A square law puts half the f1+f2 amplitude at 2f1, so the 2f1 product
# reads 6.02 dB lower for the same intercept.
HARMONIC_DB = 20 * np.log10(2)


@dataclass
class Product:
    name: str
    freq: float
    fund_freq: float
    fund_dbv: float
    im2_dbv: float
    iip2_dbm: float


def iip2(time, signal, tones, pin_dbm, start, stop=None, products=("sum", "harmonic")):
    """Return the input-referred IIP2 of the f1+f2 and 2f1 products of a two-tone transient.

    f1 is the first tone given, so the harmonic product is read at twice that tone and
    compared with it."""
    first, second = (float(tone) for tone in tones)
    if not (first > 0 and second > 0 and first != second):
        raise ValueError("the two tones must be positive and distinct")
    unknown = set(products) - {"sum", "harmonic"}
    if unknown or not products:
        raise ValueError(f"products must be sum or harmonic, not {sorted(unknown) or 'none'}")

    # window whole periods of the common base of both tones
    time = np.asarray(time, dtype=float)
    if stop is None:
        stop = whole_window(start, time[-1], common_base([first, second]))
    freqs = [first, second, first + second, 2 * first]
    amplitudes = np.abs(tone_amplitudes(time, signal, freqs, start, stop))
    levels = [level_dbv(amplitude) for amplitude in amplitudes]

    # refer the sum to the mean of both tones and the harmonic to its own tone
    results = []
    if "sum" in products:
        fund = (levels[0] + levels[1]) / 2
        results.append(("sum", freqs[2], fund, levels[2], 0.0))
    if "harmonic" in products:
        results.append(("harmonic", freqs[3], levels[0], levels[3], HARMONIC_DB))
    out = []
    for name, freq, fund, im2, offset in results:
        if fund - im2 > FLOOR_DBC:
            raise ValueError(f"IM2 product at {freq / 1e6:.3f} MHz lies {fund - im2:.1f} dB "
                             f"under its fundamental, below the extraction floor of "
                             f"{FLOOR_DBC} dB")
        out.append(Product(name, freq, first if name == "harmonic" else (first + second) / 2,
                           fund, im2, pin_dbm + fund - im2 - offset))
    return out, start, stop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.iip2",
                                     description="Two-tone IIP2 from a transient raw file.")
    parser.add_argument("raw", help="ngspice raw file")
    parser.add_argument("--signal", required=True, help="output vector, e.g. outd")
    parser.add_argument("--tones", required=True, nargs=2, type=number,
                        metavar=("F1", "F2"), help="tone frequencies in Hz, 2f1 is read")
    parser.add_argument("--pin-dbm", required=True, type=number,
                        help="available input power of each tone in dBm")
    parser.add_argument("--start", required=True, type=number,
                        help="start of the analysis window in s")
    parser.add_argument("--figure", default="iip2_dbm", help="name of the printed figure")
    args = parser.parse_args(argv)

    time, signal = raw.load(args.raw, args.signal, "time")
    products, start, stop = iip2(time, signal, args.tones, args.pin_dbm, args.start)
    note(f"window {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns")
    for product in products:
        note(f"{product.name} product {product.freq / 1e6:.3f} MHz at {product.im2_dbv:.2f} dBV, "
             f"fundamental {product.fund_dbv:.2f} dBV, IIP2 {product.iip2_dbm:.2f} dBm")
    for product in products:
        print_figure(args.figure, product.iip2_dbm)


if __name__ == "__main__":
    sys.exit(run("arofe.iip2", main))
