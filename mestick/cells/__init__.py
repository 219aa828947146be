"""The first-release cells, one file per family. `build(name, template)` returns the Hdl21 module."""
from __future__ import annotations

from .. import MestickError
from .. import netlist
from . import clockgates, gates, inverters, latches, muxes, physical, ties

FAMILIES = [inverters, latches, clockgates, muxes, gates, ties, physical]
REGISTRY = {}
for _f in FAMILIES:
    REGISTRY.update(_f.CELLS)


class UnknownCell(MestickError):
    pass


def names() -> list[str]:
    return list(REGISTRY)


def build(name: str, template):
    if name not in REGISTRY:
        raise UnknownCell(f"unknown cell {name!r}; known cells: {', '.join(REGISTRY)}")
    fn, *args = REGISTRY[name]
    netlist.use_template(template)
    return fn(*args)


def circuit(name: str, template) -> "netlist.Circuit":
    return netlist.to_circuit(build(name, template))
