# Subcircuit variants for probing inner nets

import re


def _logical_lines(text):
    """Join SPICE continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_lines(text, cell):
    """Return the logical lines of subcircuit `cell`, from .subckt to .ends."""
    lines = _logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise ValueError(f"no subcircuit {cell} in the netlist")


def instance_nodes(words):
    """Return an instance line's nodes and its model or subcircuit name, last."""
    return [word for word in words[1:] if "=" not in word]


def _model(words):
    """Return the model or subcircuit name of an instance line's words."""
    nodes = instance_nodes(words)
    return nodes[-1].lower() if nodes else ""


def variant(text, cell, name, ports, split=None):
    """Copy `cell` as `name` with inner nets `ports` added to its port list.

    `split` maps a net to (new net, selector): on the selected instances the net is
    renamed, so that the net is cut in two and both halves can be reached as ports.
    The selector is a list of instance names, or a model name, which selects every
    instance of that model on the net (an extracted netlist renumbers its devices).
    """
    lines = subckt_lines(text, cell)
    header = lines[0].split()
    known = set(header[2:])
    body = []
    renamed = set()
    for line in lines[1:-1]:
        words = line.split()
        if words and split and not line.lstrip().startswith("*"):
            for net, (new, selector) in split.items():
                if isinstance(selector, str):
                    chosen = _model(words) == selector.lower() and net in words[1:]
                else:
                    chosen = words[0].lower() in {instance.lower() for instance in selector}
                if chosen:
                    if net not in words[1:]:
                        raise ValueError(f"{words[0]} in {cell} does not touch net {net}")
                    words = [words[0]] + [new if word == net else word for word in words[1:]]
                    renamed.add((net, words[0].lower()))
                    line = " ".join(words)
        body.append(line)

    # check every cut was made
    if split:
        for net, (new, selector) in split.items():
            if isinstance(selector, str):
                if not any(cut == net for cut, _ in renamed):
                    raise ValueError(f"no {selector} on net {net} in {cell}")
                continue
            for instance in selector:
                if (net, instance.lower()) not in renamed:
                    raise ValueError(f"no instance {instance} on net {net} in {cell}")
    inner = " ".join(body)
    for port in ports:
        if port in known:
            raise ValueError(f"{port} is already a port of {cell}")
        if not re.search(rf"(?<![\w.]){re.escape(port)}(?![\w.])", inner):
            raise ValueError(f"net {port} does not appear in {cell}")
    first = " ".join([header[0], name] + header[2:] + list(ports))
    return "\n".join([first] + body + [f".ends {name}"]) + "\n"


def retarget(text, cell, name, instance, new_cell, extra_nodes, extra_ports):
    """Copy `cell` as `name`, with `instance` moved to `new_cell` and given `extra_nodes`.

    The extra nodes are added to the copy's port list as `extra_ports`.
    """
    lines = subckt_lines(text, cell)
    header = lines[0].split()
    body = []
    found = False
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower() == instance.lower():
            nodes = instance_nodes(words)
            parameters = [word for word in words[1:] if "=" in word]
            words = [words[0]] + nodes[:-1] + list(extra_nodes) + [new_cell] + parameters
            line = " ".join(words)
            found = True
        body.append(line)
    if not found:
        raise ValueError(f"no instance {instance} in {cell}")
    first = " ".join([header[0], name] + header[2:] + list(extra_ports))
    return "\n".join([first] + body + [f".ends {name}"]) + "\n"


def probed_lna(netlist, top, suffix, nets, split=None):
    """Return an LNA copy with `nets` as extra ports, and a copy of the top that carries them out.

    The copies are named lna_SUFFIX and arofe_SUFFIX.
    """
    lna = variant(netlist, "lna", f"lna_{suffix}", nets, split)
    top_copy = retarget(top, "arofe", f"arofe_{suffix}", "xlna", f"lna_{suffix}", nets, nets)
    return lna + top_copy
