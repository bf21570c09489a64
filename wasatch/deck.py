"""Run one bench deck at one corner"""

import argparse
import pathlib
import sys

from . import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None, help="run folder (default build/deck/NAME.CORNER)")
    args = parser.parse_args(argv)

    deck = pathlib.Path(args.deck)
    folder = pathlib.Path(args.dir or spice.ROOT / "build" / "deck" / f"{deck.stem}.{args.corner}")
    spice.prepare(folder, corner=args.corner)
    print(f"running {deck} at {args.corner} in {folder}", flush=True)
    try:
        log = spice.run(deck.read_text(), folder, name=deck.stem)
    except spice.SpiceError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in spice.measures(log).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
