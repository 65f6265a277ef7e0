# Operating point of the signal-path devices, found by their nets

import argparse
import re
import sys
from pathlib import Path

from arofe import note, print_figure, run as run_main
from arofe.netlist import instance_nodes, subckt_lines
from arofe.ngspice import Setting, run

PROBES = "* probes"
RESULT = re.compile(r"^(margin|current) (\w+) (\S+)\s*$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_groups(text):
    """Read device groups: label, cell, model, gate net, the two channel nets, and an optional 'current'."""
    groups = []
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) not in (6, 7) or (len(words) == 7 and words[6] != "current"):
            raise ValueError(f"cannot read device group line: {line.strip()}")
        label, cell, model, gate, first, second = words[:6]
        groups.append({"label": label, "cell": cell, "model": model.lower(), "gate": gate,
                       "channel": {first, second}, "current": len(words) == 7})
    if not groups:
        raise ValueError("no device groups")
    return groups


def net_name(node):
    """Return the net of a node; a resistance extraction names a net's terminals NET__LABEL."""
    return node.split("__")[0]


def find_devices(netlist, group):
    """Return the instance names in the group's cell with its model, gate and channel nets."""
    names = []
    for line in subckt_lines(netlist, group["cell"])[1:-1]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = instance_nodes(words)
        if len(nodes) != 5 or nodes[-1].lower() != group["model"]:
            continue
        drain, gate, source = (net_name(node) for node in nodes[:3])
        if gate == group["gate"] and {drain, source} == group["channel"]:
            names.append(words[0].lower())
    if not names:
        raise ValueError(f"no {group['model']} in {group['cell']} with gate {group['gate']} "
                         f"between {' and '.join(sorted(group['channel']))}")
    return names


def probe_lines(group, names):
    """Return ngspice control lines that echo each device's saturation margin and current."""
    lines = []
    for name in names:
        device = f"@m.xdut.x{group['cell']}.{name}.m{group['model']}"
        lines.append(f"let margin = abs({device}[vds]) - abs({device}[vdsat])")
        lines.append(f'echo "margin {group["label"]} $&margin"')
        if group["current"]:
            lines.append(f"let current = abs({device}[id])")
            lines.append(f'echo "current {group["label"]} $&current"')
    return lines


def summarise(log, groups):
    """Return the worst margin and the summed current of each group from the echoed lines."""
    margins = {group["label"]: [] for group in groups}
    currents = {group["label"]: [] for group in groups if group["current"]}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match:
            kind, label, value = match.groups()
            (margins if kind == "margin" else currents)[label].append(float(value))
    missing = [label for label, values in list(margins.items()) + list(currents.items()) if not values]
    if missing:
        raise ValueError(f"no result for {', '.join(missing)}")
    return ({label: min(values) for label, values in margins.items()},
            {label: sum(values) for label, values in currents.items()})


def deck_figures(log):
    """Return the deck's own "name = number" lines, in order; a garbled number fails."""
    figures = []
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            try:
                figures.append((name, float(value)))
            except ValueError:
                raise ValueError(f"cannot read figure line: {line.strip()}") from None
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.lnaop",
                                     description="Saturation margins and currents of device groups.")
    parser.add_argument("deck", help="operating-point deck with a '* probes' line in its control block")
    parser.add_argument("devices", help="device groups, one a line")
    args = parser.parse_args(argv)
    setting = Setting()

    # find every group's devices in the netlist under test
    netlist = setting.netlist.read_text()
    groups = read_groups((setting.root / args.devices).read_text())
    probes = []
    for group in groups:
        names = find_devices(netlist, group)
        note(f"{group['label']}: {len(names)} device(s) in {group['cell']}")
        probes += probe_lines(group, names)

    # run the deck with the probes in place
    body = (setting.root / args.deck).read_text()
    if body.count(PROBES) != 1:
        raise ValueError(f"{args.deck} must hold exactly one '{PROBES}' line")
    deck = setting.folder / Path(args.deck).name
    for name, value in (("$SIGNOFF_HEADER", setting.header), ("$SIGNOFF_NETLIST", setting.netlist),
                        ("$ROOT", setting.root)):
        body = body.replace(name, str(value))
    deck.write_text(body.replace(PROBES, "\n".join(probes)))
    log = run(deck, setting.folder / "lnaop.log")

    # report
    margins, currents = summarise(log, groups)
    for label, value in currents.items():
        print_figure(f"{label}_ma", value * 1e3)
    for label, value in margins.items():
        note(f"{label} margin {value:.4f} V")
        print_figure("sat_margin_v", value)
    for name, value in deck_figures(log):
        print_figure(name, value)


if __name__ == "__main__":
    sys.exit(run_main("arofe.lnaop", main))
