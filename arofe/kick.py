# Current kick into the LNA drain

import argparse
import sys

import numpy as np

from arofe import note, print_figure, raw, run as run_main
from arofe.netlist import probed_lna
from arofe.ngspice import Setting, run

KICK_AT = 2e-9
EARLY = (2e-9, 5e-9)
LATE = (12e-9, 20e-9)

DECK = """* AROFE LNA drain kick
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice
{probed}
.param vdd={vdd}
.param external={external}

vdd vdd 0 {{vdd}}
vpd pd 0 0
vstep step 0 0
vthru thru 0 {{vdd}}
vr3 r3 0 0
vr6 r6 0 0
vr9 r9 0 0

rexternal src 0 {{external}}
vlop lop 0 {{vdd}}
vlon lon 0 0
xfix src rfin outp outn lop lon 0 fixture
xdut rfin outp outn pd ok step thru r3 r6 r9 vdd 0 d arofe_kick

* 20 fC into the drain
ikick 0 d pulse(0 200u {kick_at} 20p 20p 80p 1)

.control
tran 2p 20n 0 5p
write {name} v(d)
.endc
.end
"""


def decay_ratio(time, signal):
    """Largest deviation in the late window over the largest in the early window."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = (time > KICK_AT - 1e-9) & (time < KICK_AT)
    if not before.any():
        raise ValueError("no samples before the kick")
    rest = np.mean(signal[before])
    deviation = np.abs(signal - rest)
    early = (time >= EARLY[0]) & (time < EARLY[1])
    late = (time >= LATE[0]) & (time <= LATE[1])
    if not early.any() or not late.any():
        raise ValueError("the run does not cover both windows")
    peak = deviation[early].max()
    if peak < 1e-6:
        raise ValueError(f"the kick moved the drain by only {peak:.3g} V")
    return deviation[late].max() / peak, peak


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.kick",
                                     description="Decay of a current kick into the LNA drain.")
    parser.parse_args(argv)
    setting = Setting()

    # bring the drain out to the top
    probed = probed_lna(setting.netlist.read_text(), setting.top.read_text(), "kick", ["d"])
    for input_state, external in (("source", "1m"), ("open", "1g")):
        name = f"kick_{input_state}.raw"
        deck = setting.folder / f"kick_{input_state}.spice"
        deck.write_text(DECK.format(header=setting.header, netlist=setting.netlist, root=setting.root,
                                    probed=probed, vdd=setting.vdd,
                                    external=external, kick_at=KICK_AT, name=name))
        note(f"running {deck}")
        run(deck, setting.folder / f"kick_{input_state}.log")
        plot = raw.read(setting.folder / name)[0]
        ratio, peak = decay_ratio(plot.scale.real, plot.vector("v(d)").real)
        note(f"{input_state} input: peak {peak * 1e3:.2f} mV, late over early {ratio:.4f}")
        print_figure("kick_ratio", ratio)


if __name__ == "__main__":
    sys.exit(run_main("arofe.kick", main))
