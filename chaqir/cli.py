"""The chaqir command."""

import argparse
import sys
from pathlib import Path

from . import benches, kit, netlist, record, spice


def build(record_path, out, limits=benches.LIMITS):
    """Every netlist and layout from the record, and the Monte Carlo samples' band code at each corner of the
    limits file, which the tran bench's calibration chooses for the netlist there. Nothing is written under
    spice/ or gds/ unless all of them could be made."""
    sizing = record.load(record_path)
    texts = netlist.all_cells(sizing, str(record_path))

    out = Path(out)
    finj, duty = benches.sample_point(limits)
    codes = benches.sample_codes(out / "calibration", texts["ilro.spice"], {"load_ref.spice": texts["load_ref.spice"]}, limits)
    texts["monte_carlo.inc"] = benches.sample_include(codes, finj, duty, "ilro.spice")

    import gdstk
    from .layout import bias, cml_pair, inj_or

    libraries = {}
    for name, generator in (("cml_pair", cml_pair), ("inj_or", inj_or), ("bias", bias)):
        libraries[name] = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = generator.draw(sizing)
        libraries[name].add(cell, *cell.dependencies(True))

    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / "spice" / name).write_text(text)
    for name, library in libraries.items():
        library.write_gds(out / "gds" / f"{name}.gds")
    return sorted((out / "spice").glob("*.spice")) + [out / "spice" / "monte_carlo.inc"] + [out / "gds" / f"{name}.gds" for name in libraries]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chaqir")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="netlists and layouts from a sizing record")
    make.add_argument("--record", default="designs/ilro.toml")
    make.add_argument("--out", default="build")
    for name, text in (("tables", "gm/ID and fT tables of sg13_lv_nmos by corner"),
                       ("size", "the lowest-current sizing that meets every budget, written as a record, or a record evaluated from its sizes"),
                       ("appendix", "the paper's Appendix A harmonics at 40% and 49% duty"),
                       ("prove", "the model's free-running frequency against ngspice for 10 sizings")):
        commands.add_parser(name, help=text, add_help=False)
    arguments, rest = parser.parse_known_args(argv)

    if arguments.command != "build":
        from . import harmonics, prove, search, tables
        commands = {"tables": tables.main, "size": search.main, "appendix": harmonics.main, "prove": prove.main}
        return commands[arguments.command](rest)
    if rest:
        parser.error(f"unrecognized arguments: {' '.join(rest)}")

    try:
        for path in build(arguments.record, arguments.out):
            print(f"wrote {path}")
    except (record.RecordError, kit.KitError, benches.BenchError, spice.SimulationError) as error:
        print(f"chaqir: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
