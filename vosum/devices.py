# ---------------------------------------------------------------------------------------------
# devices.py: sg13_lv_nmos, sg13_lv_pmos, ntap1 and ptap1 as rectangles
# ---------------------------------------------------------------------------------------------
# In local coordinates an nmos channel spans y = 0..w with its gate contact (the head) above
# it; a pmos is the mirror image, so the heads face the cell's middle. A width under one
# contact's Activ (Cont + 2 Cnt.c = 0.30) gets a dogbone at each contact, drawn away from the
# head, so the channel's W stays exact.
from dataclasses import dataclass, field

from vosum.drawing import Drawing, Rect
from vosum.rules import R
from vosum.rules import GRID
from vosum.template import count_fit, floor_grid, snap

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "ntap1": "ntap1", "ptap1": "ptap1"}
MAX_W = 20.0   # um: a bound on one finger's width, to catch unit slips (m for um)
MAX_L = 20.0


class DeviceError(Exception):
    pass


def _on_grid(v):
    return abs(v / GRID - round(v / GRID)) < 1e-6


def check_size(kind, w, l=None):
    """Refuse a size under the kit minimum, off the 5 nm grid, or absurd."""
    if kind not in MODELS:
        raise DeviceError(f"unknown device kind {kind!r}")
    sizes = [("W", w, R.Act_a, "Act.a", MAX_W)]
    if l is not None:
        sizes.append(("L", l, R.Gat_a, "Gat.a", MAX_L))
    for what, v, least, rule, most in sizes:
        if not _on_grid(v):
            raise DeviceError(f"{MODELS[kind]}: {what}={v} um is off the 5 nm grid")
        if v < least - 1e-9:
            raise DeviceError(f"{MODELS[kind]}: {what}={v} um is under {rule} ({least} um)")
        if v > most:
            raise DeviceError(f"{MODELS[kind]}: {what}={v} um is over {most} um")


CONT_ACT = R.Cnt_a + 2 * R.Cnt_c          # 0.30: Activ that holds one contact
# Gate contact above the channel: Cnt.e to Activ, and its Metal1 keeps M1.b from the S/D Metal1
# (which ends M1.c1 past the last contact, itself Cnt.c inside the channel).
HEAD_OFF = snap(max(R.Cnt_e, R.M1_b - (R.Cnt_c - R.M1_c1)))   # 0.16
HEAD_PAD = R.Cnt_a + 2 * R.Cnt_d          # 0.30 square of GatPoly around the gate contact


def sd_gap(w, l):
    """Distance from a gate edge to its S/D contact."""
    if w >= CONT_ACT - 1e-9:
        return R.Cnt_f
    # dogbone pad: Gat.d from the endcap poly, and the notch across the gate >= Act.b
    return snap(max(R.Cnt_f, R.Gat_d + R.Cnt_c, (R.Act_b - l) / 2 + R.Cnt_c))


@dataclass
class Mos:
    kind: str
    w: float
    l: float
    nf: int
    drawing: Drawing
    terms: dict = field(default_factory=dict)      # "S"/"D"/"G" -> [Metal1 Rect]
    regions: list = field(default_factory=list)    # [(term, Activ Rect of the S/D region)]
    gates: list = field(default_factory=list)      # GatPoly Rect over the channel, per finger
    channel: Rect = None
    sd_metal: list = field(default_factory=list)   # Metal1 of each S/D region, None where bare

    @property
    def model(self):
        return MODELS[self.kind]

    def placed(self, dx, dy):
        """A copy moved by (dx, dy)."""
        d = Drawing()
        d.extend(self.drawing, dx, dy)
        mv = lambda r: r.moved(dx, dy)
        return Mos(self.kind, self.w, self.l, self.nf, d,
                   {t: [mv(r) for r in rs] for t, rs in self.terms.items()},
                   [(t, mv(r)) for t, r in self.regions], [mv(g) for g in self.gates],
                   mv(self.channel), [r and mv(r) for r in self.sd_metal])


def _strip(kind, w, ls, bare=(), gap=0.0):
    """One Activ strip of width w with gates of lengths ls, left to right, in nmos orientation:
    regions between gates are shared; each region not in bare gets its contacts (a dogbone pad
    when w is under one contact's Activ) and their Metal1. Returns (drawing, regions, gates,
    sd_metal, channel). gap: a least gate-to-contact distance, to line up strips of other
    widths gate by gate."""
    for l in ls:
        check_size(kind, w, l)
    if not ls:
        raise DeviceError(f"{MODELS[kind]}: a strip needs a gate")
    dog = w < CONT_ACT - 1e-9
    gaps = [max(sd_gap(w, l), gap) for l in ls]
    d = Drawing()
    regions, gates, sd_metal = [], [], []
    if dog:
        cys = [snap(w - R.Cnt_c - R.Cnt_a)]
    else:
        n = max(1, count_fit(w - 2 * R.Cnt_c, R.Cnt_a, R.Cnt_b))
        span = n * R.Cnt_a + (n - 1) * R.Cnt_b
        y0 = max(floor_grid((w - span) / 2), R.Cnt_c)
        cys = [snap(y0 + i * (R.Cnt_a + R.Cnt_b)) for i in range(n)]
    n = len(ls)
    widths = []
    for i in range(n + 1):
        left = gaps[i - 1] if i > 0 else R.Cnt_c
        right = gaps[i] if i < n else R.Cnt_c
        widths.append(snap(left + R.Cnt_a + right))
    total = snap(sum(widths) + sum(ls))
    chan = d.box("Activ", 0, 0, total, w)
    x = 0.0
    for i in range(n + 1):
        rx0, rx1 = x, snap(x + widths[i])
        cx = snap(rx0 + (gaps[i - 1] if i > 0 else R.Cnt_c))
        regions.append(Rect.of(rx0, min(0, w - CONT_ACT) if (dog and i not in bare) else 0, rx1, w))
        x = rx1
        if i < n:
            gates.append(Rect.of(x, 0, x + ls[i], w))
            x = snap(x + ls[i])
        if i in bare:
            sd_metal.append(None)
            continue
        for cy in cys:
            d.box("Cont", cx, cy, cx + R.Cnt_a, cy + R.Cnt_a)
        if dog:
            d.box("Activ", cx - R.Cnt_c, w - CONT_ACT, cx + R.Cnt_a + R.Cnt_c, w)
        sd_metal.append(d.box("Metal1", cx, cys[0] - R.M1_c1, cx + R.Cnt_a, cys[-1] + R.Cnt_a + R.M1_c1))
    return d, regions, gates, sd_metal, chan


def mos(kind, w, l, nf=1, head_x=None, bare=(), head=True):
    """An nmos or pmos of nf fingers, each w x l; head_x places the gate contact along gate 0
    (offset from the gate's left edge to the contact's centre; default: the gate's centre).
    S/D regions (0 = left) listed in bare get no contact: they reach a tie strip through Activ.
    head=False leaves the gate contact out: the channel router lands on the gate's poly."""
    if kind not in ("nmos", "pmos"):
        raise DeviceError(f"mos kind must be nmos or pmos, not {kind!r}")
    if nf < 1 or int(nf) != nf:
        raise DeviceError(f"{MODELS[kind]}: nf={nf} must be a whole number >= 1")
    d, regs, gates, sd_metal, chan = _strip(kind, w, [l] * nf, bare)
    terms = {"S": [r for i, r in enumerate(sd_metal) if r and i % 2 == 0],
             "D": [r for i, r in enumerate(sd_metal) if r and i % 2 == 1], "G": []}
    regions = [("S" if i % 2 == 0 else "D", r) for i, r in enumerate(regs)]
    if not head:
        for g in gates:
            d.box("GatPoly", g.x0, -R.Gat_c, g.x1, w + R.Gat_c)
    else:
        # gates: poly from the far endcap up to the head level; a bar joins several fingers
        head_y0 = snap(w + HEAD_OFF - R.Cnt_d)
        head_y1 = snap(head_y0 + HEAD_PAD)
        for g in gates:
            d.box("GatPoly", g.x0, -R.Gat_c, g.x1, head_y1)
        g0 = gates[0]
        hx = snap(g0.x0 + (l / 2 if head_x is None else head_x))
        d.box("GatPoly", min(snap(hx - HEAD_PAD / 2), g0.x0), head_y0,
              max(snap(hx + HEAD_PAD / 2), gates[-1].x1), head_y1)
        hc = d.box("Cont", hx - R.Cnt_a / 2, w + HEAD_OFF, hx + R.Cnt_a / 2, w + HEAD_OFF + R.Cnt_a)
        terms["G"].append(d.box("Metal1", hc.x0 - R.M1_c1, hc.y0, hc.x1 + R.M1_c1, hc.y1))
    m = Mos(kind, w, l, nf, d, terms, regions, gates, chan, sd_metal)
    return _flip(m) if kind == "pmos" else m


def chain(kind, w, ls, bare=(), gap=0.0):
    """Devices in series on one strip, each gate its own device (regions shared), gates drawn
    without contacts for the channel router. Returns (drawing, [Mos per gate]); device i has
    regions i and i + 1."""
    if kind not in ("nmos", "pmos"):
        raise DeviceError(f"chain kind must be nmos or pmos, not {kind!r}")
    d, regs, gates, sd_metal, chan = _strip(kind, w, ls, bare, gap)
    for g in gates:
        d.box("GatPoly", g.x0, -R.Gat_c, g.x1, w + R.Gat_c)
    devs = []
    for i, (g, l) in enumerate(zip(gates, ls)):
        pair = [r for r in sd_metal[i:i + 2] if r]
        devs.append(Mos(kind, w, l, 1, Drawing(), {"S": pair[:1], "D": pair[1:], "G": []},
                        [("S", regs[i]), ("D", regs[i + 1])], [g], chan, sd_metal[i:i + 2]))
    if kind == "pmos":
        flipped = Drawing()
        flipped.extend(d, flip_y=True)
        d, devs = flipped, [_flip(m) for m in devs]
    return d, devs


def _flip(m):
    d = Drawing()
    d.extend(m.drawing, flip_y=True)
    f = lambda r: r.flipped_y()
    return Mos(m.kind, m.w, m.l, m.nf, d, {t: [f(r) for r in rs] for t, rs in m.terms.items()},
               [(t, f(r)) for t, r in m.regions], [f(g) for g in m.gates], f(m.channel),
               [r and f(r) for r in m.sd_metal])


@dataclass
class Tap:
    kind: str
    drawing: Drawing
    activ: Rect
    metal: Rect


def tap(kind, w, h):
    """ntap1 / ptap1: an Activ rectangle w x h with a row or column of contacts and Metal1."""
    if kind not in ("ntap1", "ptap1"):
        raise DeviceError(f"tap kind must be ntap1 or ptap1, not {kind!r}")
    check_size(kind, min(w, h))
    if min(w, h) < CONT_ACT - 1e-9:
        raise DeviceError(f"{kind}: {w} x {h} um cannot hold a contact (needs {CONT_ACT} um)")
    if w * h < R.Act_d - 1e-9:
        raise DeviceError(f"{kind}: {w} x {h} um is under Act.d ({R.Act_d} um2)")
    d = Drawing()
    act = d.box("Activ", 0, 0, w, h)
    pitch = R.Cnt_a + R.Cnt_b
    horiz = w >= h
    length = w if horiz else h
    n = count_fit(length - 2 * R.Cnt_c, R.Cnt_a, R.Cnt_b)
    span = n * R.Cnt_a + (n - 1) * R.Cnt_b
    s0 = floor_grid((length - span) / 2)
    c_other = floor_grid(((w if not horiz else h) - R.Cnt_a) / 2)
    for i in range(n):
        s = snap(s0 + i * pitch)
        if horiz:
            d.box("Cont", s, c_other, s + R.Cnt_a, c_other + R.Cnt_a)
        else:
            d.box("Cont", c_other, s, c_other + R.Cnt_a, s + R.Cnt_a)
    if horiz:
        m = d.box("Metal1", s0 - R.M1_c1, c_other, s0 + span + R.M1_c1, c_other + R.Cnt_a)
    else:
        m = d.box("Metal1", c_other, s0 - R.M1_c1, c_other + R.Cnt_a, s0 + span + R.M1_c1)
    return Tap(kind, d, act, m)


def implants(dev):
    """pSD and NWell for a device drawn alone (in a cell, the template's bands do this)."""
    d = Drawing()
    if isinstance(dev, Mos):
        acts = dev.drawing.on("Activ")
        bb = Rect.of(min(r.x0 for r in acts), min(r.y0 for r in acts),
                     max(r.x1 for r in acts), max(r.y1 for r in acts))
        if dev.kind == "pmos":
            d.add("pSD", bb.grown(max(R.pSD_i, R.pSD_c)))
            d.add("NWell", bb.grown(R.NW_c))
        return d
    if dev.kind == "ptap1":
        # pSD.c1 around the Activ, grown further where needed to reach pSD.k's area
        a, g = dev.activ, R.pSD_c1
        while (a.w + 2 * g) * (a.h + 2 * g) < R.pSD_k - 1e-9:
            g = snap(g + GRID)
        d.add("pSD", a.grown(g))
    else:
        d.add("NWell", dev.activ.grown(R.NW_e))
    return d
