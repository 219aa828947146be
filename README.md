# mestick

Clock cells for IHP SG13G2 on a denser row template (8 Metal1 tracks, 3.36 um,
site 0.48 um) than the kit's 3.78 um rows. Cells are Hdl21 modules on ihp-hdl21's
`sg13_lv_nmos`/`sg13_lv_pmos`; a generalized-Euler-path search places them, a
stick router and klayout.db draw them, and our own ngspice runs characterize them.

## The two commands

On a fresh machine (the `chip` image):

```
make          # installs what is missing (the Python 3.11 venv .venv with Hdl21) and builds the library into build/
make test     # builds, then runs every check and prints a table of stages with minutes
```

`.ci/run` calls exactly `make test`.

## Layout of the repository

| path | what |
|---|---|
| `templates/sg13g2_8t.toml` | the 8-track row template, each value with the kit rule it comes from |
| `mestick/template.py` | reads and validates a template |
| `mestick/netlist.py` | cell-building helpers (Hdl21), flat `Circuit`, SPICE and CDL export |
| `mestick/cells/*.py` | the cells, one file per family |
| `mestick/placement.py` | the placement the Euler search hands to the stick router |
| `mestick/stages.py` | runs the sign-off stages and prints their times |
| `tests/cases/` | inputs the project writes; `tests/fixtures/`: files taken from elsewhere |
| `bench/` | benchmark scripts that print figures |
| `build/` | everything generated (ignored: GDS, extraction, waveforms, routed results) |

Run one stage by hand: `.venv/bin/python -m mestick netlist CKINV_1` writes
`build/sg13g2_8t/netlists/CKINV_1.{cdl,spice}`.
