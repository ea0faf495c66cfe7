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
| `nfet_finger` | `nfet_01v8_lvt`, 4 fingers of 1 um / 0.35 um, gate contacted on both sides, p+ ring on VSS | drc, lvs, pex |
| `pfet_finger` | `pfet_01v8_lvt`, 3 fingers of 2 um / 0.35 um in nwell, n+ ring on VDD | drc, lvs, pex |
| `abba_pair` | `nfet_01v8_lvt` pair in ABBA order, 4 fingers of 2 um / 0.35 um a side, a dummy at each end, p+ ring | drc, lvs, pex |
| `nmos_mirror` | 1:4 `nfet_01v8_lvt` mirror, fingers of 2 um / 1 um, diode device in the middle, dummies, p+ ring tied to the sources | drc, lvs, pex |

The unit is a 3.01 um square `cap_mim_m3_1`. The kit model gives 19.97 fF at
tt, both from its formula (2 fF/um2 over the plate grown by 0.15 um) and in the ngspice
AC run of `tests/test_mim_unit.py` (`make test`, tt, commit 514896b).
Schematics in `cells/` are SPICE written apart from the layout.

Transistors are drawn by `alrun.primitives.mos` as rows of poly fingers on one
diffusion strip, with shared source and drain regions. Every source/drain net
is carried by a met2 bar over the diffusion and every gate net by a met2 bar
beyond its gate contacts, so a row is wired to its neighbours on met2. L below
0.35 um is refused. The ABBA pair contacts gate A above the row and gate B
below it, and runs each of its bars over the whole row, so that both sides see
the same wiring. Dummy fingers have their gate tied to the source next to them
and are dropped by LVS as shorted devices, so the schematics leave them out.
`alrun.primitives.guard` draws the closed tap rings, contacted up to met1 all
round.

## Checks

`python -m alrun.checks.centroid GDS CELL --bits N --jumps J` judges the
centroid of every weight group on a drawn array (`make check-centroid` runs it
on both arrays). `python -m alrun.checks.guard GDS CELL` finds every MOS gate
of a drawn cell and passes it only inside a closed p+ ring on VSS (nfet) or n+
ring in nwell on VDD (pfet), the net read from the labels connected to the ring
(`make check-guard` runs it on the four transistor cells). Cases our tests hold
that fail today are listed in `doc/misses.rst`, and the design review is
tracked in `doc/design_review.rst`.

## Benches

| bench | figure | what it does |
|---|---|---|
| `benches/mirror.sp` | `mirror.ratio_error_pct` | 10 uA into the diode of `nmos_mirror` with the output held at half the supply, and the error of the output current against 4 times the input |

The mirror figure is a printed row (`mirror_ratio_error`) with an unbounded goal
in `signoff/sar10.toml`.

On the extracted `nmos_mirror` (`signoff run signoff/sar10.toml`, commit
9f1ce71) the bench gives:

| corner | ratio error | diode voltage |
|---|---|---|
| tt | -0.20 % | 0.613 V |
| ss_cold | -1.75 % | 0.667 V |
| ff_hot | +0.90 % | 0.565 V |

The error follows the drain-voltage difference between the output (half the
supply) and the diode, through channel-length modulation. At tt the
schematic run of `tests/test_mirror_bench.py` gives -0.199 %, and the hand
estimate (V(OUT) - V(IN)) gds / Id from the same operating point gives
-0.200 % (`make test`, commit 9f1ce71).

CI runs `.ci/run`.
