#!/usr/bin/env python3
"""Run a block deck by hand at one corner, with the corner's models and every cell of analog/."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_header  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args()
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        sys.exit("PDK_ROOT does not hold asap7")

    entry = dict(spice_header.corner(args.corner))
    if args.temp is not None:
        entry["temp"] = args.temp
    if args.vdd is not None:
        entry["vdd"] = args.vdd
    tag = args.corner + (f"_t{args.temp:g}" if args.temp is not None else "") + (f"_v{args.vdd:g}" if args.vdd is not None else "")
    folder = ROOT / "build" / "decks" / args.deck.stem / tag
    folder.mkdir(parents=True, exist_ok=True)

    (folder / "header.spice").write_text(spice_header.header(entry, root))
    (folder / ".spiceinit").write_text(spice_header.spiceinit(root) + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    cells = sorted((ROOT / "analog").glob("*.sp"))
    (folder / "cells.spice").write_text("".join(path.read_text() + "\n" for path in cells))

    title, *body = args.deck.read_text().split("\n")
    (folder / "run.sp").write_text("\n".join([title, ".include header.spice", ".include cells.spice", *body]))
    log = folder / "run.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = log.read_text()
    print(text)
    print(f"log: {log}")
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
