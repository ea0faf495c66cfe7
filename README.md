# alrun

alrun is a Python library of layout primitives built on `klayout.db`. It draws
its own devices and arrays for sky130A and proves itself on one block, the
analog core of a 10-bit, 11-step redundant SAR ADC with a split capacitive-array
DAC at 1.2 V (`sar10_core`). The search follows "A 10-bit 50-MS/s redundant SAR
ADC with split capacitive-array DAC" (Arian et al., Section 2).

## Getting started

Two commands set up everything on a fresh machine and do the work:

    make demo     # draws every cell and signs it off
    make test     # runs the tests

Both create a virtual environment in `.venv` and install the Python packages
that alrun imports today, klayout and pytest, from PyPI. numpy, scipy and
spicelib are served there too, and join `pyproject.toml` with the first module
that imports them.
`make all` only draws the layouts into `build/gds/`, and `make signoff` runs the
sign-off alone.

## Tools

The project needs these tools on the PATH, with the sky130A kit in `$PDK_ROOT`:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification and the planted faults |
| ngspice | the unit-capacitor test and, later, every bench |
| Magic, Netgen, KLayout | called by `signoff` for DRC, LVS and extraction |
| make, patch | the build, and the faults that `signoff` plants in a copy |

`signoff run signoff/sar10.toml` ends with its verdict. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is
on the pending list `signoff/pending`, which holds every row of the
specification that is not met and every part that is not built yet.

## Layout

| cell | contents | signed off |
|---|---|---|
| `cdac_example` | 16 units of J = (8, 3, 2, 1, 1) in common centroid, dummy ring on VSS, met4 top-plate comb, bottom plates strapped to one pin per group | drc, lvs, pex |
| `sar10_array` | 32 x 32 units of the sar10 J, dummy ring, met4 comb; bottom plates labelled but not wired | no (the router wires it) |

The unit is a 3.01 um square `cap_mim_m3_1`. The kit model gives 19.97 fF at
tt, both from its formula (2 fF/um2 over the plate grown by 0.15 um) and in the ngspice
AC run of `tests/test_mim_unit.py` (`make test`, tt, commit 514896b).
Schematics in `cells/` are SPICE written apart from the layout.

## Checks

`python -m alrun.checks.centroid GDS CELL --bits N --jumps J` judges the
centroid of every weight group on a drawn array (`make check-centroid` runs it
on both arrays). Cases our tests hold that fail today are listed in
`doc/misses.rst`, and the design review is tracked in `doc/design_review.rst`.

CI runs `.ci/run`.
