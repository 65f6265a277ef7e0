# LNA loop gain by Tian's double injection

import argparse
import sys

import numpy as np

from arofe import note, print_figure, raw, run as run_main
from arofe.netlist import probed_lna
from arofe.ngspice import Setting, run

CASES = [(0, "source"), (0, "open"), (7, "source"), (7, "open")]
EXTERNAL = {"source": "1m", "open": "1g"}

DECK = """* AROFE LNA loop gain, probe at M3's source before RF and C2 split
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice
{probed}
.param vdd={vdd}
.param code=0 external=1m inject_v=1 inject_i=0
.param rear={{code-4*floor(code/4)}}

vdd vdd 0 {{vdd}}
vpd pd 0 0
vstep step 0 {{code>=4 ? vdd : 0}}
vthru thru 0 {{rear==0 ? vdd : 0}}
vr3 r3 0 {{rear==1 ? vdd : 0}}
vr6 r6 0 {{rear==2 ? vdd : 0}}
vr9 r9 0 {{rear==3 ? vdd : 0}}

* cable at 75 ohm, or unplugged
rexternal src 0 {{external}}
vlop lop 0 {{vdd}}
vlon lon 0 0
xfix src rfin outp outn lop lon 0 fixture
xdut rfin outp outn pd ok step thru r3 r6 r9 vdd 0 s3 s3_return arofe_probe

* probe: voltage in series, current into the return side
vprobe s3 s3_return dc 0 ac {{inject_v}}
iprobe 0 s3_return dc 0 ac {{inject_i}}

.control
{runs}
.endc
.end
"""

RUN = """alterparam code = {code}
alterparam external = {external}
alterparam inject_v = {inject_v}
alterparam inject_i = {inject_i}
reset
ac dec 40 10meg 100g
write {name} v(s3) v(s3_return) i(vprobe)
"""


def loop_gain(voltage_run, current_run):
    """Return T from the two injections: (Tv Ti - 1) / (Tv + Ti + 2)."""
    driver_v, return_v, _ = voltage_run
    _, _, probe_i = current_run
    voltage_ratio = -driver_v / return_v
    current_ratio = -probe_i / (probe_i + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(freq, gain):
    """Return (phase margin in deg, gain margin in dB, notes) of loop gain T."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # bring the low-frequency phase of a negative-feedback loop to 0
    phase -= 360 * np.round(phase[0] / 360)
    notes = []
    above = magnitude >= 1
    if not above.any():
        phase_margin = 180.0
        notes.append("loop gain stays under 0 dB, phase margin reported as 180 deg")
    else:
        last = np.nonzero(above)[0][-1]
        if last == len(freq) - 1:
            raise ValueError("loop gain is still above 0 dB at the top of the sweep")
        fraction = np.log(magnitude[last]) / (np.log(magnitude[last]) - np.log(magnitude[last + 1]))
        crossing_phase = phase[last] + fraction * (phase[last + 1] - phase[last])
        crossing = freq[last] * (freq[last + 1] / freq[last]) ** fraction
        phase_margin = 180.0 + crossing_phase
        notes.append(f"unity crossing at {crossing / 1e9:.3f} GHz, phase {crossing_phase:.1f} deg")

    below = np.nonzero(phase <= -180)[0]
    if len(below) and below[0] > 0:
        # interpolate the log magnitude to where the phase crosses -180 deg
        index = below[0]
        fraction = (phase[index - 1] + 180) / (phase[index - 1] - phase[index])
        level = np.log10(magnitude[index - 1]) + fraction * (np.log10(magnitude[index]) - np.log10(magnitude[index - 1]))
        gain_margin = -20 * level
        crossing = freq[index - 1] * (freq[index] / freq[index - 1]) ** fraction
        notes.append(f"phase reaches -180 deg at {crossing / 1e9:.3f} GHz")
    elif len(below):
        gain_margin = -20 * np.log10(magnitude[0])
        notes.append(f"phase is already at -180 deg at {freq[0] / 1e9:.3f} GHz")
    else:
        index = int(np.argmin(phase))
        gain_margin = -20 * np.log10(magnitude[index])
        notes.append(f"phase stays above -180 deg, gain margin taken at its lowest, {phase[index]:.1f} deg "
                     f"at {freq[index] / 1e9:.3f} GHz")
    return phase_margin, gain_margin, notes


def load(path):
    plot = raw.read(path)[0]
    return (plot.scale.real, (plot.vector("v(s3)"), plot.vector("v(s3_return)"), plot.vector("i(vprobe)")))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.stability",
                                     description="LNA loop-gain margins, codes 0 and 7, source and open input.")
    parser.parse_args(argv)
    setting = Setting()

    # cut the feedback node at the feedback and positive-feedback MIMs, carry both halves to the top
    probed = probed_lna(setting.netlist.read_text(), setting.top.read_text(), "probe", ["s3", "s3_return"],
                        {"s3": ("s3_return", "sky130_fd_pr__cap_mim_m3_1")})
    runs = []
    for code, input_state in CASES:
        for kind, inject_v, inject_i in (("v", 1, 0), ("i", 0, 1)):
            runs.append(RUN.format(code=code, external=EXTERNAL[input_state], inject_v=inject_v,
                                   inject_i=inject_i, name=f"loop_{code}_{input_state}_{kind}.raw"))
    deck = setting.folder / "stability.spice"
    deck.write_text(DECK.format(header=setting.header, netlist=setting.netlist, root=setting.root,
                                probed=probed, vdd=setting.vdd, runs="".join(runs)))
    note(f"running {deck}")
    run(deck, setting.folder / "stability.log")

    # margins of each case
    for code, input_state in CASES:
        freq, voltage_run = load(setting.folder / f"loop_{code}_{input_state}_v.raw")
        _, current_run = load(setting.folder / f"loop_{code}_{input_state}_i.raw")
        gain = loop_gain(voltage_run, current_run)
        phase_margin, gain_margin, notes = margins(freq, gain)
        note(f"code {code}, {input_state} input: low-frequency loop gain {20 * np.log10(abs(gain[0])):.1f} dB")
        for line in notes:
            note(f"code {code}, {input_state} input: {line}")
        print_figure("phase_margin_deg", phase_margin)
        print_figure("gain_margin_db", gain_margin)


if __name__ == "__main__":
    sys.exit(run_main("arofe.stability", main))
