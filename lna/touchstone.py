"""Touchstone files from the sparam bench"""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf

from lna.datasheet import cell_views, read_sparam
from lna.measure import RS, MeasureError

ROOT = Path(__file__).resolve().parents[1]


def network(frequency, s, name, comments=""):
    """A two-port referred to 50 ohm at both ports."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (frequency.size, 2, 2):
        raise MeasureError(f"{name}: S has shape {s.shape}, expected ({frequency.size}, 2, 2)")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequencies must rise strictly")
    if not np.all(np.isfinite(s)):
        raise MeasureError(f"{name}: non-finite S-parameter")
    result = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=RS,
                          name=name)
    result.comments = comments
    return result


def merge_duplicates(frequency, s):
    """Keep one row of each frequency; the bench repeats its exact points."""
    keep = np.append(np.diff(frequency) > frequency[1:] * 1e-9, True)
    return frequency[keep], s[keep]


def write_touchstone(folder, path, comments=""):
    """Read the bench tables in folder and write an s2p file at path."""
    frequency, s = merge_duplicates(*read_sparam(folder))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    result = network(frequency, s, path.stem, comments)
    result.write_touchstone(str(path.with_suffix("")), skrf_comment=False, form="ri")
    if not path.is_file():
        raise MeasureError(f"{path}: not written")
    return result


def config_corners(config):
    """Corner names of a configuration, those of its included files first."""
    path = ROOT / config
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    names = []
    for include in [includes] if isinstance(includes, str) else includes:
        names += config_corners(include)
    names += [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise MeasureError(f"{config}: no corners")
    return list(dict.fromkeys(names))


def source_state():
    """Commit of the tree, and whether the tree has local changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return f"{commit} with local changes" if changed else commit


def run_corner(config, corner, signoff):
    """Run the sparam bench at one corner; return its table folder and the views of its cells."""
    out = Path("build/signoff") / f"touchstone.sparam.{corner}"
    command = [signoff, "sim", str(config), "sparam", "--corner", corner, "--samples", "0",
               "--out", str(out)]
    print(f"running {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise MeasureError(f"sparam at {corner}: signoff sim exited with {result.returncode}")
    folder = ROOT / out / "spec" / "sparam" / corner
    return folder, cell_views(folder / "cells.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write one s2p file a corner from the sparam bench")
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--out", default="build/touchstone")
    parser.add_argument("--corner", action="append", help="a corner to run (default: every corner)")
    arguments = parser.parse_args(argv)
    signoff = os.environ.get("SIGNOFF", "signoff")

    try:
        corners = arguments.corner or config_corners(arguments.config)
        print(f"corners: {', '.join(corners)}")
        state = source_state()
        for corner in corners:
            folder, view = run_corner(arguments.config, corner, signoff)
            comments = "\n".join([
                "kuro-splitfeed LNA, two-port S-parameters, 50 ohm at both ports",
                "port 1 before the 10 nF board capacitor at rfin, port 2 at out through a 1 uF block",
                f"corner {corner}, commit {state}",
                f"cells: {view}",
                f"written by lna/touchstone.py from the sparam bench "
                f"(signoff sim {arguments.config} sparam --corner {corner} --samples 0)",
            ])
            path = ROOT / arguments.out / f"lna_{corner}.s2p"
            result = write_touchstone(folder, path, comments)
            print(f"wrote {path.relative_to(ROOT)}: {len(result.f)} points, "
                  f"{result.f[0] / 1e6:.0f} MHz to {result.f[-1] / 1e9:.2f} GHz")
    except (MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
