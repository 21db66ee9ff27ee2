#!/usr/bin/env python3
"""Run a block deck by hand at one corner, with the corner's models and every cell of analog/."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))
import spice_header  # noqa: E402
from pllbench.corner import overridden  # noqa: E402
from pllbench.ngspice import failure_line  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def parameter(text):
    name, equals, value = text.partition("=")
    if not equals or not name.strip() or not value.strip():
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    return name.strip(), value.strip()


def variable(text):
    name, equals, value = text.partition("=")
    words = value.split()
    if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name.strip()) or not words \
            or not all(re.fullmatch(r"[\w.+-]+", word) for word in words):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=WORDS")
    return name.strip(), words


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--param", type=parameter, action="append", default=[], metavar="NAME=VALUE",
                        help="replace the corner's rspread, cspread or cwire (repeatable)")
    parser.add_argument("--set", type=variable, action="append", default=[], dest="variables",
                        metavar="NAME=WORDS", help="a list variable for the deck's control section, such as "
                        "runs='2 3' for the divider deck (repeatable)")
    args = parser.parse_args()
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        sys.exit("PDK_ROOT does not hold asap7")

    entry = dict(spice_header.corner(args.corner))
    if args.temp is not None:
        entry["temp"] = args.temp
    if args.vdd is not None:
        entry["vdd"] = args.vdd
    params = dict(args.param)
    if params:
        entry = overridden(entry, params)
    tag = args.corner + (f"_t{args.temp:g}" if args.temp is not None else "") + (f"_v{args.vdd:g}" if args.vdd is not None else "")
    tag += "".join(f"_{name}{entry['params'][name]:g}" for name in sorted(params))
    tag += "".join(f"_{name}{'-'.join(words)}" for name, words in args.variables)
    folder = ROOT / "build" / "decks" / args.deck.stem / tag
    folder.mkdir(parents=True, exist_ok=True)

    (folder / "header.spice").write_text(spice_header.header(entry, root))
    # signoff's own start-up file also has norefvalue, which keeps the progress lines out of the log
    settings = "".join(f"set {name} = ( {' '.join(words)} )\n" for name, words in args.variables)
    (folder / ".spiceinit").write_text(spice_header.spiceinit(root) + "set norefvalue\n"
                                       + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n" + settings)
    cells = sorted((ROOT / "analog").glob("*.sp"))
    (folder / "cells.spice").write_text("".join(path.read_text() + "\n" for path in cells))

    title, *body = args.deck.read_text().split("\n")
    (folder / "run.sp").write_text("\n".join([title, ".include header.spice", ".include cells.spice", *body]))
    log = folder / "run.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = log.read_text(errors="replace")
    print(text)
    print(f"log: {log}")
    sys.exit(outcome(done.returncode, text))


def outcome(code, text):
    """The exit status of a deck's run: ngspice's own, or 1 where its log holds an error that exited 0."""
    if code:
        return code
    line = failure_line(text)
    if line:
        print(f"run failed: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    main()
