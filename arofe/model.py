# Cascade model of the front end

import argparse
import json
import sys
from datetime import date
from pathlib import Path

import numpy as np
import skrf
from skrf.network import cascade_list, z2s

from arofe import note, raw, run as run_main
from arofe.steps import CODES, steps_db
from arofe.sweep import describe_blocks, netlist_cells

K_BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 75.0
STEP_DB = 3.0
REAR_STATES = ("thru", "r3", "r6", "r9")
SUMMARY = "model_summary.json"
MISFIT = 1e-3


def code_states(code):
    """Return the att_in state (0 or 1) and the att_rear state of a code."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return int(code >= 4), REAR_STATES[code % 4]


def two_port(freq, z, noise=None):
    """Return a Network from Z-parameters, with its noise as Z-form correlation if given.

    The noise matrix holds <e1 e1*>, <e1 e2*> and so on, the one-sided spectral
    densities (V^2/Hz) of the open-circuit noise voltages at both ports.
    """
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if z.shape != (len(freq), 2, 2):
        raise ValueError(f"Z-parameters of shape {z.shape} for {len(freq)} frequencies")
    if not np.all(np.isfinite(z)):
        raise ValueError("non-finite Z-parameter")
    if np.any(z[:, 1, 0] == 0):
        raise ValueError("Z21 is zero, the block passes no signal")
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    network = skrf.Network(frequency=frequency, s=z2s(z, Z0), z0=Z0)
    if noise is not None:
        network.noise = abcd_noise(z, noise)
        network.noise_freq = frequency
    return network


def abcd_noise(z, noise):
    """Move a Z-form noise correlation matrix to the chain (ABCD) form.

    With both ports open, the input noise voltage is e1 - A e2 and the input
    noise current is -C e2.
    """
    z = np.asarray(z, dtype=complex)
    noise = np.asarray(noise, dtype=complex)
    if noise.shape != z.shape:
        raise ValueError(f"noise matrix of shape {noise.shape} against Z of shape {z.shape}")
    transform = np.zeros_like(z)
    transform[:, 0, 0] = 1
    transform[:, 0, 1] = -z[:, 0, 0] / z[:, 1, 0]
    transform[:, 1, 1] = -1 / z[:, 1, 0]
    return transform @ noise @ np.conj(np.swapaxes(transform, 1, 2))


def termination_gain(z, termination):
    """Return k = Z21 / (Z11 + Zt), the open-circuit output noise weight of e1 with port 1 terminated."""
    return z[:, 1, 0] / (z[:, 0, 0] + termination)


def noise_correlation(z, input_psd, output_psd, terminated):
    """Solve the Z-form noise matrix from open and terminated noise runs.

    input_psd and output_psd are the one-sided spectra at ports 1 and 2 with both
    ports open. terminated is a list of (Zt, psd): the spectrum at port 2 with port 1
    closed by a noiseless Zt, which is |e2 - k e1|^2 with k = Z21 / (Z11 + Zt).
    """
    z = np.asarray(z, dtype=complex)
    input_psd = np.asarray(input_psd, dtype=float)
    output_psd = np.asarray(output_psd, dtype=float)
    if len(terminated) < 2:
        raise ValueError("the cross-correlation needs at least two terminated runs")
    for psd in [input_psd, output_psd] + [np.asarray(psd) for _, psd in terminated]:
        if psd.shape != (len(z),) or not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise ValueError("noise spectrum of the wrong length, or negative or non-finite")

    # solve Re(k c) = (|e2|^2 + |k|^2 |e1|^2 - psd) / 2 for c = <e1 e2*>
    cross = np.zeros(len(z), dtype=complex)
    for index in range(len(z)):
        rows = []
        values = []
        scale = 0
        for termination, psd in terminated:
            k = termination_gain(z[index:index + 1], np.atleast_1d(termination)[index])[0]
            rows.append([k.real, -k.imag])
            values.append((output_psd[index] + abs(k) ** 2 * input_psd[index] - psd[index]) / 2)
            scale = max(scale, output_psd[index], abs(k) ** 2 * input_psd[index], psd[index])
        rows = np.array(rows)
        values = np.array(values)
        solution, _, rank, _ = np.linalg.lstsq(rows, values, rcond=None)
        if rank < 2:
            raise ValueError("the terminations do not separate the real and imaginary correlation")

        # a third termination must agree with the first two
        misfit = np.max(np.abs(rows @ solution - values)) * 2 / scale
        if misfit > MISFIT:
            raise ValueError(f"the terminated noise runs disagree by {misfit:.2e} of the largest noise term")
        cross[index] = solution[0] + 1j * solution[1]

    noise = np.zeros((len(z), 2, 2), dtype=complex)
    noise[:, 0, 0] = input_psd
    noise[:, 1, 1] = output_psd
    noise[:, 0, 1] = cross
    noise[:, 1, 0] = np.conj(cross)
    return noise


def cascade(networks):
    """Cascade two-ports in signal order."""
    if not networks:
        raise ValueError("nothing to cascade")
    return cascade_list(list(networks))


def voltage_gain(network, source_ohm):
    """Return Vout / (Vs / 2) with the source behind source_ohm and port 2 open."""
    abcd = network.a
    return 2 / (abcd[:, 0, 0] + source_ohm * abcd[:, 1, 0])


def gain_db(network, source_ohm):
    return 20 * np.log10(np.abs(voltage_gain(network, source_ohm)))


def noise_factor(noise, source_ohm):
    """Return F of an ABCD noise matrix for a source of source_ohm at T0."""
    source = np.asarray(source_ohm, dtype=complex) * np.ones(len(noise))
    if np.any(source.real <= 0):
        raise ValueError("the source must have a positive resistance")
    excess = (noise[:, 0, 0] + np.conj(source) * noise[:, 0, 1] + source * noise[:, 1, 0]
              + np.abs(source) ** 2 * noise[:, 1, 1])
    return 1 + excess.real / (4 * K_BOLTZMANN * T0 * source.real)


def noise_figure_db(network, source_ohm):
    if not network.noisy:
        raise ValueError("the network carries no noise")
    return 10 * np.log10(noise_factor(network.n, source_ohm))


def step_errors_db(gains):
    """Return each adjacent step less 3 dB."""
    return steps_db(gains) - STEP_DB


def output_impedance(network, source_ohm):
    """Return the impedance seen back into port 2 with the source at port 1."""
    abcd = network.a
    return ((abcd[:, 0, 1] + abcd[:, 1, 1] * source_ohm)
            / (abcd[:, 0, 0] + abcd[:, 1, 0] * source_ohm))


def open_input_impedance(network):
    """Return the impedance into port 1 with port 2 open."""
    abcd = network.a
    return abcd[:, 0, 0] / abcd[:, 1, 0]


def cascade_iip3_db(gains_db, iip3_db):
    """Return the chain's input-referred IIP3 from each stage's own.

    gains_db[i] is the gain from the chain's input to stage i's input, and
    iip3_db[i] is stage i's IIP3 referred to its own input, in the same units.
    Each stage's IM3 is taken to add in phase.
    """
    gains_db = np.asarray(gains_db, dtype=float)
    iip3_db = np.asarray(iip3_db, dtype=float)
    if gains_db.shape != iip3_db.shape or gains_db.ndim != 1 or not len(gains_db):
        raise ValueError("one gain and one IIP3 are needed for each stage")
    if not (np.all(np.isfinite(gains_db)) and np.all(np.isfinite(iip3_db))):
        raise ValueError("non-finite stage gain or IIP3")
    return -10 * np.log10(np.sum(10 ** ((gains_db - iip3_db) / 10)))


def stage_input_gains_db(networks, source_ohm):
    """Return the gain from the source EMF to each stage's input after the first network, across the band.

    networks are the chain's two-ports in signal order, the first being the source's own network.
    The row of stage i is Vin_i / Vs with the chain's output open.
    """
    full = cascade(networks)
    total = full.a[:, 0, 0] + source_ohm * full.a[:, 1, 0]
    return np.array([20 * np.log10(np.abs(cascade(networks[index:]).a[:, 0, 0] / total))
                     for index in range(1, len(networks))])


def band_iip3_dbm(networks, source_ohm, iip3_dbv):
    """Return the chain's IIP3 in dBm at each frequency, from each stage's own IIP3 in dBV at its input."""
    gains = stage_input_gains_db(networks, source_ohm)
    if gains.shape[0] != len(iip3_dbv):
        raise ValueError(f"{gains.shape[0]} stages but {len(iip3_dbv)} stage IIP3 values")
    return np.array([emf_to_dbm(cascade_iip3_db(gains[:, index], iip3_dbv), source_ohm)
                     for index in range(gains.shape[1])])


def emf_to_dbm(emf_dbv, source_ohm):
    """Return the available power in dBm of a tone of emf_dbv (peak) behind source_ohm."""
    return emf_dbv - 10 * np.log10(8 * source_ohm) + 30


def dbm_to_emf(power_dbm, source_ohm):
    """Return the peak open-circuit amplitude in V that makes power_dbm available."""
    return np.sqrt(8 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))


def read_spectrum(path):
    """Return the frequencies and one-sided PSD (V^2/Hz) of a noise spectrum raw file."""
    plot = raw.select(raw.read(path), "onoise_spectrum", "frequency", str(path))
    density = np.asarray(plot.vector("onoise_spectrum")).real
    return np.asarray(plot.scale.real, dtype=float), density ** 2


def read_ac(path, names):
    """Return the frequencies and the named complex vectors of an AC raw file."""
    plot = raw.select(raw.read(path), names[0], "frequency", str(path))
    if not plot.is_complex:
        raise ValueError(f"{path}: not an AC plot")
    return np.asarray(plot.scale.real, dtype=float), {name: np.asarray(plot.vector(name)) for name in names}


def subset(freq, points):
    """Return the indices of points within freq, which must hold every one of them."""
    indices = []
    for point in points:
        found = np.nonzero(np.isclose(freq, point, rtol=1e-9, atol=0))[0]
        if len(found) != 1:
            raise ValueError(f"{point / 1e6:.3f} MHz is not on the AC grid")
        indices.append(found[0])
    return np.array(indices)


def load_summaries(folder, corners=None):
    """Read each corner's summary under folder, which holds one signoff out folder a corner."""
    summaries = sorted(Path(folder).glob(f"*/spec/model/*/{SUMMARY}"))
    if not summaries:
        raise ValueError(f"no {SUMMARY} under {folder}")
    loaded = []
    for path in summaries:
        try:
            summary = json.loads(path.read_text())
            loaded.append({**summary, "folder": str(path.parent)})
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: {error}") from error
    if corners:
        found = {summary.get("corner") for summary in loaded}
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise ValueError(f"no model run under {folder} for {', '.join(missing)}")
        loaded = sorted((summary for summary in loaded if summary.get("corner") in corners),
                        key=lambda summary: corners.index(summary["corner"]))
    return loaded


def netlist_words(summaries):
    """Say which blocks the model runs took from layout, from each run's cells.spice."""
    kinds = {netlist_cells(summary["folder"]) for summary in summaries}
    if len(kinds) != 1:
        raise ValueError("the model runs were not all made on the same extracted blocks")
    return describe_blocks(*kinds.pop())


def table(summaries):
    """Return the text of the per-corner table."""
    lines = ["| Corner | Code | Model gain at 1550 MHz (dB) | Transistor gain (dB) | Error (dB) "
             "| Step to next, 1550 MHz (dB) | Step error (dB) | NF at 1550 MHz (dB) | IIP3 (dBm) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for summary in summaries:
        try:
            corner = summary["corner"]
            codes = summary["codes"]
            steps = summary["steps_1550_db"]
            for code, row in enumerate(codes):
                step = f"{steps[code]:.2f}" if code < len(steps) else ""
                error = f"{steps[code] - STEP_DB:+.2f}" if code < len(steps) else ""
                nf = f"{summary['nf_1550_db']:.2f}" if code == 0 else ""
                iip3 = f"{summary['iip3_dbm']:.2f}" if code == 0 else ""
                lines.append(f"| {corner} | {code} | {row['model_db']:.2f} | {row['chain_db']:.2f} "
                             f"| {row['model_db'] - row['chain_db']:+.3f} | {step} | {error} | {nf} | {iip3} |")
        except (KeyError, TypeError, IndexError) as error:
            raise ValueError(f"summary of corner {summary.get('corner', '?')} is incomplete: {error}") from error
    return "\n".join(lines)


def iip3_table(summaries, mhz=(950, 1550, 2150)):
    """Return the text of the model's IIP3 of every code at chosen frequencies."""
    lines = ["| Corner | Code | " + " | ".join(f"IIP3 at {value} MHz (dBm)" for value in mhz) + " |",
             "|---|---|" + "---|" * len(mhz)]
    for summary in summaries:
        try:
            corner = summary["corner"]
            band = np.asarray(summary["iip3_band"]["mhz"], dtype=float)
            rows = summary["iip3_band"]["dbm"]
            columns = []
            for value in mhz:
                found = np.nonzero(np.isclose(band, value, rtol=0, atol=1e-6))[0]
                if len(found) != 1:
                    raise ValueError(f"{value} MHz is not on the model's band grid")
                columns.append(found[0])
            for code, row in enumerate(rows):
                lines.append(f"| {corner} | {code} | " + " | ".join(f"{row[index]:.1f}" for index in columns) + " |")
        except (KeyError, TypeError, IndexError) as error:
            raise ValueError(f"summary of corner {summary.get('corner', '?')} has no band IIP3: {error}") from error
    return "\n".join(lines)


RECORD = """.. Generated by make model (python3 -m arofe.model table --record), do not edit.

Model record
============

These figures come from the Python model, not from transistor runs. The model
bench ran at each corner on {date}, with {netlists}. A
two-tone transient of every code across the band would take hours of
simulation, so IIP3 over the band is taken from the model alone. Each stage's
own IIP3 was measured at 960 and 980 MHz in its code 0 state, between the
impedances of its neighbours, and is held across the band and the codes. The
gains to each stage follow the code and the frequency.

Gain and steps at 1550 MHz
--------------------------

{gains}

IIP3 of every code
------------------

{iip3}
"""


def markdown_to_rst(text):
    """Return a markdown pipe table as an rst list-table."""
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in text.splitlines() if line.strip() and not line.startswith(("|---", "#"))]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.model",
                                     description="Print the model's figures from the model bench's runs.")
    parser.add_argument("action", choices=["table"])
    parser.add_argument("folder", help="folder that holds one signoff out folder a corner")
    parser.add_argument("--corners", nargs="+", help="corners that must all be present, in table order")
    parser.add_argument("--record", help="also write the tables as a generated rst record")
    args = parser.parse_args(argv)
    summaries = load_summaries(args.folder, args.corners)
    note(f"{len(summaries)} corners under {args.folder}")
    gains = table(summaries)
    iip3 = iip3_table(summaries)
    print(gains)
    print()
    print("Model IIP3 of every code, each stage's own IIP3 held at its 970 MHz value")
    print(iip3)
    if args.record:
        netlists = netlist_words(summaries)
        Path(args.record).write_text(RECORD.format(date=date.today().isoformat(), netlists=netlists,
                                                   gains=markdown_to_rst(gains),
                                                   iip3=markdown_to_rst(iip3)))
        note(f"wrote {args.record}")


if __name__ == "__main__":
    sys.exit(run_main("arofe.model", main))
