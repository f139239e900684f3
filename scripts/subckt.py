#!/usr/bin/env python3
"""Device lines of one subcircuit, read from the netlist that a bench simulates."""

import re


def lines(netlist_text, name):
    """The element lines of subcircuit name, continuations joined, comments dropped."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b[^\n]*\n(.*?)^\.ends", netlist_text)
    if not body:
        raise ValueError(f"the netlist has no subcircuit {name}")
    return [line.strip() for line in re.sub(r"\n\+", " ", body[1]).split("\n") if line.strip() and line.strip()[0] not in "*."]


def devices(netlist_text, name):
    """{device name in lower case: (nodes, model, {parameter: value})} of subcircuit name."""
    found = {}
    for line in lines(netlist_text, name):
        words = line.split()
        if words[0][0].lower() != "x":
            raise ValueError(f"{name} holds a line that is not a device instance: {line!r}")
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}
        found[words[0].lower()] = (positional[:-1], positional[-1], parameters)
    return found
