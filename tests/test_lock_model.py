import concurrent.futures

import numpy as np
import pytest

from chaqir import ilro, netlist, record, spice

EDGE = 30e-12


def lock_deck(text, output, duty=0.5):
    """The ILRO at tt with injection for an output of output Hz, or held at its mean level when output is None."""
    if output is None:
        sources = "\n".join(f"V{name} {name} 0 0.95" for name in ("INJ_A", "INJ_AB", "INJ_B", "INJ_BB"))
        output = 1e9
    else:
        period = 1 / output
        width = duty / 2 * period
        pulses = {"INJ_A": (0.7, 1.2, 0), "INJ_AB": (1.2, 0.7, 0), "INJ_B": (0.7, 1.2, period / 2), "INJ_BB": (1.2, 0.7, period / 2)}
        sources = "\n".join(f"V{name} {name} 0 pulse({low} {high} {delay:.6g} {EDGE} {EDGE} {width - EDGE:.6g} {period:.6g})"
                            for name, (low, high, delay) in pulses.items())
    return f"""ilro locked at {output:.6g} Hz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
{text}
VDD VDDA 0 1.2
IB VDDA IBIAS 50u
{sources}
VB2 B2 0 1.2
VB1 B1 0 1.2
VB0 B0 0 1.2
VT2 T2 0 1.2
VT1 T1 0 0
VT0 T0 0 0
X1 VDDA 0 IBIAS INJ_A INJ_AB INJ_B INJ_BB B2 B1 B0 T2 T1 T0 IP IN QP QN ilro
CIP IP 0 10f
CIN IN 0 10f
CQP QP 0 10f
CQN QN 0 10f
.ic v(ip)=1.2 v(in)=1.0
.control
save v(ip) v(in)
tran 1p 30n
wrdata ring.txt v(ip,in)
.endc
.end
"""


def frequency(folder, text, output):
    spice.run(folder, lock_deck(text, output))
    times, volts = spice.read_columns(folder / "ring.txt")[:2]
    keep = times > 15e-9
    times, volts = times[keep], volts[keep]
    rising = np.where((volts[:-1] < 0) & (volts[1:] >= 0))[0]
    crossings = times[rising] - volts[rising] * (times[rising + 1] - times[rising]) / (volts[rising + 1] - volts[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def locked(folder, text, output):
    return abs(frequency(folder, text, output) / output - 1) < 2e-4


def test_lock_window_against_ngspice(tmp_path, record_path):
    """The model's window at tt, top band, held to ngspice within a factor of 2 either way.

    Each edge of the simulated window is found by bisection from the simulated free-running
    frequency out to 1.5 times the model's window, in three steps. The window is not centred on the
    free-running frequency, so its width is what is compared.
    """
    sizing = record.load(record_path)
    point = ilro.corner_point(sizing, "tt", code=7)
    window = ilro.lock_window(point)
    text = netlist.ilro(sizing)
    free = frequency(tmp_path / "free", text, None)

    def edge(sign):
        inside, outside = 0.0, 1.5 * window
        for step in range(3):
            middle = (inside + outside) / 2
            if locked(tmp_path / f"edge{sign:+d}_{step}", text, free * (1 + sign * middle)):
                inside = middle
            else:
                outside = middle
        return inside, outside

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(edge, (-1, 1))
    least, most = low[0] + high[0], low[1] + high[1]
    print(f"model window {window:.1%}; ngspice locks from -{low[0]:.1%} (slips at -{low[1]:.1%}) to +{high[0]:.1%}"
          f" (slips at +{high[1]:.1%}) about {free / 1e9:.4f} GHz")
    assert most >= window / 2 and least <= 2 * window
