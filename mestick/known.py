"""Open sign-off failures, committed in reports/open_failures.toml.

Every check still runs on every cell and prints every error. A cell listed
under a check there (with the reason and the issue that tracks it) does not
fail that stage; any other failing cell does, so the list can only shrink.
A listed cell that now passes is reported so that it is taken off the list.
Nothing here changes a rule, a deck or a compare.
"""
from __future__ import annotations

import tomllib

from . import ROOT

PATH = ROOT / "reports" / "open_failures.toml"


def listed(check: str) -> dict[str, str]:
    if not PATH.exists():
        return {}
    return tomllib.loads(PATH.read_text()).get(check, {})


def judge(check: str, failed: dict[str, str], checked: list[str]) -> list[str]:
    """Failures that count: those not listed. Prints the listed ones and the ones fixed."""
    known = listed(check)
    for name in sorted(set(failed) & set(known)):
        print(f"{check}: {name} fails ({failed[name]}) -- open, listed in {PATH.name}: {known[name]}")
    for name in sorted(set(known) - set(failed)):
        if name in checked:
            print(f"{check}: {name} is listed in {PATH.name} but now passes: take it off the list")
    return [f"{n} ({d})" for n, d in failed.items() if n not in known]
