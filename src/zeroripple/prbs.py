"""PRBS 2^7-1 stimuli (polynomial x^7 + x^6 + 1) and differential PWL sources.

Generator: 7-bit Fibonacci LFSR, state s[6..0], output = s[6] (the oldest bit), feedback
new = s[6] XOR s[5], shifted in at s[0]. Seed 0b1111111 (all ones). Period 127.

Streams (bits stored as small text files in tests/cases/, the project's stimuli):
  A : the sequence from the seed above
  B : A shifted by 37 bits (independent enough for a second data input)
  S : A shifted by 91 bits (the select of sel2: both data inputs are selected ~half the time)

Edges: linear ramps of `edge` seconds, 0-100 % (10-90 % is 0.8*edge), starting `offset`
seconds after each bit boundary (offset keeps PWL breakpoints off other breakpoints).
"""
from __future__ import annotations

from pathlib import Path

from . import kit

SEED = 0x7F
PERIOD = 127
SHIFTS = {"A": 0, "B": 37, "S": 91}
CASES = kit.REPO / "tests" / "cases"


def prbs7(n: int = PERIOD, seed: int = SEED) -> list[int]:
    """n bits of PRBS7 (x^7+x^6+1) from a non-zero 7-bit seed."""
    if not (0 < seed < 128):
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    s, out = seed, []
    for _ in range(n):
        b6, b5 = (s >> 6) & 1, (s >> 5) & 1
        out.append(b6)
        s = ((s << 1) & 0x7F) | (b6 ^ b5)
    return out


def case_path(name: str) -> Path:
    return CASES / f"prbs7_{name}.txt"


def write_cases(folder: Path = CASES) -> list[Path]:
    """Write the stream bit files (one bit per line, '#' header) into tests/cases/."""
    folder.mkdir(parents=True, exist_ok=True)
    base = prbs7(PERIOD)
    paths = []
    for name, sh in SHIFTS.items():
        bits = base[sh:] + base[:sh]
        p = folder / f"prbs7_{name}.txt"
        txt = (f"# PRBS7 x^7+x^6+1, seed 0x{SEED:02X}, stream {name} = base shifted by {sh} bits,"
               f" {PERIOD} bits, one per line\n" + "\n".join(str(b) for b in bits) + "\n")
        if not p.exists() or p.read_text() != txt:
            p.write_text(txt)
        paths.append(p)
    return paths


HELD = {"0": 0, "1": 1}      # an input held at one value (a side input of a re-simulated arc)


def stream(name: str, n: int, folder: Path = CASES) -> list[int]:
    """n bits of stream `name` (repeating its 127-bit file), read from tests/cases/; '0' / '1':
    the input held low / high."""
    if name in HELD:
        return [HELD[name]] * n
    p = folder / f"prbs7_{name}.txt"
    if not p.exists():
        write_cases(folder)
    bits = [int(x) for x in p.read_text().split("\n") if x.strip() and not x.startswith("#")]
    if len(bits) != PERIOD or set(bits) - {0, 1}:
        raise ValueError(f"{p} is not a 127-bit 0/1 sequence: delete it and rerun to regenerate")
    return [bits[i % PERIOD] for i in range(n)]


def pwl(bits: list[int], period: float, v_hi: float, v_lo: float, edge: float = 20e-12,
        offset: float = 3e-12) -> list[tuple[float, float]]:
    """Breakpoints of a PWL waveform: bit k is held from k*T+offset+edge on, ramps linear."""
    lvl = lambda b: v_hi if b else v_lo
    pts = [(0.0, lvl(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * period + offset
            pts.append((t, lvl(bits[k - 1])))
            pts.append((t + edge, lvl(bits[k])))
    return pts


def pwl_text(pts: list[tuple[float, float]]) -> str:
    """PWL source body, one breakpoint per continuation line."""
    return "PWL(\n" + "\n".join(f"+ {t:.6e} {v:.6f}" for t, v in pts) + " )"
