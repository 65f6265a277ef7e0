# Model bench

import argparse
import json
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from arofe import note, print_figure, raw, run as run_main
from arofe import model
from arofe.iip3 import iip3
from arofe.netlist import subckt_lines
from arofe.ngspice import Setting, run

BAND_POINTS = 121
NOISE_POINTS = 13
START, STOP = 950e6, 2150e6
GAIN_FREQ = 1550e6
TONES = (960e6, 980e6)
CENTRE = 970e6
TONE_DBM = -30
TONE_START = 50e-9
TONE_STOP = 101e-9
DC_BLOCK = 100e-9

# Port 1 terminations for the noise runs, series R (noiseless) and C
OPEN = (1e12, 1e-12)
TERMINATIONS = {"resistive": (300.0, DC_BLOCK), "mixed": (30.0, 3e-12), "capacitive": (1e-3, 1e-12)}


@dataclass
class Block:
    name: str
    inject: str
    port1: str
    port2: tuple
    lines: list
    nets: dict = field(default_factory=dict)

    def output(self):
        return f"v({self.port2[0]})" if len(self.port2) == 1 else f"v({self.port2[0]})-v({self.port2[1]})"

    def noise_output(self):
        return f"v({','.join(self.port2)})"


def blocks():
    """Return the block runs of the deck, each an isolated circuit with two ports.

    The LNA and s2d each get a bias block of their own, with its other output left
    open. That output only feeds its own mirror device, so the reference does not move.
    s2d's port 2 is the quad's differential input, with a second fixture as its load.
    """
    found = [Block("fixture", "fx_src", "fx_port", ("fx_rfin",),
                   ["xfx fx_src fx_rfin fx_outp fx_outn vdd 0 0 fx_port fixture_port"],
                   {"rfin": "fx_rfin"})]
    for state in (0, 1):
        control = "vdd" if state else "0"
        found.append(Block(f"att_in{state}", f"ai{state}_in", f"ai{state}_in", (f"ai{state}_out",),
                           [f"xai{state} ai{state}_in ai{state}_out {control} vdd 0 att_in"],
                           {"lna_in": f"ai{state}_out"}))
    found.append(Block("lna", "ln_in", "ln_in", ("ln_out",),
                       ["xln ln_in ln_out ln_ib 0 vdd 0 lna",
                        "xlnbias 0 ln_ok ln_ib ln_spare vdd 0 bias"],
                       {"lna_out": "ln_out", "ib_lna": "ln_ib"}))
    for state in model.REAR_STATES:
        controls = " ".join("vdd" if other == state else "0" for other in model.REAR_STATES)
        found.append(Block(f"rear_{state}", f"ar{state}_in", f"ar{state}_in", (f"ar{state}_out",),
                           [f"xar{state} ar{state}_in ar{state}_out {controls} vdd 0 att_rear"],
                           {"s2d_in": f"ar{state}_out"}))
    found.append(Block("s2d", "sd_in", "sd_in", ("sd_outp", "sd_outn"),
                       ["xsd sd_in sd_outp sd_outn sd_ib 0 vdd 0 s2d",
                        "xsdbias 0 sd_ok sd_spare sd_ib vdd 0 bias",
                        "vsdsrc sd_src 0 0",
                        "xsdfix sd_src sd_rfin sd_outp sd_outn vdd 0 0 fixture"],
                       {"outp": "sd_outp", "outn": "sd_outn", "ib_s2d": "sd_ib"}))
    return found


def code_blocks(code):
    """Return the block names of a code's chain in signal order."""
    step, rear = model.code_states(code)
    return ["fixture", f"att_in{step}", "lna", f"rear_{rear}", "s2d"]


def fixture_port(text):
    """Return the fixture as fixture_port, with the node behind the source resistor as a port."""
    lines = subckt_lines(text, "fixture")
    header = lines[0].split()
    body = " ".join(lines[1:-1])
    if not re.search(r"(?<![\w.])port(?![\w.])", body):
        raise ValueError("the fixture has no net 'port' behind its source resistor")
    nodes = [word for word in header[2:] if "=" not in word]
    parameters = [word for word in header[2:] if "=" in word]
    first = " ".join([".subckt", "fixture_port"] + nodes + ["port"] + parameters)
    return "\n".join([first] + lines[1:-1] + [".ends fixture_port"]) + "\n"


def wire_loads(top_text, owners):
    """Return the top level's wire capacitors, placed on the deck nodes in owners (net to node)."""
    lines = []
    placed = set()
    for line in subckt_lines(top_text, "arofe")[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() == "x":
            continue
        if words[0][0].lower() != "c" or len(words) != 4 or "vss" not in words[1:3]:
            raise ValueError(f"the model cannot place this top-level element: {line.strip()}")
        net = words[1] if words[2] == "vss" else words[2]
        if net not in owners:
            raise ValueError(f"no block run owns the wire load on net {net}")
        for suffix, node in owners[net]:
            lines.append(f"{words[0]}_{suffix} {node} 0 {words[3]}")
        placed.add(net)
    unused = set(owners) - placed
    if unused:
        raise ValueError(f"the top level has no wire load on {', '.join(sorted(unused))}")
    return lines


def owners_of(found):
    owners = {}
    for block in found:
        for net, node in block.nets.items():
            owners.setdefault(net, []).append((block.name, node))
    return owners


CHAIN = """
* transistor chain, fixture and front end
vpd pd 0 0
vstep step 0 {code>=4 ? vdd : 0}
vthru thru 0 {rear==0 ? vdd : 0}
vr3 r3 0 {rear==1 ? vdd : 0}
vr6 r6 0 {rear==2 ? vdd : 0}
vr9 r9 0 {rear==3 ? vdd : 0}
vsrc src 0 dc 0 ac 1
vlop lop 0 {vdd}
vlon lon 0 0
xfix src rfin outp outn lop lon 0 fixture
xdut rfin outp outn pd ok step thru r3 r6 r9 vdd 0 arofe
"""


def block_deck(setting, found):
    """Return the deck of the block runs and the chain."""
    fixture_text = (setting.root / "benches" / "fixture.spice").read_text()
    top_text = setting.top.read_text()
    loads = wire_loads(top_text, owners_of(found))
    lines = ["* AROFE model block runs and transistor chain",
             f".include {setting.header}",
             f".include {setting.netlist}",
             f".include {setting.top}",
             f".include {setting.root}/benches/fixture.spice",
             fixture_port(fixture_text),
             f".param vdd={setting.vdd}",
             f".param inj1=1 inj2=0 rterm={OPEN[0]:g} cterm={OPEN[1]:g} code=0",
             ".param rear={code-4*floor(code/4)}",
             "vdd vdd 0 {vdd}"]

    # blocks, each with its injections, port 1 termination and DC returns
    # The 1 Gohm returns give the AC-coupled ports a DC level. They and the terminations
    # are noiseless so that the noise runs see the block alone.
    for block in found:
        lines.append(f"\n* {block.name}")
        lines += block.lines
        lines.append(f"i1_{block.name} 0 {block.inject} dc 0 ac {{inj1}}")
        if len(block.port2) == 1:
            lines.append(f"i2_{block.name} 0 {block.port2[0]} dc 0 ac {{inj2}}")
        else:
            lines.append(f"i2_{block.name} {block.port2[1]} {block.port2[0]} dc 0 ac {{inj2}}")
        lines.append(f"rterm_{block.name} {block.port1} term_{block.name} {{rterm}} noisy=0")
        lines.append(f"cterm_{block.name} term_{block.name} 0 {{cterm}}")
        for node in (block.port1,) + (block.port2 if len(block.port2) == 1 else ()):
            lines.append(f"rdc_{node} {node} 0 1g noisy=0")
    lines.append("\n* wire loads of the top level, each with the block that drives its net")
    lines += loads
    lines.append(CHAIN)
    lines.append(".control")
    lines += control_lines(found)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def port_vectors(found):
    """Return the let lines and names of every block's port voltages."""
    lets = ["let fx_src = v(fx_src)"]
    names = ["fx_src"]
    for block in found:
        lets.append(f"let {block.name}_v1 = v({block.port1})")
        lets.append(f"let {block.name}_v2 = {block.output()}")
        names += [f"{block.name}_v1", f"{block.name}_v2"]
    return lets, names


def control_lines(found):
    band = f"lin {BAND_POINTS} {START:g} {STOP:g}"
    spot = f"lin {NOISE_POINTS} {START:g} {STOP:g}"
    lets, names = port_vectors(found)
    lines = []

    # inject at each port in turn
    for port, (first, second) in ((1, (1, 0)), (2, (0, 1))):
        lines += [f"alterparam inj1 = {first}", f"alterparam inj2 = {second}", "reset",
                  f"ac {band}"] + lets + [f"write ac_port{port}.raw {' '.join(names)}"]
    lines += ["alterparam inj2 = 0", "reset"]

    # open-circuit noise at both ports
    for block in found:
        for port, output in ((1, f"v({block.port1})"), (2, block.noise_output())):
            lines += [f"noise {output} i1_{block.name} {spot}", "setplot previous",
                      f"write noise_{block.name}_open{port}.raw onoise_spectrum"]

    # port 2 noise with port 1 terminated
    for kind, (resistance, capacitance) in TERMINATIONS.items():
        lines += [f"alterparam rterm = {resistance:g}", f"alterparam cterm = {capacitance:g}", "reset"]
        for block in found:
            lines += [f"noise {block.noise_output()} i1_{block.name} {spot}", "setplot previous",
                      f"write noise_{block.name}_{kind}.raw onoise_spectrum"]
    lines += [f"alterparam rterm = {OPEN[0]:g}", f"alterparam cterm = {OPEN[1]:g}"]

    # the chain at every code, and its noise at code 0
    for code in range(model.CODES):
        lines += [f"alterparam code = {code}", "reset", f"ac {spot}",
                  "let outd = v(outp) - v(outn)", f"write chain_code{code}.raw outd"]
    lines += ["alterparam code = 0", "reset", f"noise v(outp,outn) vsrc {spot}", "setplot previous",
              "write chain_noise.raw inoise_spectrum"]
    return lines


def check_grid(freq, grid, what):
    """Fail unless a run's frequencies are exactly the expected grid."""
    if len(freq) != len(grid) or not np.allclose(freq, grid, rtol=1e-9, atol=0):
        raise ValueError(what)


def termination_impedance(freq, resistance, capacitance):
    return resistance + 1 / (2j * np.pi * freq * capacitance)


def read_blocks(folder, found):
    """Read the block runs and return the source resistance and each block's Z and noise."""
    names = ["fx_src"] + [f"{block.name}_v{port}" for block in found for port in (1, 2)]
    band, first = model.read_ac(folder / "ac_port1.raw", names)
    band_check, second = model.read_ac(folder / "ac_port2.raw", names)
    if len(band) != BAND_POINTS or not np.allclose(band, band_check, rtol=1e-9, atol=0):
        raise ValueError("the two injection runs differ in frequency")

    # the source resistor carries port 1's whole current
    source = first["fx_src"] - first["fixture_v1"]
    if np.max(np.abs(source.imag)) > 1e-6 * np.max(np.abs(source.real)) or np.ptp(source.real) > 1e-6 * np.mean(source.real):
        raise ValueError("the fixture's source reads as no plain resistor")
    source_ohm = float(np.mean(source.real))

    spot = None
    runs = {}
    for block in found:
        z = np.empty((len(band), 2, 2), dtype=complex)
        z[:, 0, 0] = first[f"{block.name}_v1"]
        z[:, 1, 0] = first[f"{block.name}_v2"]
        z[:, 0, 1] = second[f"{block.name}_v1"]
        z[:, 1, 1] = second[f"{block.name}_v2"]

        # noise on the spot grid
        freq, input_psd = model.read_spectrum(folder / f"noise_{block.name}_open1.raw")
        if spot is None:
            spot = freq
        points = model.subset(band, spot)
        check_grid(freq, spot, f"noise runs of {block.name} differ in frequency")
        _, output_psd = model.read_spectrum(folder / f"noise_{block.name}_open2.raw")
        terminated = []
        for kind, (resistance, capacitance) in TERMINATIONS.items():
            freq, psd = model.read_spectrum(folder / f"noise_{block.name}_{kind}.raw")
            check_grid(freq, spot, f"noise runs of {block.name} differ in frequency")
            terminated.append((termination_impedance(spot, resistance, capacitance), psd))
        noise = model.noise_correlation(z[points], input_psd, output_psd, terminated)
        runs[block.name] = {"z": z, "noise": noise}
    return source_ohm, band, spot, runs


def read_chain(folder, spot):
    gains = []
    for code in range(model.CODES):
        freq, vectors = model.read_ac(folder / f"chain_code{code}.raw", ["outd"])
        check_grid(freq, spot, f"chain run of code {code} is off the spot grid")
        gains.append(20 * np.log10(np.abs(2 * vectors["outd"])))
    plot = raw.select(raw.read(folder / "chain_noise.raw"), "inoise_spectrum", "frequency")
    return np.array(gains), np.asarray(plot.vector("inoise_spectrum")).real


# Each stage carries the wire loads of the nets it drives. Cw_rfin is already in att_in's source impedance.
STAGE_LOADS = {"lna_in": [("ti", "ti_out")], "lna_out": [("tl", "tl_out")], "ib_lna": [("tl", "tl_ib")],
               "s2d_in": [("tr", "tr_out")], "outp": [("ts", "ts_outp")], "outn": [("ts", "ts_outn")],
               "ib_s2d": [("ts", "ts_ib")]}
STAGES = [("att_in", "att_in0", "ti"), ("lna", "lna", "tl"), ("att_rear", "rear_thru", "tr"), ("s2d", "s2d", "ts")]


def stage_lines(stage, prefix, source, load, amplitude):
    """Return a stage's run: two tones behind the source impedance, the block, its load."""
    lines = [f"\n* {stage}",
             f"vt1_{prefix} {prefix}_e {prefix}_m 0 sin(0 {amplitude:.6g} {TONES[0]:g})",
             f"vt2_{prefix} {prefix}_m 0 0 sin(0 {amplitude:.6g} {TONES[1]:g})"]
    lines += series_impedance(f"src_{prefix}", f"{prefix}_e", f"{prefix}_in", source)
    if stage == "att_in":
        lines.append(f"xti {prefix}_in {prefix}_out 0 vdd 0 att_in")
    elif stage == "lna":
        lines += [f"xtl {prefix}_in {prefix}_out {prefix}_ib 0 vdd 0 lna",
                  f"xtlbias 0 {prefix}_ok {prefix}_ib {prefix}_spare vdd 0 bias"]
    elif stage == "att_rear":
        lines.append(f"xtr {prefix}_in {prefix}_out vdd 0 0 0 vdd 0 att_rear")
    else:
        lines += [f"xts {prefix}_in {prefix}_outp {prefix}_outn {prefix}_ib 0 vdd 0 s2d",
                  f"xtsbias 0 {prefix}_ok {prefix}_spare {prefix}_ib vdd 0 bias",
                  f"v{prefix}src {prefix}_src 0 0",
                  f"x{prefix}fix {prefix}_src {prefix}_rfin {prefix}_outp {prefix}_outn vdd 0 0 fixture"]
    if load is not None:
        lines += series_impedance(f"load_{prefix}", f"{prefix}_out", "0", load)
    lines.append(f"rdc_{prefix}_in {prefix}_in 0 1g")
    return lines


def series_impedance(name, first, last, impedance):
    """Return R and L or C in series from first to last, with a DC block, for one frequency.

    The DC block keeps the stage's operating point, since the LNA's output sits well
    above 0 V.
    """
    if not np.isfinite(impedance) or impedance.real <= 0:
        raise ValueError(f"{name}: impedance {impedance:.4g} has no positive resistance")
    omega = 2 * np.pi * CENTRE
    middle = f"{name}_a" if impedance.imag else f"{name}_b"
    lines = [f"r{name} {first} {middle} {impedance.real:.6g}"]
    if impedance.imag > 0:
        lines.append(f"l{name} {name}_a {name}_b {impedance.imag / omega:.6g}")
    elif impedance.imag < 0:
        lines.append(f"c{name} {name}_a {name}_b {-1 / (omega * impedance.imag):.6g}")
    lines.append(f"c{name}_block {name}_b {last} {DC_BLOCK:g}")
    return lines


def stage_plan(networks, source_ohm, chain_emf):
    """Return each stage's source and load impedance, gain from the chain input and drive level at 970 MHz."""
    order = ["fixture"] + [block for _, block, _ in STAGES]
    gains_db = model.stage_input_gains_db([networks[name] for name in order], source_ohm)[:, 0]
    plan = []
    for index, (stage, block, prefix) in enumerate(STAGES, start=1):
        before = model.cascade([networks[name] for name in order[:index]])
        rest = model.cascade([networks[name] for name in order[index:]])
        source = model.output_impedance(before, source_ohm)[0]
        into = model.open_input_impedance(rest)[0]
        load = (model.open_input_impedance(model.cascade([networks[name] for name in order[index + 1:]]))[0]
                if index + 1 < len(order) else None)
        gain_db = gains_db[index - 1]
        divider = into / (into + source)
        plan.append({"stage": stage, "prefix": prefix, "source": source, "load": load, "gain_db": gain_db,
                     "divider": divider, "emf": chain_emf * 10 ** (gain_db / 20) / abs(divider)})
    return plan


def tone_deck(setting, plan, loads):
    lines = ["* AROFE model stage two-tone runs",
             f".include {setting.header}",
             f".include {setting.netlist}",
             f".include {setting.root}/benches/fixture.spice",
             f".param vdd={setting.vdd}",
             "vdd vdd 0 {vdd}"]
    for item in plan:
        lines += stage_lines(item["stage"], item["prefix"], item["source"], item["load"], item["emf"])
    lines.append("\n* wire loads of the top level on the stage outputs")
    lines += loads
    lines += [".control", f"tran 10p {TONE_STOP:g} 0 10p",
              "let ts_out = v(ts_outp) - v(ts_outn)",
              "write stages.raw v(ti_out) v(tl_out) v(tr_out) ts_out",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.modelbench",
                                     description="Block runs, the cascade model and its error against the transistor chain.")
    parser.parse_args(argv)
    setting = Setting()
    folder = setting.folder
    found = blocks()

    # block runs and the transistor chain
    deck = folder / "model_blocks.spice"
    deck.write_text(block_deck(setting, found))
    note(f"running {deck}")
    run(deck, folder / "model_blocks.log")
    source_ohm, band, spot, runs = read_blocks(folder, found)
    chain_db, chain_inoise = read_chain(folder, spot)
    note(f"source resistance {source_ohm:.3f} ohm from the fixture run")

    # networks on the band grid, and noisy ones on the spot grid
    points = model.subset(band, spot)
    band_networks = {name: model.two_port(band, run_data["z"]) for name, run_data in runs.items()}
    spot_networks = {name: model.two_port(spot, run_data["z"][points], run_data["noise"])
                     for name, run_data in runs.items()}

    # gain of every code, and its error at 1550 MHz
    spot_gain = model.subset(spot, [GAIN_FREQ])[0]
    gains = []
    for code in range(model.CODES):
        chain = model.cascade([band_networks[name] for name in code_blocks(code)])
        chain.name = f"model_code{code}"
        chain.comments = (f"AROFE model, code {code}, corner {setting.corner}. Port 1 is the node behind the "
                          f"{source_ohm:.1f} ohm source, port 2 the quad's differential input with the quad inside.")
        chain.write_touchstone(str(folder / f"model_code{code}"))
        gains.append(model.gain_db(chain, source_ohm))
    gains = np.array(gains)
    spot_gains = gains[:, points]
    codes = []
    for code in range(model.CODES):
        error = spot_gains[code, spot_gain] - chain_db[code, spot_gain]
        note(f"code {code}: model {spot_gains[code, spot_gain]:.3f} dB, transistors "
             f"{chain_db[code, spot_gain]:.3f} dB at 1550 MHz; worst in band "
             f"{np.max(np.abs(spot_gains[code] - chain_db[code])):.3f} dB")
        print_figure("gain_error_db", abs(error))
        codes.append({"model_db": float(spot_gains[code, spot_gain]), "chain_db": float(chain_db[code, spot_gain])})
    for code in range(model.CODES):
        note(f"code {code} at 1550 MHz")
        print_figure("model_gain_db", spot_gains[code, spot_gain])

    # adjacent steps across the band
    steps = model.steps_db(spot_gains)
    for code, row in enumerate(steps):
        for freq, step in zip(spot, row):
            note(f"codes {code} to {code + 1} at {freq / 1e6:.0f} MHz, error {step - model.STEP_DB:+.3f} dB")
            print_figure("model_step_db", step)

    # noise figure at code 0
    noisy_chain = model.cascade([spot_networks[name] for name in code_blocks(0)])
    nf = model.noise_figure_db(noisy_chain, source_ohm)
    chain_nf = 10 * np.log10(1 + chain_inoise ** 2 / (4 * model.K_BOLTZMANN * model.T0 * source_ohm))
    for freq, value, transistor in zip(spot, nf, chain_nf):
        note(f"code 0 at {freq / 1e6:.0f} MHz, transistor chain {transistor:.3f} dB")
        print_figure("model_nf_db", value)

    # stage two-tone runs against their neighbours at 970 MHz
    centre = model.subset(band, [CENTRE])
    centre_networks = {name: model.two_port(band[centre], run_data["z"][centre]) for name, run_data in runs.items()}
    chain_emf = model.dbm_to_emf(TONE_DBM, source_ohm)
    plan = stage_plan(centre_networks, source_ohm, chain_emf)
    owners = dict(STAGE_LOADS, rfin=[])
    deck = folder / "model_stages.spice"
    deck.write_text(tone_deck(setting, plan, wire_loads(setting.top.read_text(), owners)))
    note(f"running {deck}")
    run(deck, folder / "model_stages.log")
    plots = raw.read(folder / "stages.raw")
    gains_db = []
    iip3_dbv = []
    signals = {"ti": "v(ti_out)", "tl": "v(tl_out)", "tr": "v(tr_out)", "ts": "ts_out"}
    for item in plan:
        plot = raw.select(plots, signals[item["prefix"]], "time", "stages.raw")
        result = iip3(plot.scale.real, plot.vector(signals[item["prefix"]]).real, TONES,
                      20 * np.log10(item["emf"]), TONE_START)
        own = result.iip3_dbm + 20 * np.log10(abs(item["divider"]))
        gains_db.append(item["gain_db"])
        iip3_dbv.append(own)
        note(f"{item['stage']}: source {item['source']:.1f} ohm, gain from the source EMF {gains_db[-1]:.2f} dB, "
             f"own IIP3 {own:.2f} dBV at its input, {model.emf_to_dbm(own - gains_db[-1], source_ohm):.2f} dBm "
             f"referred to the chain input")
    total = model.cascade_iip3_db(gains_db, iip3_dbv)
    iip3_dbm = model.emf_to_dbm(total, source_ohm)
    print_figure("model_iip3_dbm", iip3_dbm)

    # every code across the band, each stage's own IIP3 held
    band_iip3 = np.array([model.band_iip3_dbm([band_networks[name] for name in code_blocks(code)], source_ohm, iip3_dbv)
                          for code in range(model.CODES)])
    check = band_iip3[0, centre[0]]
    if not np.isclose(check, iip3_dbm, rtol=0, atol=1e-6):
        raise ValueError(f"band IIP3 at code 0 and 970 MHz is {check:.4f} dBm, the stage plan gave {iip3_dbm:.4f} dBm")
    for code in range(model.CODES):
        note(f"model IIP3 of code {code}: {band_iip3[code].min():.2f} to {band_iip3[code].max():.2f} dBm over the band")

    # summary for the table
    summary = {"corner": setting.corner, "source_ohm": source_ohm, "codes": codes,
               "steps_1550_db": [float(value) for value in steps[:, spot_gain]],
               "nf_1550_db": float(nf[spot_gain]), "chain_nf_1550_db": float(chain_nf[spot_gain]),
               "iip3_dbm": float(iip3_dbm),
               "iip3_band": {"mhz": [float(value) / 1e6 for value in band], "dbm": band_iip3.tolist()}}
    (folder / model.SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")


if __name__ == "__main__":
    sys.exit(run_main("arofe.modelbench", main))
