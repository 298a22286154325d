"""A reduced R and C extraction of a cell by Magic, for signoff to judge through extracted = "path"."""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path(__file__).resolve().with_suffix(".tcl")
CELL = "cml_pair"
LAYOUT = Path("build/gds/cml_pair.gds")
SCHEMATIC = Path("build/spice/cml_pair.spice")
OUT = Path("build/extract_try/reduced")
THRESHOLD = 1.0
TOLERANCE = 1e-6
# extresist merges the VSSA port node away at this threshold, so VSSA must be lumped. VBTAIL and the band nets
# carry only bias, and lumping CS as well lets ext2spice merge the tail fingers. A lumped net takes the diffusion
# areas of Magic's lumped extraction, which differ from the resistance run's (12.4 against 8.7 um2 of source and
# drain on CS).
LUMPED = ("VSSA", "VBTAIL", "CS", "BAND[0]", "BAND[1]", "BAND[2]")
# In the block the tail gates are IBIAS, and the band and trim lines carry only static levels. CS1 and CS3 keep
# their resistance, because the injection current flows in them.
LUMPED_BY_CELL = {"cml_pair": LUMPED,
                  "ilro": ("VSSA", "IBIAS", "BAND[0]", "BAND[1]", "BAND[2]", "TRIM[0]", "TRIM[1]", "TRIM[2]")}
MERGE = "aggressive"
SUBSTRATE = "VSSA"
PIECES = 4
FLOATING_OHMS = 1e15
SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
INPUTS = "inputs.json"


class ExtractionError(RuntimeError):
    """A Magic run, or a netlist, that the reduced extraction cannot use."""


# netlist text

def cards(text):
    """Word lists of the netlist's lines, with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if line.strip() and not line.lstrip().startswith("*")]


def number(word):
    """A SPICE value such as 0.0565, 1.6e-17 or 0.22f; ExtractionError if it is none."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fapnumkg])?\w*", word, re.I)
    if not found:
        raise ExtractionError(f"'{word}' is no value")
    return float(found[1]) * SUFFIX.get((found[2] or "").lower(), 1)


def subcircuit(text, cell=CELL):
    """(ports, element word lists) of the subcircuit named cell."""
    ports, elements, inside = None, [], False
    for words in cards(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside:
                ports = words[2:]
        elif keyword == ".ends":
            inside = False
        elif inside:
            elements.append(words)
    if ports is None:
        raise ExtractionError(f"no subcircuit {cell}")
    return ports, elements


def terminals(words):
    """The nodes of an element: two for R and C, those before the model for X."""
    if words[0][0].upper() in "RC":
        if len(words) < 4:
            raise ExtractionError(f"short element: {' '.join(words)}")
        return words[1:3]
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 3:
        raise ExtractionError(f"short element: {' '.join(words)}")
    return names[:-1]


def model(words):
    return [word for word in words[1:] if "=" not in word][-1].lower() if words[0][0].upper() == "X" else ""


def net_of(node):
    """The net of one of Magic's resistor nodes (OUTP.t2 and OUTP.n0 are on OUTP)."""
    return re.sub(r"\.[nt]\d+$", "", node)


def plain(node):
    """A node name that ngspice and netgen read alike."""
    return re.sub(r"[^\w\[\]]", "_", node)


def capacitance(text, cell=CELL):
    """Farads of every capacitor in the cell, between two different nodes."""
    return sum(number(words[3]) for words in subcircuit(text, cell)[1]
               if words[0][0].upper() == "C" and words[1] != words[2])


# the reduced netlist

def reduced(resistance, capacitance_text, schematic_ports, cell=CELL, substrate=SUBSTRATE):
    """The netlist that is simulated: Magic's devices and reduced wires with the capacitors of its plain extraction.

    Each net's capacitance goes to at most PIECES of its nodes, drawn by their share of the net's capacitance to
    the substrate in the resistance run, as in signoff's own extraction.
    """
    ports, elements = subcircuit(resistance, cell)
    _, coupled = subcircuit(capacitance_text, cell)
    # labelled inner nets of a block (CS1, S2P, ...) come out of port makeall as ports too
    if not {*schematic_ports} <= {*ports}:
        missing = sorted({*schematic_ports} - {*ports})
        raise ExtractionError(f"Magic's ports lack the schematic's {' '.join(missing)}")

    devices = [words for words in elements if words[0][0].upper() == "X"]
    wires = [words for words in elements if words[0][0].upper() == "R"]
    wired = {node for words in wires for node in terminals(words)}

    weights = defaultdict(lambda: defaultdict(float))
    for node in wired | {node for words in devices for node in terminals(words)}:
        weights[net_of(node)][node] += 1e-21
    for words in elements:
        if words[0][0].upper() == "C":
            for node, other in (words[1:3], words[2:0:-1]):
                if other in ("0", substrate) and net_of(node) != substrate and node in weights[net_of(node)]:
                    weights[net_of(node)][node] += abs(number(words[3]))

    def spread(net):
        nodes, total, so_far = [], sum(weights[net].values()), 0
        for node, weight in sorted(weights[net].items()) if net != substrate else []:
            so_far += weight
            nodes += [node] * (round(PIECES * so_far / total) - len(nodes))
        return nodes or [net] * PIECES

    shares = defaultdict(float)
    for words in coupled:
        if words[0][0].upper() != "C" or words[1] == words[2]:
            continue
        farads = number(words[3])
        if farads <= 0:
            continue
        first, second = (substrate if net == "0" else net for net in words[1:3])
        for pair in zip(spread(first), spread(second)):
            shares[tuple(sorted(pair))] += farads / PIECES

    names = {}
    for node in {*wired, *ports, *(node for pair in shares for node in pair),
                 *(node for words in devices for node in terminals(words))}:
        names[node] = node if node in ports else plain(node)
    if len(set(names.values())) != len(names):
        raise ExtractionError("two of Magic's nodes share one plain name")

    lines = [f"* {cell}, reduced extraction by Magic", f".subckt {cell} {' '.join(schematic_ports)}"]
    for count, words in enumerate(devices):
        nodes = terminals(words)
        rest = words[len(nodes) + 1:]
        kind = model(words)
        if MOS_MODEL.match(kind):
            rest = [word for word in rest if not word.startswith("pre_layout=")] + ["pre_layout=0"]
        elif kind in RESISTOR_MODELS and {*nodes[:2]} <= wired:
            # the wires hold its contacts, so the model must leave them out
            rest = [word for word in rest if not word.startswith("postsim=")] + ["postsim=1"]
        lines.append(" ".join([f"X{count}", *(names[node] for node in nodes), *rest]))
    for count, words in enumerate(wires):
        first, second = terminals(words)
        if first != second:
            lines.append(f"Rw{count} {names[first]} {names[second]} {max(number(words[3]), 1e-3):.6g}")
    for count, ((first, second), farads) in enumerate(sorted(shares.items())):
        lines.append(f"Cw{count} {names[first]} {names[second]} {farads:.6g}")

    # ngspice needs a DC path from metal that only capacitors reach
    touched = wired | {node for words in devices for node in terminals(words)} | {*ports}
    loose = sorted({node for pair in shares for node in pair} - touched)
    lines += [f"Rfloat{count} {names[node]} 0 {FLOATING_OHMS:g}" for count, node in enumerate(loose)]
    return "\n".join(lines + [f".ends {cell}", ""])


# runs

def run_magic(folder, layout, cell, threshold, tolerance, lumped, merge=MERGE):
    tool = shutil.which("magic")
    root = os.environ.get("PDK_ROOT")
    rcfile = Path(root or "", "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    if not tool or not root or not rcfile.is_file():
        raise ExtractionError(f"magic or its rc file ({rcfile}) is missing")
    for name in ("capacitance.spice", "resistance.spice"):
        (folder / name).unlink(missing_ok=True)
    environment = os.environ | {"REDUCED_GDS": str(Path(layout).resolve()), "REDUCED_CELL": cell,
                                "REDUCED_THRESHOLD": f"{threshold:g}", "REDUCED_TOLERANCE": f"{tolerance:g}",
                                "REDUCED_LUMPED": " ".join(lumped), "REDUCED_MERGE": merge}
    done = subprocess.run([tool, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)], cwd=folder,
                          capture_output=True, text=True, env=environment)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    missing = [name for name in ("capacitance.spice", "resistance.spice") if not (folder / name).is_file()]
    if done.returncode or missing:
        raise ExtractionError(f"Magic failed in {folder} (exit {done.returncode}, missing {' '.join(missing)})")
    return (folder / "resistance.spice").read_text(), (folder / "capacitance.spice").read_text()


def extract(folder=OUT, layout=LAYOUT, schematic=SCHEMATIC, threshold=THRESHOLD, tolerance=TOLERANCE, lumped=LUMPED,
            merge=MERGE, cell=CELL):
    """(path of the reduced netlist, summary) after one Magic run in folder; signoff's lvs and pex judge the netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (layout, schematic):
        if not Path(path).is_file():
            raise ExtractionError(f"{path} is missing (chaqir build)")
    schematic_ports, _ = subcircuit(Path(schematic).read_text(), cell)
    resistance, plain_extraction = run_magic(folder, layout, cell, threshold, tolerance, lumped, merge)
    text = reduced(resistance, plain_extraction, schematic_ports, cell)
    path = folder / f"{cell}.spice"
    path.write_text(text)
    inputs = {role: hashlib.sha256(Path(source).read_bytes()).hexdigest()
              for role, source in (("layout", layout), ("schematic", schematic))}
    (folder / INPUTS).write_text(json.dumps(inputs, indent=1) + "\n")

    _, elements = subcircuit(text, cell)
    summary = {"resistors": sum(words[0].startswith("Rw") for words in elements),
               "capacitors": sum(words[0][0] == "C" for words in elements),
               "devices": sum(words[0][0] == "X" for words in elements),
               "magic_fF": capacitance(plain_extraction, cell) * 1e15, "reduced_fF": capacitance(text, cell) * 1e15}
    return path, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default=CELL, choices=sorted(LUMPED_BY_CELL), help="the cell, built under build/")
    parser.add_argument("--out", default=str(OUT), help="folder for Magic's files and the netlist")
    parser.add_argument("--threshold", type=float, default=THRESHOLD, help="extresist threshold in ohms")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="extresist tolerance")
    parser.add_argument("--lumped", nargs="*", help="nets left without wire resistance (default: the cell's own)")
    parser.add_argument("--merge", default=MERGE, choices=["none", "conservative", "aggressive"],
                        help="ext2spice merge of parallel devices")
    options = parser.parse_args()
    os.chdir(ROOT)

    cell = options.cell
    lumped = LUMPED_BY_CELL[cell] if options.lumped is None else options.lumped
    path, summary = extract(options.out, Path("build/gds", f"{cell}.gds"), Path("build/spice", f"{cell}.spice"),
                            options.threshold, options.tolerance, lumped, options.merge, cell)
    print(f"{path}: {summary['devices']} devices, {summary['resistors']} resistors, {summary['capacitors']} capacitors")
    print(f"capacitance {summary['reduced_fF']:.2f} fF of Magic's {summary['magic_fF']:.2f} fF")
    print(f"signoff judges it: set extracted to this path on {cell} and run --only pex,lvs")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ExtractionError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
