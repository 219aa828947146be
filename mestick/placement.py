"""The transistor placement that the Euler search hands to the stick router.

Columns run left to right, one gate pitch each. Column i holds at most one
PMOS finger (top row) and one NMOS finger (bottom row). Diffusion slot k sits
left of column k (slot ncols is the right edge), so a finger in column i has
its source/drain on slots i and i+1.

    p_gates[i] / n_gates[i]  gate net of the finger in column i, or None (no
                             finger: a diffusion break on that row)
    p_devs[i]  / n_devs[i]   the netlist device that finger belongs to, or None
    p_diff[k]  / n_diff[k]   net on diffusion slot k, or None (no diffusion)

P and N orders may differ (inconsistent orders): then the poly of column i is
split between the rows and each half gets its own contact.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Optional

Net = Optional[str]


@dataclass(frozen=True)
class Placement:
    cell: str
    p_gates: tuple[Net, ...]
    n_gates: tuple[Net, ...]
    p_devs: tuple[Net, ...]
    n_devs: tuple[Net, ...]
    p_diff: tuple[Net, ...]
    n_diff: tuple[Net, ...]

    def __post_init__(self):
        n = len(self.p_gates)
        assert len(self.n_gates) == n and len(self.p_devs) == n and len(self.n_devs) == n
        assert len(self.p_diff) == n + 1 and len(self.n_diff) == n + 1

    @property
    def ncols(self) -> int:
        return len(self.p_gates)

    def order(self, row: str) -> tuple[str, ...]:
        """The paper's notation: gate nets in column order, '0' for a break."""
        g = self.p_gates if row == "p" else self.n_gates
        return tuple(x if x is not None else "0" for x in g)

    @property
    def consistent(self) -> bool:
        return all(p == n or p is None or n is None for p, n in zip(self.p_gates, self.n_gates))
