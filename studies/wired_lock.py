#!/usr/bin/env python3
"""The top band code at ss_hot with the search's wiring allowance on every ring node, calibrated and locked at 5.0 GHz."""

import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir import benches, ilro, netlist, record, search  # noqa: E402

RING_NODES = ("IP", "IN", "S2P", "S2N", "QP", "QN", "S4P", "S4N")


def wired(sizing, wiring_ff):
    """The ILRO netlist with wiring_ff of capacitance from every ring node to VSSA inside the cell."""
    text = netlist.ilro(sizing)
    caps = "".join(f"CW{node} {node} VSSA {wiring_ff:g}f\n" for node in RING_NODES)
    if text.count(".ends ilro") != 1:
        raise SystemExit("the ilro netlist has no single .ends ilro")
    return text.replace(".ends ilro", f"* wiring allowance of {wiring_ff:g} fF a node\n{caps}.ends ilro")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--code", type=int, default=7)
    parser.add_argument("--wiring-ff", type=float, default=search.WIRING_FF)
    parser.add_argument("--injections", type=float, nargs="+", default=[5.0, 5.05, 5.1, 5.15, 5.2, 5.25, 5.3],
                        help="injection frequencies in GHz; the first is the band's upper end")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", default="build/wired_lock")
    arguments = parser.parse_args(argv)

    sizing = record.load(ROOT / "designs" / "ilro.toml")
    cells = wired(sizing, arguments.wiring_ff)
    given = {"load_ref.spice": netlist.load_reference(sizing)}
    runs = [("free", {"code": arguments.code, "inject": 0})]
    runs += [(f"{finj:g}", {"code": arguments.code, "finj": finj * 1e9}) for finj in arguments.injections]

    def one(item):
        name, parameters = item
        found = benches.run(Path(arguments.folder) / name, "tran", arguments.corner, cells, parameters, given)
        return name, found

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = dict(pool.map(one, runs))

    free = benches.last(results["free"], "out_ghz")
    wiring = arguments.wiring_ff * 1e-15
    calibrated = ilro.corner_point(sizing, arguments.corner, code=arguments.code, wiring_f=wiring, static=True)
    low, high = ilro.lock_edges(calibrated, ilro.corner_point(sizing, arguments.corner, code=arguments.code, wiring_f=wiring))
    print(f"{arguments.corner}, code {arguments.code}, {arguments.wiring_ff:g} fF a ring node")
    print(f"calibrated: {free:.4f} GHz in ngspice, {calibrated['frequency'] / 1e9:.4f} GHz in the model,"
          f" whose upper edge is {calibrated['frequency'] * (1 + high) / 1e9:.4f} GHz ({high:+.2%})")
    print(f"{'injection GHz':>13} {'output GHz':>10} {'from free':>9} {'unlocked':>8} {'quadrature deg':>14}")
    last_locked = None
    for finj in arguments.injections:
        found = results[f"{finj:g}"]
        unlocked = int(benches.last(found, "unlocked"))
        deviation = f"{benches.last(found, 'quad_dev_deg'):14.3f}" if not unlocked else f"{'':>14}"
        print(f"{finj:13.3f} {finj / 2:10.4f} {finj / 2 / free - 1:+9.2%} {unlocked:8d} {deviation}")
        if not unlocked and (last_locked is None or finj > last_locked):
            last_locked = finj
    first = arguments.injections[0]
    if last_locked is None:
        print(f"no injection locks; {first:g} GHz is not held")
        return 1
    print(f"the last locked injection is {last_locked:g} GHz, {last_locked / first - 1:+.1%} above {first:g} GHz")
    return 0 if int(benches.last(results[f"{first:g}"], "unlocked")) == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
