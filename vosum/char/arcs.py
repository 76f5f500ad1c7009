# ---------------------------------------------------------------------------------------------
# arcs.py: cell functions, timing arcs and their side states
# ---------------------------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass


class CharError(Exception):
    pass


# Logic of each characterised cell: inputs in CDL order, and each output's Liberty function.
# BBL-PT adders take VBN and VBP from a BIAS fixture powered by a copy of VDD.
CELLS = {
    "FA_CSINK_X1": {"inputs": ("A", "B", "CI"),
                    "outputs": {"S": "A^B^CI", "CO": "(A&B)|(CI&(A|B))"},
                    "fixture": True},
    "FA_CSRC_X1": {"inputs": ("A", "B", "CI"),
                   "outputs": {"S": "A^B^CI", "CO": "(A&B)|(CI&(A|B))"},
                   "fixture": True},
    # dual rail: each input's complement switches with it, so every vector is a legal one
    "FA_CPL_X1": {"inputs": ("A", "B", "CI"),
                  "complements": {"A": "AN", "B": "BN", "CI": "CIN"},
                  "outputs": {"S": "A^B^CI", "SN": "!(A^B^CI)",
                              "CO": "(A&B)|(CI&(A|B))", "CON": "!((A&B)|(CI&(A|B)))"},
                  "fixture": False},
}
NO_LOGIC = ("BIAS", "TAP", "FILL")


def evaluate(function, values):
    """A Liberty function (! & | ^ and brackets) of 0/1 inputs."""
    text = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: str(int(values[m.group(0)])), function)
    text = text.replace("!", " 1^ ").replace("&", " & ").replace("|", " | ")
    if not re.fullmatch(r"[01 ^&|()]*", text):
        raise CharError(f"cannot evaluate the function {function!r}")
    return int(eval(text)) & 1


@dataclass(frozen=True)
class Candidate:
    """One way to switch an output: the side inputs held, the related input's edge."""
    related: str
    pin: str
    edge: str            # the output's edge: rise or fall
    side: tuple          # ((input, level), ...) of the other inputs
    input_edge: str      # rise or fall

    def state(self):
        held = " ".join(f"{name}={level}" for name, level in self.side)
        return f"{held} {self.related}={self.input_edge}".strip()

    def start(self):
        """Every input's level before the edge."""
        levels = dict(self.side)
        levels[self.related] = 0 if self.input_edge == "rise" else 1
        return levels

    def vector(self, after, inputs):
        """The input vector before or after the edge as a number, the first input highest."""
        levels = self.start()
        if after:
            levels[self.related] = 1 - levels[self.related]
        return sum(levels[name] << (len(inputs) - 1 - k) for k, name in enumerate(inputs))


def candidates(cell, related, pin):
    """Every side state and input edge that switches pin from related, by output edge."""
    spec = CELLS[cell]
    others = [name for name in spec["inputs"] if name != related]
    out = {"rise": [], "fall": []}
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = tuple(zip(others, levels))
        for input_edge in ("rise", "fall"):
            before = dict(side, **{related: 0 if input_edge == "rise" else 1})
            after = dict(side, **{related: 1 if input_edge == "rise" else 0})
            y0 = evaluate(spec["outputs"][pin], before)
            y1 = evaluate(spec["outputs"][pin], after)
            if y0 != y1:
                out["rise" if y1 else "fall"].append(Candidate(related, pin, "rise" if y1 else "fall", side, input_edge))
    return out


def sense(cell, related, pin):
    """positive_unate, negative_unate or non_unate, from the function."""
    found = candidates(cell, related, pin)
    pairs = {(c.input_edge, c.edge) for edge in found.values() for c in edge}
    if not pairs:
        raise CharError(f"{cell}: {pin} does not depend on {related}")
    if all(a == b for a, b in pairs):
        return "positive_unate"
    if all(a != b for a, b in pairs):
        return "negative_unate"
    return "non_unate"


def arcs(cell):
    """(related, pin) of every arc of the cell, in CDL order."""
    spec = CELLS[cell]
    return [(related, pin) for pin in spec["outputs"] for related in spec["inputs"]
            if any(candidates(cell, related, pin).values())]


def worst(delays):
    """The candidate whose delays at the search points add up to the most; delays maps each
    candidate to its delays. A candidate with a missing delay fails."""
    if not delays:
        raise CharError("no candidate to pick the worst side state from")
    counts = {len(values) for values in delays.values()}
    if len(counts) != 1:
        raise CharError("the candidates were measured at different numbers of points")
    return max(delays, key=lambda c: (sum(delays[c]), c.state()))


# A state slower than the sum's pick by less than this at a search point is not swept: signoff's
# arcs check allows 5 %, and each extra state costs a sweep of 49 transients.
KEEP_MARGIN = 0.02


def winners(delays, margin=KEEP_MARGIN):
    """The candidates to sweep: the slowest by the sum, and any state slower than it by more
    than margin at one search point. Two states whose delays cross inside the grid are both
    swept, and each table point takes the slower; the sum alone once left S's rising tables
    27 % fast at the grid's middle."""
    first = worst(delays)
    out = [first]
    for k in range(len(delays[first])):
        best = max(delays, key=lambda c: (delays[c][k], c.state()))
        if best not in out and delays[best][k] > delays[first][k] * (1 + margin):
            out.append(best)
    return out
