"""The corner a bench runs at: from signoff's environment, or made by hand the way signoff makes it."""
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
PARENTS = [NETLIST / "oscillator_core.sp", NETLIST / "divider.sp", NETLIST / "pll_core.sp"]


class Corner:
    def __init__(self, header, netlist, folder, vdd, temp, name, params=None):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.vdd, self.temp, self.name = float(vdd), float(temp), name
        self.params = {key: float(value) for key, value in (params or {}).items()}

    def includes(self, parents=PARENTS):
        """The .include lines of a deck: models and corner, leaf cells, then the parent netlists."""
        return "\n".join(f".include {path}" for path in [self.header, self.netlist, *parents]) + "\n"


def from_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not set: {', '.join(missing)} (run under signoff, or give --corner)")
    params = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("rspread", "cspread", "cwire")
              if f"SIGNOFF_{key.upper()}" in os.environ}
    return Corner(*(os.environ[name] for name in names), params)


OVERRIDES = ("rspread", "cspread", "cwire")


def overridden(entry, params):
    """The corner entry with some of rspread, cspread and cwire replaced, for crossings run by hand."""
    params = dict(params or {})
    stray = sorted(set(params) - set(OVERRIDES))
    if stray:
        raise SystemExit(f"only {', '.join(OVERRIDES)} can be overridden, not {', '.join(stray)}")
    values = {}
    for key, value in params.items():
        try:
            values[key] = float(value)
        except (TypeError, ValueError):
            raise SystemExit(f"{key} = {value!r} is not a number") from None
        if not (math.isfinite(values[key]) and values[key] >= 0) or (key != "cwire" and values[key] == 0):
            raise SystemExit(f"{key} = {value!r} is out of range")
    entry = dict(entry)
    entry["params"] = {**entry.get("params", {}), **values}
    return entry


def by_hand(name, folder, temp=None, vdd=None, cells=None, params=None):
    """Header, cell netlist and ngspice start-up file for a run outside signoff, in folder. params replaces the
    corner's rspread, cspread or cwire."""
    sys.path.insert(0, str(ROOT / "tools"))
    import spice_header

    entry = dict(spice_header.corner(name))
    if temp is not None:
        entry["temp"] = temp
    if vdd is not None:
        entry["vdd"] = vdd
    if params:
        entry = overridden(entry, params)
    pdk = os.environ.get("PDK_ROOT", "")
    if not Path(pdk, "asap7").is_dir():
        raise SystemExit("PDK_ROOT does not hold asap7")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice_header.header(entry, pdk))
    (folder / ".spiceinit").write_text(spice_header.spiceinit(pdk) + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    cells = cells or sorted((ROOT / "analog").glob("*.sp"))
    (folder / "cells.spice").write_text("".join(Path(path).read_text() + "\n" for path in cells))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return Corner(folder / "header.spice", folder / "cells.spice", folder, entry["vdd"], entry["temp"], name,
                  entry.get("params"))

