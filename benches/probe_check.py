# ---------------------------------------------------------------------------
# probe_check.py  probed nets of a bench run against its netlist
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nodeset  # noqa: E402

DECK    = "run.sp"
NETLIST = "cells.spice"


class CheckError(Exception):
    pass


def read(folder, name):
    try:
        return (folder / name).read_text()
    except OSError as error:
        raise CheckError(f"{folder / name} cannot be read ({error.strerror})") from None


def check(folder):
    """Number of nets inside vthref that the deck names, all of them present."""
    deck, netlist = read(folder, DECK), read(folder, NETLIST)
    probed = nodeset.probed(deck)
    if not probed:
        raise CheckError(f"{DECK} names no net inside {nodeset.CELL}, so this bench "
                         "needs no probe check")
    try:
        missing = nodeset.missing_probes(deck, netlist)
    except nodeset.NodesetError as error:
        raise CheckError(f"{NETLIST}: {error}") from None
    if missing:
        raise CheckError(f"the netlist under test lacks {len(missing)} of the "
                         f"{len(probed)} nets that the bench probes or holds: "
                         f"{', '.join(missing)}")
    return len(probed)


def main():
    try:
        name = os.environ.get("SIGNOFF_DIR")
        if not name:
            raise CheckError("SIGNOFF_DIR is not set")
        folder = Path(name)
        if not folder.is_dir():
            raise CheckError(f"SIGNOFF_DIR {folder} is not a folder")
        count = check(folder)
    except CheckError as error:
        print(f"probe_check: error: {error}", file=sys.stderr)
        return 1
    print(f"probe_check: {count} nets inside {nodeset.CELL} found in {NETLIST}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
