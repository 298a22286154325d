"""Values read from the SG13G2 kit's own model files."""

import functools
import os
import re
from pathlib import Path

from .layout.tech import snap


class KitError(RuntimeError):
    """A kit file that is missing or does not say what is needed."""


def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not folder.is_dir():
        raise KitError(f"{folder} does not exist")
    return folder


def _read(name):
    return _text(str(models_dir() / name))


# the search reads the same two files for every sizing it judges
@functools.lru_cache(maxsize=16)
def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror}") from None


def _parameter(text, name, where):
    found = re.search(rf"^\s*[.+]?\s*(?:\.param\s+)?{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise KitError(f"{where} gives no {name}")
    return float(found[1])


def rppd_terms(corner="res_typ"):
    """(sheet ohm/sq, end resistance ohm*um, width offset um) of rppd at a cornerRES section."""
    corners = _read("cornerRES.lib")
    section = re.search(rf"^\.LIB {corner}\b(.*?)^\.ENDL", corners, re.M | re.S)
    if not section:
        raise KitError(f"cornerRES.lib has no section {corner}")
    sheet = _parameter(section[1], "rsh_rppd", f"cornerRES.lib {corner}")

    model = _read("resistors_mod.lib")
    body = re.search(r"^\.subckt rppd\b(.*?)^\.ends rppd", model, re.M | re.S)
    if not body:
        raise KitError("resistors_mod.lib has no subcircuit rppd")
    end = _parameter(body[1], "rzspec", "rppd") * 1e6
    # the subcircuit widens w by its weff term and the r3_cmc model by xw once more
    offset = re.search(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", body[1])
    if not offset:
        raise KitError("rppd gives no weff")
    widen = float(offset[1]) * 1e6 + _parameter(body[1], "xw", "rppd")
    return sheet, end, widen


def rppd_ohm(width, length, corner="res_typ"):
    """Resistance of one straight rppd of width and length in um."""
    sheet, end, widen = rppd_terms(corner)
    return sheet * length / (width + widen) + 2 * end / width


def rppd_length(ohm, width, corner="res_typ"):
    """Body length in um, on the drawing grid, that gives ohm at this width."""
    sheet, end, widen = rppd_terms(corner)
    body = ohm - 2 * end / width
    if body <= 0:
        raise KitError(f"{ohm} ohm is below the two ends' {2 * end / width:.0f} ohm at w = {width} um")
    return snap(body * (width + widen) / sheet)


def rppd_mismatch():
    """smm_rsh of rppd: the relative sigma of its sheet resistance (%) for one um2 of body."""
    body = re.search(r"^\.subckt rppd\b(.*?)^\.ends rppd", _read("resistors_mod.lib"), re.M | re.S)
    if not body:
        raise KitError("resistors_mod.lib has no subcircuit rppd")
    return _parameter(body[1], "smm_rsh", "rppd")


def nmos_mismatch():
    """(sigma of VT in V um, sigma of mobility as a fraction in um) of sg13_lv_nmos, for one um2 of gate."""
    text = _read("sg13g2_moslv_mismatch.lib")
    return (_parameter(text, "sg13g2_lv_nmos_delvto_mm", "sg13g2_moslv_mismatch.lib"),
            _parameter(text, "sg13g2_lv_nmos_factuo_mm", "sg13g2_moslv_mismatch.lib"))
