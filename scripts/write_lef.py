#!/usr/bin/env python3
"""LEF abstract of a drawn cell, written by Magic from its GDS"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

# Direction and use of each port of the analog top
PINS = {
    **{f"CODE{bit}": ("INPUT", "SIGNAL") for bit in range(6)},
    "BIAS_EN": ("INPUT", "SIGNAL"),
    "CLAMP": ("INPUT", "SIGNAL"),
    "OUT": ("OUTPUT", "ANALOG"),
    "VREFH": ("INPUT", "ANALOG"),
    "VREFL": ("INPUT", "ANALOG"),
    "IBIAS": ("INPUT", "ANALOG"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}

# Layers whose obstructions keep Magic's own shapes
# Magic's hidden abstract covers each layer with one box, which would bar the grid's TopMetal1 from
# the whole macro. The shapes themselves leave the grid free to cross the VDD and VSS stripes.
DETAILED = ("TopMetal1",)


def obstructions(text):
    """The OBS section as (layer, lines) in order."""
    body = re.search(r"^  OBS\n(.*?)^  END\n", text, re.S | re.M)
    if not body:
        return []
    groups = []
    for line in body.group(1).splitlines():
        match = re.match(r"\s*LAYER (\S+) ;", line)
        if match:
            groups.append((match.group(1), []))
        elif groups:
            groups[-1][1].append(line)
    return groups


def shapes(text, name):
    """Every RECT on one layer, in pins and obstructions alike."""
    found = []
    current = None
    for line in text.splitlines():
        match = re.match(r"\s*LAYER (\S+) ;", line)
        if match:
            current = match.group(1)
        elif re.match(r"\s*(PIN|OBS|END)\b", line):
            current = None
        elif current == name and line.strip().startswith("RECT") and line not in found:
            found.append(line)
    return found


def detail(hidden, full):
    """The hidden abstract with the detailed layers' obstructions taken from the full one."""
    # The full abstract lists a supply's TopMetal1 landings under its pin, so they are taken from
    # there too: the hidden abstract's pins are its TopMetal2 stripes alone, and the landings obstruct.
    groups = []
    for name, lines in obstructions(hidden):
        groups.append((name, shapes(full, name) if name in DETAILED else lines))
    lines = ["  OBS"]
    for name, rects in groups:
        lines.append(f"      LAYER {name} ;")
        lines.extend(rects)
    lines.append("  END")
    return re.sub(r"^  OBS\n.*?^  END\n", lambda _: "\n".join(lines) + "\n", hidden, count=1, flags=re.S | re.M)


def annotate(text):
    """Each pin with its direction and use, in place of Magic's own."""
    out = []
    found = set()
    for line in text.splitlines():
        match = re.match(r"  PIN (\S+)$", line)
        if re.match(r"    (DIRECTION|USE) ", line):
            continue
        out.append(line)
        if match:
            name = match.group(1)
            if name not in PINS:
                raise ValueError(f"pin {name} has no direction and use")
            direction, use = PINS[name]
            out.append(f"    DIRECTION {direction} ;")
            out.append(f"    USE {use} ;")
            found.add(name)
    missing = sorted(set(PINS) - found)
    if missing:
        raise ValueError(f"no pin {', '.join(missing)} in the abstract")
    return "\n".join(out) + "\n"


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

    # Read the GDS as it is, so Magic keeps the PCells' layers, and write the abstract twice:
    # hidden, and with every shape
    with tempfile.TemporaryDirectory() as work:
        hidden = Path(work) / "hidden.lef"
        full = Path(work) / "full.lef"
        script = Path(work) / "lef.tcl"
        script.write_text("\n".join([
            "gds readonly true",
            f"gds read {gds}",
            f"load {args.cell}",
            f"lef write {hidden} -hide",
            f"lef write {full}",
            "quit -noprompt",
            "",
        ]))
        print(f"write_lef: Magic reads {gds.name}")
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                cwd=work, capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or not hidden.is_file() or not full.is_file():
            print(result.stdout[-2000:], result.stderr[-2000:], file=sys.stderr)
            print(f"write_lef: Magic wrote no abstract of {args.cell}", file=sys.stderr)
            return 1
        text = hidden.read_text()
        full_text = full.read_text()
    if f"MACRO {args.cell}" not in text or "PIN" not in text:
        print(f"write_lef: the abstract has no macro {args.cell} with pins", file=sys.stderr)
        return 1

    # Keep the top metal's shapes and give every pin its direction and use
    print(f"write_lef: taking {', '.join(DETAILED)} obstructions shape by shape")
    text = detail(text, full_text)
    if args.cell == "divtap":
        try:
            text = annotate(text)
        except ValueError as error:
            print(f"write_lef: {error}", file=sys.stderr)
            return 1
    origin = re.search(r"ORIGIN (\S+) (\S+) ;", text)
    if origin and (float(origin.group(1)), float(origin.group(2))) != (0.0, 0.0):
        print(f"write_lef: the origin is at ({origin.group(1)}, {origin.group(2)}), not at the lower left corner",
              file=sys.stderr)
        return 1
    lef.write_text(text)
    print(f"write_lef: wrote {lef} ({text.count('  PIN ')} pins)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
