# Cascade model tests

import json

import numpy as np
import pytest

from arofe import model, modelbench
from arofe.raw import RawError

Z0 = 75.0
FREQS = np.linspace(950e6, 2150e6, 13)


def tee(loss_db, freq=FREQS):
    """Z-parameters of a matched 75 ohm T pad."""
    k = 10 ** (loss_db / 20)
    series = Z0 * (k - 1) / (k + 1)
    shunt = 2 * Z0 * k / (k ** 2 - 1)
    z = np.array([[series + shunt, shunt], [shunt, series + shunt]], dtype=complex)
    return np.broadcast_to(z, (len(freq), 2, 2)).copy()


def shunt(resistance, freq=FREQS):
    return np.broadcast_to(np.full((2, 2), resistance, dtype=complex), (len(freq), 2, 2)).copy()


def amplifier(gm, r_in, r_out, freq=FREQS):
    z = np.array([[r_in, 0], [-gm * r_in * r_out, r_out]], dtype=complex)
    return np.broadcast_to(z, (len(freq), 2, 2)).copy()


def thermal(z, temperature=model.T0):
    """Noise of a passive reciprocal network at one temperature, 2kT(Z + Z^H)."""
    return 2 * model.K_BOLTZMANN * temperature * (z + np.conj(np.swapaxes(z, 1, 2)))


def test_matched_pads_cascade():
    chain = model.cascade([model.two_port(FREQS, tee(3)), model.two_port(FREQS, tee(6)),
                           model.two_port(FREQS, shunt(Z0))])
    gain = model.gain_db(chain, Z0)
    print("two matched pads into 75 ohm:", gain[0])
    assert np.allclose(gain, -9, atol=1e-9)


def test_amplifier_into_load_keeps_factor_and_sign():
    gm, r_in, r_out, load, source = 0.04, 120.0, 400.0, 200.0, Z0
    chain = model.cascade([model.two_port(FREQS, amplifier(gm, r_in, r_out)), model.two_port(FREQS, shunt(load))])
    gain = model.voltage_gain(chain, source)
    expected = -2 * gm * (r_out * load / (r_out + load)) * r_in / (r_in + source)
    print("amplifier gain", gain[0], "expected", expected)
    assert np.allclose(gain, expected, rtol=1e-9)
    assert np.all(gain.real < 0)


def test_pad_noise_figure_is_its_loss():
    for loss in (3, 6):
        pad = model.two_port(FREQS, tee(loss), thermal(tee(loss)))
        print(f"{loss} dB pad at 290 K: NF {model.noise_figure_db(pad, Z0)[0]:.4f} dB")
        assert np.allclose(model.noise_figure_db(pad, Z0), loss, atol=1e-9)
    chain = model.cascade([model.two_port(FREQS, tee(loss), thermal(tee(loss))) for loss in (3, 6)])
    assert np.allclose(model.noise_figure_db(chain, Z0), 9, atol=1e-9)


def test_noisy_amplifier_after_pad_follows_friis():
    # an amplifier whose only noise is its 75 ohm input resistor at 290 K has F = 2 from 75 ohm
    amp_z = amplifier(0.05, Z0, 300.0)
    amp_noise = np.zeros_like(amp_z)
    amp_noise[:, 0, 0] = 4 * model.K_BOLTZMANN * model.T0 * Z0
    amp = model.two_port(FREQS, amp_z, amp_noise)
    assert np.allclose(model.noise_figure_db(amp, Z0), 10 * np.log10(2), atol=1e-9)

    # behind a matched 6 dB pad, F = 4 + (2 - 1) * 4
    chain = model.cascade([model.two_port(FREQS, tee(6), thermal(tee(6))), amp])
    expected = 10 * np.log10(10 ** 0.6 + 10 ** 0.6)
    assert np.allclose(model.noise_figure_db(chain, Z0), expected, atol=1e-6)


def synthetic_noise(z):
    """A correlated noise matrix with a complex cross term."""
    noise = np.zeros_like(z)
    noise[:, 0, 0] = 3e-18
    noise[:, 1, 1] = 5e-17
    noise[:, 0, 1] = (2e-18 - 6e-18j)
    noise[:, 1, 0] = np.conj(noise[:, 0, 1])
    return noise


def terminated_psd(z, noise, termination):
    k = model.termination_gain(z, termination)
    return (noise[:, 1, 1] + np.abs(k) ** 2 * noise[:, 0, 0] - 2 * np.real(k * noise[:, 0, 1])).real


def terminations(freq):
    return [modelbench.termination_impedance(freq, *values) for values in modelbench.TERMINATIONS.values()]


@pytest.mark.parametrize("sign", [1, -1], ids=["lagging", "leading"])
def test_noise_correlation_recovered(sign):
    z = amplifier(0.05, 90.0, 40.0) + 1j * sign * 20
    noise = synthetic_noise(z)
    noise[:, 0, 1] = np.conj(noise[:, 0, 1]) if sign < 0 else noise[:, 0, 1]
    noise[:, 1, 0] = np.conj(noise[:, 0, 1])
    runs = [(zt, terminated_psd(z, noise, zt)) for zt in terminations(FREQS)]
    found = model.noise_correlation(z, noise[:, 0, 0].real, noise[:, 1, 1].real, runs)
    print("cross term", found[0, 0, 1], "expected", noise[0, 0, 1])
    assert np.allclose(found, noise, rtol=1e-6, atol=0)


@pytest.mark.parametrize("wrong", range(len(modelbench.TERMINATIONS)))
def test_noise_correlation_refuses_disagreeing_runs(wrong):
    z = amplifier(0.05, 90.0, 40.0)
    noise = synthetic_noise(z)
    runs = [(zt, terminated_psd(z, noise, zt)) for zt in terminations(FREQS)]
    runs[wrong] = (runs[wrong][0], runs[wrong][1] * 1.2)
    with pytest.raises(ValueError, match="disagree"):
        model.noise_correlation(z, noise[:, 0, 0].real, noise[:, 1, 1].real, runs)


def test_step_errors_in_both_orders():
    small_first = model.step_errors_db([1.0, -1.8, -5.1])
    large_first = model.step_errors_db([1.0, -2.3, -5.1])
    print("step errors", small_first, large_first)
    assert np.allclose(small_first, [-0.2, 0.3])
    assert np.allclose(large_first, [0.3, -0.2])
    assert np.allclose(model.steps_db([[0.0, 1.0], [-3.1, -1.9]]), [[3.1, 2.9]])
    with pytest.raises(ValueError):
        model.steps_db([1.0])


def test_iip3_cascade_in_both_orders():
    assert model.cascade_iip3_db([0], [7.5]) == pytest.approx(7.5)
    assert model.cascade_iip3_db([0, 0], [10, 10]) == pytest.approx(10 - 10 * np.log10(2))
    weak_last = model.cascade_iip3_db([0, 20], [10, 20])
    weak_first = model.cascade_iip3_db([0, 20], [20, 10])
    print("IIP3, weak stage last and first:", weak_last, weak_first)
    assert weak_last == pytest.approx(-10 * np.log10(0.1 + 1))
    assert weak_first == pytest.approx(-10 * np.log10(0.01 + 10))
    with pytest.raises(ValueError):
        model.cascade_iip3_db([0, 1], [10])


def test_stage_input_gains_through_matched_pads():
    networks = [model.two_port(FREQS, tee(3)), model.two_port(FREQS, tee(6)), model.two_port(FREQS, shunt(Z0))]
    gains = model.stage_input_gains_db(networks, Z0)
    print("gains to the stage inputs:", gains[:, 0])
    half = 20 * np.log10(0.5)
    assert np.allclose(gains, [[half - 3], [half - 9]], atol=1e-9)


def test_band_iip3_follows_the_stage_gains():
    networks = [model.two_port(FREQS, tee(3)), model.two_port(FREQS, tee(6)), model.two_port(FREQS, shunt(Z0))]
    half = 20 * np.log10(0.5)
    for stage_iip3 in ([10.0, 0.0], [0.0, 10.0]):
        expected = model.emf_to_dbm(model.cascade_iip3_db([half - 3, half - 9], stage_iip3), Z0)
        result = model.band_iip3_dbm(networks, Z0, stage_iip3)
        print("stage IIP3", stage_iip3, "chain", result[0], "expected", expected)
        assert np.allclose(result, expected, atol=1e-9)
    with pytest.raises(ValueError, match="stages"):
        model.band_iip3_dbm(networks, Z0, [1.0])


def test_emf_and_available_power():
    emf = model.dbm_to_emf(-30, 75)
    assert emf == pytest.approx(24.49e-3, rel=1e-3)
    assert model.emf_to_dbm(20 * np.log10(emf), 75) == pytest.approx(-30)


def test_code_states():
    assert [model.code_states(code) for code in (0, 3, 4, 7)] == [(0, "thru"), (0, "r9"), (1, "thru"), (1, "r9")]
    with pytest.raises(ValueError):
        model.code_states(8)


# Block runs as the bench writes them, from known Z and noise

def block_z(index, freq):
    return tee(2 + index, freq) + 1j * (index + 1) * np.array([[3, 1], [1, 2]])


def write_block_runs(write_raw):
    found = modelbench.blocks()
    band = np.linspace(modelbench.START, modelbench.STOP, modelbench.BAND_POINTS)
    spot = np.linspace(modelbench.START, modelbench.STOP, modelbench.NOISE_POINTS)
    source = 75.0
    ports = {1: [("frequency", "frequency", band)], 2: [("frequency", "frequency", band)]}
    for port in (1, 2):
        z = block_z(0, band)
        ports[port].append(("fx_src", "voltage", z[:, 0, port - 1] + (source if port == 1 else 0)))
    expected = {}
    for index, block in enumerate(found):
        z = block_z(index, band)
        for port in (1, 2):
            ports[port] += [(f"{block.name}_v1", "voltage", z[:, 0, port - 1]),
                            (f"{block.name}_v2", "voltage", z[:, 1, port - 1])]
        z_spot = block_z(index, spot)
        noise = thermal(z_spot, 300 + index)
        expected[block.name] = (z, noise)
        spectra = {"open1": noise[:, 0, 0].real, "open2": noise[:, 1, 1].real}
        for kind, zt in zip(modelbench.TERMINATIONS, terminations(spot)):
            spectra[kind] = terminated_psd(z_spot, noise, zt)
        for kind, psd in spectra.items():
            write_raw(f"noise_{block.name}_{kind}.raw", [("Noise Spectral Density Curves", [
                ("frequency", "frequency", spot), ("onoise_spectrum", "voltage", np.sqrt(psd))])])
    for port in (1, 2):
        write_raw(f"ac_port{port}.raw", [("AC Analysis", ports[port])])
    return found, expected


def test_block_runs_read_back(tmp_path, write_raw):
    found, expected = write_block_runs(write_raw)
    source, band, spot, runs = modelbench.read_blocks(tmp_path, found)
    assert source == pytest.approx(75.0)
    for name, (z, noise) in expected.items():
        assert np.allclose(runs[name]["z"], z)
        assert np.allclose(runs[name]["noise"], noise, rtol=1e-6, atol=0)


def test_missing_block_run_fails(tmp_path, write_raw):
    found, _ = write_block_runs(write_raw)
    (tmp_path / "noise_lna_open2.raw").unlink()
    with pytest.raises(RawError, match="cannot read"):
        modelbench.read_blocks(tmp_path, found)


def test_truncated_block_run_fails(tmp_path, write_raw):
    found, _ = write_block_runs(write_raw)
    path = tmp_path / "ac_port2.raw"
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(RawError, match="truncated"):
        modelbench.read_blocks(tmp_path, found)


def test_source_that_is_no_resistor_fails(tmp_path, write_raw):
    found, _ = write_block_runs(write_raw)
    band = np.linspace(modelbench.START, modelbench.STOP, modelbench.BAND_POINTS)
    names = ["fx_src"] + [f"{block.name}_v{port}" for block in found for port in (1, 2)]
    _, vectors = model.read_ac(tmp_path / "ac_port1.raw", names)
    vectors["fx_src"] = vectors["fx_src"] + 5j
    write_raw("ac_port1.raw", [("AC Analysis", [("frequency", "frequency", band)]
                                + [(name, "voltage", vectors[name]) for name in names])])
    with pytest.raises(ValueError, match="no plain resistor"):
        modelbench.read_blocks(tmp_path, found)


# Deck text taken from the netlists

TOP = """* top
.subckt arofe rfin out vdd vss
xone rfin mid vdd vss one
Cw_rfin rfin vss 20f
Cw_mid vss mid 15f
.ends arofe
"""


def test_wire_loads_follow_the_top_level():
    lines = modelbench.wire_loads(TOP, {"rfin": [("fx", "fx_rfin")], "mid": [("a", "a_out"), ("b", "b_out")]})
    assert lines == ["Cw_rfin_fx fx_rfin 0 20f", "Cw_mid_a a_out 0 15f", "Cw_mid_b b_out 0 15f"]
    with pytest.raises(ValueError, match="owns"):
        modelbench.wire_loads(TOP, {"rfin": []})
    with pytest.raises(ValueError, match="cannot place"):
        modelbench.wire_loads(TOP.replace("Cw_mid vss mid 15f", "Rw_mid mid vss 3"), {"rfin": [], "mid": []})
    with pytest.raises(ValueError, match="no wire load"):
        modelbench.wire_loads(TOP, {"rfin": [], "mid": [], "other": []})


def test_fixture_port_variant():
    text = ".subckt fixture src rfin vss rif=50\nRsource src port 75\nLbond port rfin 1n\n.ends fixture\n"
    variant = modelbench.fixture_port(text)
    assert variant.splitlines()[0] == ".subckt fixture_port src rfin vss port rif=50"
    with pytest.raises(ValueError, match="no net 'port'"):
        modelbench.fixture_port(text.replace("port", "node"))


# Table printer

def test_table_from_summaries(tmp_path, cli):
    summary = {"corner": "tt", "source_ohm": 75.0,
               "codes": [{"model_db": 15.0 - 3 * code, "chain_db": 15.1 - 3 * code} for code in range(8)],
               "steps_1550_db": [3.1, 2.9, 3.0, 3.2, 2.8, 3.0, 3.05], "nf_1550_db": 4.7,
               "chain_nf_1550_db": 4.85, "iip3_dbm": -3.0,
               "iip3_band": {"mhz": [950.0, 1550.0, 2150.0], "dbm": [[-3.0 + 2 * code, -2.5, -2.0] for code in range(8)]}}
    folder = tmp_path / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / model.SUMMARY).write_text(json.dumps(summary))
    done = cli("model", "table", tmp_path)
    assert done.returncode == 0, done.stderr
    rows = [line for line in done.stdout.splitlines() if line.startswith("| tt |")]
    print(rows[0])
    assert len(rows) == 16
    assert rows[0].split("|")[3:10] == [" 15.00 ", " 15.10 ", " -0.100 ", " 3.10 ", " +0.10 ", " 4.70 ", " -3.00 "]
    assert rows[1].split("|")[6:8] == [" 2.90 ", " -0.10 "]
    iip3_rows = rows[8:]
    assert len(iip3_rows) == 8
    assert iip3_rows[1].split("|")[3:6] == [" -1.0 ", " -2.5 ", " -2.0 "]

    # a summary without the band IIP3 fails
    del summary["iip3_band"]
    (folder / model.SUMMARY).write_text(json.dumps(summary))
    done = cli("model", "table", tmp_path)
    assert done.returncode == 1
    assert "band IIP3" in done.stderr

    # a summary cut short fails
    (folder / model.SUMMARY).write_text(json.dumps(summary)[:-20])
    done = cli("model", "table", tmp_path)
    assert done.returncode == 1
    assert "error" in done.stderr


def test_table_without_runs_fails(tmp_path, cli):
    done = cli("model", "table", tmp_path)
    assert done.returncode == 1
    assert "no model_summary.json" in done.stderr


def test_table_needs_every_corner(tmp_path, cli):
    folder = tmp_path / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    summary = {"corner": "tt", "codes": [{"model_db": 1.0, "chain_db": 1.0}], "steps_1550_db": [],
               "nf_1550_db": 5.0, "iip3_dbm": -3.0, "iip3_band": {"mhz": [950.0, 1550.0, 2150.0], "dbm": [[0, 0, 0]]}}
    (folder / model.SUMMARY).write_text(json.dumps(summary))
    done = cli("model", "table", tmp_path, "--corners", "tt", "ss_cold")
    assert done.returncode == 1
    assert "ss_cold" in done.stderr
    done = cli("model", "table", tmp_path, "--corners", "tt")
    assert done.returncode == 0, done.stderr
