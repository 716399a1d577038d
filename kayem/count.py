import re
import sys
from pathlib import Path

from kayem.spice import ROOT


def subcircuits(paths):
    """Each subcircuit's own devices and its instances, from the files given."""
    found = {}
    for path in paths:
        name = None
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                found[name] = {"devices": 0, "instances": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Nn":
                found[name]["devices"] += 1
            elif name and words[0][0] in "Xx":
                cell = [word for word in words[1:] if "=" not in word][-1]
                found[name]["instances"].append(cell)
    return found


def devices(name, found):
    if name not in found:
        raise KeyError(f"no subcircuit {name}")
    entry = found[name]
    return entry["devices"] + sum(devices(child, found) for child in entry["instances"])


def main():
    leaves = sorted((ROOT / "circuits").glob("*.sp"))
    parents = sorted((ROOT / "circuits" / "parent").glob("*.sp"))
    found = subcircuits(leaves + parents)
    # circuits/junctions.sp holds the junction rule and no cell
    cells = [path for path in leaves + parents if subcircuits([path])]
    for path in cells:
        name = path.stem
        kind = "leaf" if path.parent.name == "circuits" else "parent"
        print(f"{name:20s} {kind:7s} {devices(name, found):5d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
