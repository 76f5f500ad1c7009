# ---------------------------------------------------------------------------------------------
# cases.py: channel-routing cases, loaded, routed and checked
# ---------------------------------------------------------------------------------------------
# A case's terminals become Metal1 stubs beyond the channel edges, labelled with their net, so
# the connectivity checker sees the routed channel as a cell.
import argparse
import json
import random
import sys
from pathlib import Path

from vosum import template as T
from vosum.connectivity import check
from vosum.drawing import Drawing
from vosum.router import POLY_PAD, WIRE, Channel, RouteError, Terminal, density, route
from vosum.rules import GRID, R
from vosum.template import snap

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STUB = 0.6          # terminal stub length: Metal1 0.16 x 0.6 keeps M1.d
X0 = 0.48           # first column
Y0 = 1.0            # channel's bottom edge


class CaseError(Exception):
    pass


def load(path):
    """A case file: top and bottom rows column by column (a net name for a source/drain Metal1
    terminal, "g:NET" for a gate's GatPoly, or null) or a list of terminals, and the tracks it
    may use."""
    path = Path(path)
    try:
        c = json.loads(path.read_text())
    except FileNotFoundError:
        raise CaseError(f"{path}: case file missing")
    except json.JSONDecodeError as e:
        raise CaseError(f"{path}: not valid JSON ({e})")
    if not isinstance(c, dict):
        raise CaseError(f"{path}: a case is a JSON object")
    for key in (("terminals",) if "terminals" in c else ("top", "bottom")) + ("tracks",):
        if key not in c:
            raise CaseError(f"{path}: no '{key}'")
    if "terminals" in c:
        for t in c["terminals"]:
            if not isinstance(t, dict) or not {"net", "x", "side"} <= set(t):
                raise CaseError(f"{path}: a terminal needs net, x and side: {t!r}")
        c.setdefault("top", [t for t in c["terminals"] if t["side"] == "top"])
        c.setdefault("bottom", [t for t in c["terminals"] if t["side"] == "bottom"])
    elif len(c["top"]) != len(c["bottom"]):
        raise CaseError(f"{path}: top has {len(c['top'])} columns, bottom {len(c['bottom'])}")
    else:
        for net in c["top"] + c["bottom"]:
            if net is not None and not (isinstance(net, str) and net not in ("", "g:")):
                raise CaseError(f"{path}: a row entry is a net name, 'g:NET' or null, not {net!r}")
    if not isinstance(c["tracks"], int) or isinstance(c["tracks"], bool) or c["tracks"] < 1:
        raise CaseError(f"{path}: 'tracks' is a whole number >= 1, not {c['tracks']!r}")
    c.setdefault("name", path.stem)
    c.setdefault("pitch", 0.51)
    c.setdefault("expect", "route")
    if c["expect"] not in ("route", "error"):
        raise CaseError(f"{path}: expect must be 'route' or 'error'")
    return c


def channel(c):
    pitch, n = c["pitch"], c["tracks"]
    tracks = [snap(Y0 + T.V1_PAD_H / 2 + R.M1_b + k * T.TRACK) for k in range(n)]
    y_top = snap(tracks[-1] + T.V1_PAD_H / 2 + R.M1_b)
    if "terminals" in c:
        ts = [Terminal(t["net"], t["x"], t["side"], t.get("kind", "m1"), t.get("width", R.Gat_a))
              for t in c["terminals"]]
        return Channel(c["name"], ts, Y0, y_top, tracks, tuple(c.get("m2_blocked", ())))
    ts = []
    for side, row in (("top", c["top"]), ("bottom", c["bottom"])):
        for i, net in enumerate(row):
            if net:
                kind = "poly" if net.startswith("g:") else "m1"
                ts.append(Terminal(net[2:] if kind == "poly" else net, snap(X0 + i * pitch), side, kind))
    return Channel(c["name"], ts, Y0, y_top, tracks, tuple(c.get("m2_blocked", ())))


def stubs(ch):
    """Terminal stubs with labels: the 'cell' around the channel. A gate terminal is a GatPoly
    stub ending in a contacted pad (a gate contact as a device draws it), labelled on its Metal1."""
    d = Drawing()
    hw = R.M1_a / 2
    for t in ch.terminals:
        sign = 1 if t.side == "top" else -1
        edge = ch.y_top if t.side == "top" else ch.y_bottom
        far = edge + sign * STUB
        if t.kind == "m1":
            r = d.box("Metal1", t.x - hw, edge, t.x + hw, far)
        else:
            # the gate's contact lies past the S/D stubs' ends by M1.b, as a device's would
            far = far + sign * R.M1_b
            d.box("GatPoly", t.x - t.width / 2, edge, t.x + t.width / 2, far)
            pad, c = POLY_PAD / 2, far + sign * POLY_PAD / 2
            d.box("GatPoly", t.x - pad, c - pad, t.x + pad, c + pad)
            d.box("Cont", t.x - R.Cnt_a / 2, c - R.Cnt_a / 2, t.x + R.Cnt_a / 2, c + R.Cnt_a / 2)
            # Metal1 as wide as the contact (so it keeps M1.b from the S/D stubs beside it),
            # with M1.c1 endcaps, running outward far enough for M1.d
            y0 = c - sign * (R.Cnt_a / 2 + R.M1_c1)
            r = d.box("Metal1", t.x - hw, y0, t.x + hw, y0 + sign * (R.M1_d / WIRE + GRID))
        d.label("Metal1_text", t.net, r.cx, r.cy)
    return d


def run(c):
    """Route a case; returns a row for the report. A routed case must have no open or short."""
    ch = channel(c)
    row = {"name": c["name"], "columns": len({t.x for t in ch.terminals}), "nets": len({t.net for t in ch.terminals}),
           "density": density(ch.terminals), "tracks": c["tracks"], "expect": c["expect"]}
    try:
        res = route(ch)
    except RouteError as e:
        row.update(result="error", error=str(e))
        return row, None
    d = stubs(ch)
    d.extend(res.drawing)
    opens, shorts = check(d)
    row.update(result="route", used=res.tracks_used, m2=len(res.m2), m2_um=res.m2_length,
               opens=opens, shorts=shorts)
    return row, d


def all_cases():
    return sorted(CASES.glob("*.json"))


def random_cases(seed=1, count=12):
    """Fixed-seed random channels: 8 to 16 columns, 3 to 7 nets, each net 2 to 4 terminals,
    each terminal a gate (GatPoly) or a source/drain (Metal1) with even odds, as in a cell."""
    rng = random.Random(seed)
    out = []
    for k in range(count):
        cols = rng.randint(8, 16)
        nets = [f"n{i}" for i in range(rng.randint(3, 7))]
        top, bottom = [None] * cols, [None] * cols
        slots = [(s, i) for s in ("top", "bottom") for i in range(cols)]
        rng.shuffle(slots)
        for n in nets:
            for _ in range(rng.randint(2, 4)):
                if not slots:
                    break
                s, i = slots.pop()
                (top if s == "top" else bottom)[i] = ("g:" if rng.random() < 0.5 else "") + n
        case = {"generated_by": f"python -m vosum.cases random (seed {seed})",
                "name": f"random_{k:02d}", "top": top, "bottom": bottom, "pitch": 0.51}
        case["tracks"] = density(channel(dict(case, tracks=1)).terminals) + 2
        out.append(case)
    return out


def cell_metal2(cells):
    """(cell, Metal2 of its router in um, all its Metal2 in um) for each built cell, by name."""
    out = []
    for name in sorted(cells):
        c = cells[name]
        res = getattr(c, "channel", None)
        routed = res.m2_length if res is not None else 0.0
        out.append((name, routed, round(sum(r.h for r in c.drawing.on("Metal2")), 3)))
    return out


def built_cells():
    """Every cell with a generator, as make built it into build/cells/."""
    from vosum.build import load
    return {gen.stem: load(gen.stem) for gen in sorted((ROOT / "cells").glob("*/*.py"))}


def misses():
    """Cases listed in tests/cases/MISSES: name -> reason."""
    path = CASES / "MISSES"
    if not path.exists():
        return {}
    out = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, why = line.partition(" ")
            out[name] = why.strip()
    return out


def report(rows, cells=()):
    lines = ["# Channel router: cases", "",
             "Generated by `python -m vosum.cases report` (vosum/cases.py) from tests/cases/*.json;",
             "the numbers are that run's. Density is the classic lower bound on trunk tracks (the most",
             "nets whose span covers one column). Track span counts the tracks from the lowest trunk to the",
             "highest, empty ones between included; quality = track span minus density.", "",
             "| case | columns | nets | density | track bound | result | track span | quality | Metal2 branches | Metal2 um | opens, shorts |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r["result"] == "route":
            q = r["used"] - r["density"]
            lines.append(f"| {r['name']} | {r['columns']} | {r['nets']} | {r['density']} | {r['tracks']} | routed | "
                         f"{r['used']} | {q:+d} | {r['m2']} | {r['m2_um']} | "
                         f"{'none' if not (r['opens'] or r['shorts']) else r['opens'] + r['shorts']} |")
        else:
            lines.append(f"| {r['name']} | {r['columns']} | {r['nets']} | {r['density']} | {r['tracks']} | "
                         f"error (expected: {r['expect']}) | - | - | - | - | - |")
    routed = [r for r in rows if r["result"] == "route"]
    at = sum(1 for r in routed if r["used"] == r["density"])
    near = sum(1 for r in routed if r["used"] <= r["density"] + 1)
    lines += ["", f"Of {len(rows)} cases, {len(routed)} route: {at} at density, {near} within density + 1.",
              "Listed misses (tests/cases/MISSES): cases that should route and do not.", ""]
    lines += [f"- {n}: {why}" for n, why in sorted(misses().items())] or ["- none"]
    if cells:
        lines += ["", "## Metal2 per cell", "",
                  "Router Metal2 is an OBS that costs the block router a track; straps are pins.", "",
                  "| cell | router Metal2 (um) | all Metal2 (um) |", "|---|---|---|"]
        lines += [f"| {n} | {a:.2f} | {b:.2f} |" for n, a, b in cells]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m vosum.cases",
                                     description="Channel-routing cases of tests/cases/.")
    verbs = parser.add_subparsers(dest="verb", required=True)
    verbs.add_parser("report", help="route every case and write reports/router.md")
    verbs.add_parser("random", help="write the fixed-seed random cases")
    one = verbs.add_parser("cell", help="write a cell's own channel as a case")
    one.add_argument("name", metavar="CELL")
    args = parser.parse_args(argv)
    if args.verb == "random":
        for c in random_cases():
            (CASES / f"{c['name']}.json").write_text(json.dumps(c, indent=1) + "\n")
    elif args.verb == "cell":
        from vosum.cell import build
        name = args.name
        ch = build(name).channel.channel
        case = {"generated_by": f"python -m vosum.cases cell {name} (from cells/{name}/{name}.py)",
                "name": f"cell_{name}", "tracks": len(ch.tracks),
                "m2_blocked": list(ch.m2_blocked),
                "terminals": [{"net": t.net, "x": t.x, "side": t.side, "kind": t.kind, "width": t.width}
                              for t in ch.terminals]}
        (CASES / f"cell_{name}.json").write_text(json.dumps(case, indent=1) + "\n")
    else:
        rows = [run(load(p))[0] for p in all_cases()]
        (ROOT / "reports" / "router.md").write_text(report(rows, cell_metal2(built_cells())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
