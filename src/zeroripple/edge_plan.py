"""The input steps of an arc bench (arcs.py): every instance of a cell takes the same sequence,
each step moving ONE input while the others hold.

Combinational cells: for each input, one vector of the other inputs per sense in which it moves
the output (conditions: two where the arc is conditional, as sel2's S and xor2's inputs), and the
shortest walk over input vectors that moves every input both ways under each of its vectors.
Clocked cells: the latch's D while it is open (its D -> Q arc) and CLK's rise handing Q the held
D (the clock arc); the flip-flop's CLK rise, once to set its slave, then once for each edge of Q.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from .topology import CLOCK, NEGATIVE, POSITIVE, Topology


class PlanError(ValueError):
    """A topology whose arcs no input walk can time."""


@dataclass(frozen=True)
class Step:
    """One input step. stem: the input that moves; rise: its new value; state: every input after
    it; out: the output after it (1: the _P rail high, None: not known before the cell is set);
    moved: the output changes; kind: data | select | clock (the input's role); measured: an
    edge of an arc (the flip-flop's first clock edge only sets its state); phase: the step's
    window is this fraction of the cell's table period (a clock phase, as the cell sees its
    clock in use), 0 for a settle window."""
    stem: str
    rise: bool
    state: tuple
    out: int | None
    moved: bool
    kind: str
    measured: bool = True
    phase: float = 0.0

    @property
    def side(self) -> dict:
        """The other inputs' values during the step."""
        return {s: v for s, v in self.state if s != self.stem}


def input_kind(topo: Topology, stem: str) -> str:
    stream, level = topo.bench_inputs[stem]
    return "clock" if stream == CLOCK else "select" if level == "lower" else "data"


def _logic(topo: Topology):
    stems = list(topo.bench_inputs)
    return stems, (lambda v: int(topo.model({s: [v[s]] for s in stems})[0]))


def conditions(topo: Topology) -> dict[str, list[dict]]:
    """{input stem: [side vector, ...]}: for each input, one vector of the other inputs per sense
    in which it moves the output (two: the arc is conditional, as sel2's S and xor2's inputs).
    Combinational cells only."""
    stems, f = _logic(topo)
    out = {}
    for x in stems:
        others = [s for s in stems if s != x]
        by_sense = {}
        for combo in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, combo))
            lo, hi = f({**side, x: 0}), f({**side, x: 1})
            if lo != hi:
                by_sense.setdefault(POSITIVE if hi > lo else NEGATIVE, side)
        out[x] = list(by_sense.values())
    return out


def plan(topo: Topology) -> tuple[dict, list[Step]]:
    """(initial input vector, steps): the sequence every instance takes. Combinational cells:
    the shortest walk over input vectors (one input toggled a step) that moves every input of
    conditions() both ways under each of its side vectors; ties go to the first in input order."""
    if topo.state:
        return _plan_clocked(topo)
    stems, f = _logic(topo)
    need = frozenset((x, tuple(sorted(side.items())), v) for x, sides in conditions(topo).items()
                     for side in sides for v in (0, 1))

    def covers(state, s):
        side = tuple(sorted((k, v) for k, v in zip(stems, state) if k != s))
        return (s, side, 1 - state[stems.index(s)])

    # breadth-first over (vector, edges covered): the state space is 2^inputs x 2^edges, small
    starts = list(itertools.product((0, 1), repeat=len(stems)))
    frontier = [(st, frozenset(), ()) for st in starts]
    seen = {(st, frozenset()) for st in starts}
    walk = None
    for _ in range(4 * len(need) + len(stems) + 1):          # a bound by count: every edge needs at most
        nxt = []                                               # a few side toggles before it
        for st, done, path in frontier:
            for i, s in enumerate(stems):
                e = covers(st, s)
                d2 = done | ({e} & need)
                st2 = st[:i] + (1 - st[i],) + st[i + 1:]
                if (st2, d2) in seen:
                    continue
                seen.add((st2, d2))
                p2 = path + (i,)
                if d2 == need:
                    walk = (st_start(p2, st2, stems), p2)
                    break
                nxt.append((st2, d2, p2))
            if walk:
                break
        if walk:
            break
        frontier = nxt
    if walk is None:
        raise PlanError(f"topology {topo.name}: no input walk times every arc")
    start, path = walk
    cur, steps = dict(zip(stems, start)), []
    for i in path:
        s = stems[i]
        old = f(cur)
        cur[s] ^= 1
        new = f(cur)
        steps.append(Step(s, bool(cur[s]), tuple(sorted(cur.items())), new, new != old, input_kind(topo, s)))
    return dict(zip(stems, start)), steps


def st_start(path, end, stems) -> tuple:
    """The vector a walk started from, given its end and the inputs it toggled."""
    st = list(end)
    for i in path:
        st[i] ^= 1
    return tuple(st)


def _plan_clocked(topo: Topology) -> tuple[dict, list[Step]]:
    """The latch (transparent while CLK is high): D moves Q while open (the D -> Q arc); then, as
    in use at the table rate, the latch closes, D moves a quarter table period later, and CLK's
    rise a quarter period after that hands Q the held D (the clock arc), once for each edge of Q.
    The flip-flop (Q takes D at CLK's rise): its first rise sets the slave from the master (not
    timed); then CLK falls (the master opens), D moves just after, and CLK rises half a period
    after its fall (the slave hands D to Q), once for each edge of Q. D moves while the master is
    open: moved while CLK is high, it would race through both latches during a slow clock fall
    (at a 1.4 ns clock transition it does; at 0.3 ns it does not).
    The clock's low phase before each timed rise is that of a running clock: the off branches'
    inner nodes are where a clock in use leaves them, not where a long idle phase would."""
    kind, st = topo.state
    ck = topo.clock_pins[0]
    d = next(s for s in topo.bench_inputs if s != ck)
    if kind == "latch":
        start = {ck: 1, d: 0}
        moves = [(d, 1, 0), (d, 0, 0), (ck, 0, 0.25), (d, 1, 0.25), (ck, 1, 0),
                 (ck, 0, 0.25), (d, 0, 0.25), (ck, 1, 0)]
    else:
        start = {ck: 0, d: 0}
        moves = [(ck, 1, 0), (ck, 0, 0.05), (d, 1, 0.45), (ck, 1, 0), (ck, 0, 0.05), (d, 0, 0.45), (ck, 1, 0)]
    cur, q, steps = dict(start), (start[d] if kind == "latch" else None), []
    for i, (s, v, phase) in enumerate(moves):
        rose = v and not cur[s]
        cur[s] = v
        old = q
        if kind == "latch" and cur[ck]:
            q = cur[d]
        if kind == "ff" and s == ck and rose:
            q = cur[d]
        measured = not (kind == "ff" and i == 0)
        steps.append(Step(s, bool(v), tuple(sorted(cur.items())), q, measured and q != old,
                          input_kind(topo, s), measured, phase))
    return start, steps
