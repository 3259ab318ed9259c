#!/usr/bin/env python3
"""LEF abstract of a drawn cell, written by Magic from its GDS"""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("lef")
    args = parser.parse_args()

    gds = Path(args.gds).resolve()
    lef = Path(args.lef).resolve()
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    for path in (gds, rcfile):
        if not path.is_file():
            print(f"write_lef: no file {path}", file=sys.stderr)
            return 1
    lef.parent.mkdir(parents=True, exist_ok=True)

    # Remove the last abstract, so that a failed run leaves none behind
    lef.unlink(missing_ok=True)

    # Read the GDS as it is, so Magic keeps the PCells' layers, and write pins and obstructions
    with tempfile.TemporaryDirectory() as work:
        script = Path(work) / "lef.tcl"
        script.write_text("\n".join([
            "gds readonly true",
            f"gds read {gds}",
            f"load {args.cell}",
            f"lef write {lef} -hide",
            "quit -noprompt",
            "",
        ]))
        print(f"write_lef: Magic reads {gds.name}")
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                cwd=work, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not lef.is_file():
        print(result.stdout[-2000:], result.stderr[-2000:], file=sys.stderr)
        print(f"write_lef: Magic wrote no {lef}", file=sys.stderr)
        return 1
    text = lef.read_text()
    if f"MACRO {args.cell}" not in text or "PIN" not in text:
        print(f"write_lef: {lef} has no macro {args.cell} with pins", file=sys.stderr)
        return 1
    print(f"write_lef: wrote {lef} ({text.count('PIN ')} pins)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
