import re
import sys
from collections import defaultdict

# total extracted wiring capacitance on each net, coupling counted on both sides
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpna]?)f?", text.lower())
    return float(match[1]) * SCALE.get(match[2], 1)


def main(path, nets):
    totals, ground = defaultdict(float), defaultdict(float)
    for line in open(path):
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        first, second, value = words[1], words[2], farads(words[3])
        for net, other in ((first, second), (second, first)):
            totals[net] += value
            if other in ("VSS", "0"):
                ground[net] += value
    for net in nets:
        print(f"{net:6s} {totals[net] * 1e15:8.1f} fF, {ground[net] * 1e15:8.1f} fF of it to VSS")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:] or ["SUMP", "SUMN", "XP", "XN", "OUTP", "OUTN", "OAP", "OAN", "LO", "LOB"])
