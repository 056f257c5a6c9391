# Antenna check of a drawn cell

import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as tree
from pathlib import Path

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


class AntennaError(Exception):
    """The deck did not run, or its report can't be read."""


def violations(folder):
    """Rule name of every item in the one report that the deck wrote into folder."""
    reports = sorted(Path(folder).glob("*.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"expected one report in {folder}, found {len(reports)}")
    try:
        root = tree.parse(reports[0]).getroot()
    except (OSError, tree.ParseError) as error:
        raise AntennaError(f"cannot read {reports[0]}: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{reports[0]} has no categories or no items")
    if not any(category.findtext("name", "").startswith("Ant.") for category in categories):
        raise AntennaError(f"{reports[0]} holds no antenna rule")
    return [item.findtext("category", "").strip("'") for item in items]


def run_deck(gds, top, folder):
    if "PDK_ROOT" not in os.environ:
        raise AntennaError("PDK_ROOT is not set")
    deck = Path(os.environ["PDK_ROOT"]) / DECK
    if not deck.is_file():
        raise AntennaError(f"no antenna deck at {deck}")
    if not Path(gds).is_file():
        raise AntennaError(f"no layout at {gds}")

    # run on one thread into an emptied folder, so no old report can pass for this run
    shutil.rmtree(folder, ignore_errors=True)
    Path(folder).mkdir(parents=True)
    command = [sys.executable, str(deck), f"--path={gds}", f"--topcell={top}", "--antenna_only",
               "--mp=1", f"--run_dir={folder}"]
    with open(Path(folder) / "run.log", "w") as log:
        return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="the kit's antenna deck on a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", default="build/antenna")
    arguments = parser.parse_args(argv)

    print(f"antenna: running the kit's deck on {arguments.gds} ({arguments.top})")
    try:
        status = run_deck(arguments.gds, arguments.top, arguments.out)
        rules = violations(arguments.out)
    except AntennaError as error:
        print(f"antenna: {error}, FAIL")
        return 1
    for rule in sorted(set(rules)):
        print(f"antenna: {rules.count(rule)} of {rule}")
    if rules or status:
        print(f"antenna: {len(rules)} violations, deck exit status {status}, FAIL")
        return 1
    print("antenna: no violations, PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
