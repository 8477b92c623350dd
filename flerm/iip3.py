"""IIP3 at 100 MHz on the netlist of the corner, and at tt also without the auxiliary quad and Cb."""
import os
import re
import sys
from pathlib import Path

from flerm import kit, measure, post

ROOT = Path(__file__).resolve().parent.parent
AUX_NETS = {"ap", "an"}


def nodes(words):
    """Node names of one element line: a subcircuit call ends in its subcircuit's name."""
    names = [word for word in words[1:] if "=" not in word]
    return names[:-1] if words[0][0].lower() == "x" else names[:2]


def without_aux(netlist):
    """The netlist with every element on the auxiliary quad's outputs AP and AN taken out of
    flerm_core: the auxiliary switches, Cb and their wiring capacitance. The nets keep their
    names in the extracted core, where the devices are renumbered."""
    kept, inside, removed = [], False, 0
    for line in netlist.split("\n"):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "flerm_core"
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0].isalpha() and AUX_NETS & {name.lower() for name in nodes(words)}:
            removed += 1
            continue
        kept.append(line)
    if removed == 0:
        raise measure.MeasureError("flerm_core has no element on AP or AN to take out")
    return "\n".join(kept)


def deck(header, netlist):
    bench = (ROOT / "benches" / "iip3.sp").read_text().split("\n")
    body = []
    for line in bench[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        body.append(f".include {ROOT / match[1]}" if match else line)
    return "\n".join([bench[0], f".include {header}", f".include {netlist}", *body])


def simulate(folder, header, netlist_text):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    # signoff bounds the bench by its minutes
    kit.run_ngspice(deck(header, netlist), folder, timeout=None, scan=True)
    return folder


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        whole = post.iip3(simulate(folder / "with_aux", header, netlist))

        # the comparison without the auxiliary quad runs at the typical corner only
        if os.environ.get("SIGNOFF_CORNER") == "tt":
            without = post.iip3(simulate(folder / "without_aux", header, without_aux(netlist)), prefix="conv_")
            print(f"iip3_conv_dbm = {without['iip3_dbm']:.4f}")
            print(f"iip3_gain_db = {whole['iip3_dbm'] - without['iip3_dbm']:.4f}")
    except (measure.MeasureError, RuntimeError) as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
