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
RAIL = re.compile(r"^rail (\w+) (\w+) (\S+)\s*$")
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


def rail_nodes(netlist, cell, rail):
    """Return the transistor terminals on a rail of a resistance extraction, which names them RAIL__LABEL.

    Resistor terminals are left out, because the kit's resistor model holds the head resistance that
    the extraction puts between the head's metal and the terminal again."""
    nodes = set()
    for line in subckt_lines(netlist, cell)[1:-1]:
        words = line.split()
        if words and words[0].lower().startswith("x") and "fet" in instance_nodes(words)[-1].lower():
            nodes.update(node for node in instance_nodes(words)[:-1] if net_name(node) == rail and node != rail)
    if not nodes:
        raise ValueError(f"no terminals of {rail} in {cell}: the rail drop needs a resistance extraction")
    return sorted(nodes)


def rail_lines(cell, rail, nodes, reference):
    """Return ngspice control lines that echo each terminal's drop from the rail's pin."""
    lines = []
    for node in nodes:
        lines.append(f"let drop = abs(v(xdut.x{cell}.{node}) - {reference})")
        lines.append(f'echo "rail {cell} {rail} $&drop"')
    return lines


def rail_drops(log):
    """Return the largest drop of each cell's rails, in volts, from the echoed lines."""
    drops = {}
    for line in log.splitlines():
        match = RAIL.match(line.strip())
        if match:
            cell, rail, value = match.groups()
            drops[(cell, rail)] = max(drops.get((cell, rail), 0.0), float(value))
    return drops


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
    parser.add_argument("--rails", nargs="+", metavar="CELL",
                        help="also print the largest vdd and vss drop in these cells (a resistance extraction)")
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

    # add the rail terminals of the cells asked for
    rails = []
    for cell in args.rails or []:
        for rail, reference in (("vdd", "v(vdd)"), ("vss", "0")):
            nodes = rail_nodes(netlist, cell, rail)
            note(f"{cell} {rail}: {len(nodes)} terminals")
            probes += rail_lines(cell, rail, nodes, reference)
            rails.append((cell, rail))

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
    drops = rail_drops(log)
    missing = [f"{cell} {rail}" for cell, rail in rails if (cell, rail) not in drops]
    if missing:
        raise ValueError(f"no rail drop for {', '.join(missing)}")
    for cell, rail in rails:
        note(f"{cell} {rail} drop {drops[(cell, rail)] * 1e3:.2f} mV")
        print_figure("rail_drop_mv", drops[(cell, rail)] * 1e3)


if __name__ == "__main__":
    sys.exit(run_main("arofe.lnaop", main))
