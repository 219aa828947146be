"""Macros tiled from mestick cells, one file per macro family.

A macro module gives: NAME, PORTS (outputs, inputs), INSTANCES (cell, instance, pins),
structural_verilog(), model_verilog() (behaviour, for simulation users), SDC and AREA
(the ORFS floorplan). mestick.macro places, routes and signs them off.
"""
from __future__ import annotations

from .. import MestickError
from . import clkswitch

REGISTRY = {clkswitch.NAME: clkswitch}


class UnknownMacro(MestickError):
    pass


def get(name: str):
    if name not in REGISTRY:
        raise UnknownMacro(f"unknown macro {name!r}; known macros: {', '.join(REGISTRY)}")
    return REGISTRY[name]
