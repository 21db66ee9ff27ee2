#!/usr/bin/env python3
"""Write the models, temperature and corner parameters of one corner, for decks run by hand."""
import argparse
import os
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "fabric_pll.limits.toml"


def corner(name, limits=LIMITS):
    corners = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"no corner {name} in {limits}; there are {', '.join(corners)}")
    return corners[name]


def spice_options():
    config = tomllib.loads((LIMITS.parent / "fabric_pll.toml").read_text())
    return config.get("spice", {}).get("options", "")


def header(entry, root):
    lines = [f".include {root}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             f".option seed=1 {spice_options()}",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(root):
    return f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        sys.exit("PDK_ROOT does not hold asap7")
    entry = dict(corner(args.corner))
    if args.temp is not None:
        entry["temp"] = args.temp
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "header.spice").write_text(header(entry, root))
    (args.folder / ".spiceinit").write_text(spiceinit(root))


if __name__ == "__main__":
    main()
