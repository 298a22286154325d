"""Wiring capacitance of named nets in an extracted netlist, printed as figures for a signoff command bench."""

import math
import os
import re
import sys
from pathlib import Path

from .extraction import ExtractionError, cards, number

# an extraction with parasitics = "rc" cuts a net into its own name and pieces NET__something
PIECE = "__"


class WiringError(RuntimeError):
    """A netlist or a net list that gives no figure."""


def value(word):
    """A SPICE value with an optional scale and unit (1.2f, 3e-15, 0.5fF), or WiringError."""
    try:
        farad = number(word)
    except ExtractionError as error:
        raise WiringError(str(error)) from None
    if not math.isfinite(farad):
        raise WiringError(f"'{word}' is no finite value")
    return farad


def capacitors(text):
    """[(first net, second net, farad)] of every C element; one that is not name, two nets and a value fails."""
    elements = cards(text)
    subcircuits = sum(words[0].lower() == ".subckt" for words in elements)
    if subcircuits > 1:
        raise WiringError(f"the netlist holds {subcircuits} subcircuits, and nets of one name in two of them can't be told apart")
    found = []
    for words in elements:
        if words[0][0] not in "Cc":
            continue
        line = " ".join(words)
        if len(words) != 4:
            raise WiringError(f"no capacitor of two nets and a value: {line}")
        farad = value(words[3])
        if farad < 0:
            raise WiringError(f"a negative capacitor: {line}")
        found.append((words[1], words[2], farad))
    if not found:
        raise WiringError("the netlist has no capacitor, so it is no extraction with parasitics")
    return found


def on_net(node, net):
    """Whether node is net or one of its pieces; SPICE folds case, so the match does too."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + PIECE)


def nodes(text):
    """Every node named on an element line, for telling a net the netlist lacks from one with no capacitor."""
    return {word for words in cards(text) if words[0][0] not in ".Cc" for word in words[1:] if "=" not in word}


def totals(text, nets):
    """{net: farad} of the capacitors from each net's pieces to any other net."""
    if not nets:
        raise WiringError("no net named")
    elements = capacitors(text)
    result = {}
    for net in nets:
        touching = [(first, second, farad) for first, second, farad in elements
                    if on_net(first, net) != on_net(second, net)]
        if not touching:
            known = any(on_net(node, net) for node in nodes(text))
            raise WiringError(f"net {net} has no capacitor to another net" if known else f"the netlist has no net {net}")
        result[net] = sum(farad for _, _, farad in touching)
    return result


def figure_name(net):
    """The figure under which a net's total prints: CS1 as cs1_ff, BAND[0] as band_0_ff."""
    return re.sub(r"_+", "_", re.sub(r"\W", "_", net.lower())).strip("_") + "_ff"


def report(text, nets):
    """The printed lines: each net's total in fF, then the greatest as greatest_ff."""
    names = [figure_name(net) for net in nets]
    if len(set(names)) != len(names):
        raise WiringError(f"two of the nets {' '.join(nets)} print under one name")
    found = totals(text, nets)
    printed = [f"{name} = {found[net] * 1e15:.4f}" for net, name in zip(nets, names)]
    printed.append(f"greatest_ff = {max(found.values()) * 1e15:.4f}")
    return printed


def main(arguments=None):
    nets = sys.argv[1:] if arguments is None else arguments
    try:
        path = os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise WiringError("SIGNOFF_NETLIST is not set")
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise WiringError(f"can't read {path} ({error.strerror})") from None
        printed = report(text, nets)
    except WiringError as error:
        print(f"chaqir.wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
