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


def names(template=None) -> list[str]:
    """Every cell of the release; with a template, less the cells it does not offer (its
    [library] not_offered table, each with the generator's reason; the stick stage checks that
    each of them still cannot be placed there)."""
    skip = dict(template.not_offered) if template is not None else {}
    return [n for n in REGISTRY if n not in skip]


def build(name: str, template, sizing: dict | None = None):
    """The cell's module. `sizing` ({stage: (n, p)} finger counts, see mestick/sizing.py) resizes stages;
    None uses the chosen row of the committed table sizing/<name>.csv when there is one; {} keeps the
    cell file's own finger counts."""
    if name not in REGISTRY:
        raise UnknownCell(f"unknown cell {name!r}; known cells: {', '.join(REGISTRY)}")
    fn, *args = REGISTRY[name]
    netlist.use_template(template)
    m = fn(*args)
    from .. import sizing as _sizing
    if sizing is None:
        sizing = _sizing.chosen(name)
    if sizing:
        _sizing.resize(m, sizing)
    return m


def circuit(name: str, template, sizing: dict | None = None) -> "netlist.Circuit":
    return netlist.to_circuit(build(name, template, sizing))
