# ---------------------------------------------------------------------------------------------
# charfixture.py: made-up characterisation results in the characteriser's schema
# ---------------------------------------------------------------------------------------------
# No number here comes from a simulation. The tables follow a plain RC form, with an output
# resistance in the range of the adders' inverters, so that the Liberty reads as plausible; the
# run fields say that no run made them. The slow corner is the typical one 1.6 times slower.
import argparse
import copy
import itertools
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vosum.views import liberty  # noqa: E402

RUN = {"command": "python tests/charfixture.py", "commit": "none", "date": "no date (made-up numbers)",
       "cores": 0, "transients": 0, "seconds": 0.0}
CORNERS = {"typ_1p20V_25C": ("tt", 1.2, 25, 1.0), "slow_1p08V_125C": ("ss", 1.08, 125, 1.6)}

# intrinsic delay of each arc (s), and output resistance of each edge (ohm)
INTRINSIC = {("A", "S"): 180e-12, ("B", "S"): 170e-12, ("CI", "S"): 120e-12,
             ("A", "CO"): 150e-12, ("B", "CO"): 140e-12, ("CI", "CO"): 100e-12}
RESISTANCE = {"rise": 4.0e3, "fall": 3.0e3}
SENSE = {"S": "non_unate", "CO": "positive_unate"}
FUNCTION = {"S": "A^B^CI", "CO": "(A&B)|(CI&(A|B))"}
STANDING = {"BIAS": 9.6e-6, "TAP": 0.0, "FILL": 0.0}   # W


def _state(related, out, edge):
    """A side state in which edge of out follows a rise or a fall of related."""
    others = [p for p in ("A", "B", "CI") if p != related]
    if out == "S":
        side = {others[0]: 0 if edge == "rise" else 1, others[1]: 0}
        moved = "rise"
    else:
        side = {others[0]: 1, others[1]: 0}
        moved = edge
    return " ".join(f"{p}={v}" for p, v in side.items()) + f" {related}={moved}"


def _tables(related, out, edge, slews, loads, slower):
    r = RESISTANCE[edge]
    delay = [[slower * (INTRINSIC[related, out] + 0.35 * s + 0.69 * r * c) for c in loads] for s in slews]
    transition = [[slower * (20e-12 + 0.2 * s + 1.386 * r * c) for c in loads] for s in slews]
    energy = [[2.5e-15 + 0.4e-6 * s + 0.5e-3 * c for c in loads] for s in slews]
    return {"state": _state(related, out, edge), "delay": delay, "transition": transition, "energy": energy}


def adder(corner, name="FA_CSINK_X1"):
    process, vdd, temp, slower = CORNERS[corner]
    slews, loads = liberty.grid(corner)
    pins = [{"name": p, "direction": "input", "capacitance": c, "rise_capacitance": c * 0.95,
             "fall_capacitance": c * 1.05} for p, c in (("A", 1.6e-15), ("B", 1.5e-15), ("CI", 1.2e-15))]
    pins += [{"name": p, "direction": "output", "function": FUNCTION[p], "max_capacitance": loads[-1]}
             for p in ("S", "CO")]
    arcs = [{"related_pin": a, "pin": o, "sense": SENSE[o],
             "rise": _tables(a, o, "rise", slews, loads, slower),
             "fall": _tables(a, o, "fall", slews, loads, slower)} for o in ("S", "CO") for a in ("A", "B", "CI")]
    leakage = []
    for i, levels in enumerate(itertools.product((0, 1), repeat=3)):
        when = "&".join(("" if v else "!") + p for p, v in zip(("A", "B", "CI"), levels))
        leakage.append({"when": when, "power": (150 + 20 * i) * 1e-12 * slower})
    return {"cell": name, "corner": corner, "process": process, "vdd": vdd, "temp": temp,
            "run": copy.deepcopy(RUN), "slews": slews, "loads": loads, "pins": pins, "arcs": arcs,
            "leakage": leakage, "cell_leakage": sum(s["power"] for s in leakage) / len(leakage)}


def no_logic(corner, name):
    process, vdd, temp, _ = CORNERS[corner]
    return {"cell": name, "corner": corner, "process": process, "vdd": vdd, "temp": temp,
            "run": copy.deepcopy(RUN), "pins": [], "arcs": [], "leakage": [], "cell_leakage": STANDING[name]}


def records(corner):
    return [adder(corner)] + [no_logic(corner, name) for name in STANDING]


def main(argv):
    parser = argparse.ArgumentParser(prog="python tests/charfixture.py",
                                     description="Write made-up characteriser JSON files, FOLDER/CORNER/CELL.json.")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    for corner in CORNERS:
        for record in records(corner):
            path = Path(args.folder) / corner / f"{record['cell']}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(record, indent=1) + "\n")
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
