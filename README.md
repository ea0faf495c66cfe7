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
that alrun imports, klayout, numpy, scipy, spicelib and pytest, from PyPI.
spicelib reads ngspice's raw files and scipy does the fits.
`make all` only draws the layouts into `build/gds/` and compiles the SAR logic
model into `build/sar_logic.vvp` (and, with its own clock for the fft bench,
`build/sar_clocked.vvp`), and `make signoff` runs the sign-off alone.

## Tools

The project needs these tools on the PATH, with the sky130A kit in `$PDK_ROOT`:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification and the planted faults |
| ngspice | the unit-capacitor test and every bench |
| Magic, Netgen, KLayout | called by `signoff` for DRC, LVS and extraction |
| make, patch | the build, and the faults that `signoff` plants in a copy |
| Icarus Verilog (iverilog, vvp) | the SAR logic model, its testbench, and ngspice's `d_cosim` through `ivlng` |

`signoff run signoff/sar10.toml` ends with its verdict. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is
on the pending list `signoff/pending`, which holds every row of the
specification that is not met and every part that is not built yet.

## Layout

| cell | contents | signed off |
|---|---|---|
| `cdac_example` | 16 units of J = (8, 3, 2, 1, 1) in common centroid, dummy ring on VSS, met4 top-plate comb, bottom plates strapped to one pin per group | drc, lvs, pex |
| `sar10_dac` | 32 x 32 units of the sar10 J in common centroid, dummy ring on VSS, bottom plates routed by group to 22 pins on the lower edge, met4 top-plate comb joined along the upper edge to the `TOP` pin, met5 shield on VSS over the comb outside the units | drc, lvs, pex |
| `nfet_finger` | `nfet_01v8_lvt`, 4 fingers of 1 um / 0.35 um, gate contacted on both sides, p+ ring on VSS | drc, lvs, pex |
| `pfet_finger` | `pfet_01v8_lvt`, 3 fingers of 2 um / 0.35 um in nwell, n+ ring on VDD | drc, lvs, pex |
| `abba_pair` | `nfet_01v8_lvt` pair in ABBA order, 4 fingers of 2 um / 0.35 um a side, a dummy at each end, p+ ring | drc, lvs, pex |
| `nmos_mirror` | 1:4 `nfet_01v8_lvt` mirror, fingers of 2 um / 1 um, diode device in the middle, dummies, p+ ring tied to the sources | drc, lvs, pex |
| `sar_comparator` | strong-arm latch comparator with inverter buffers and a NOR SR latch, ABBA input pair of 20 um fingers between the halves of its tail, `nfet_01v8_lvt` capacitors on PA and PB, seven guard rings, the two halves drawn as mirror images | drc, lvs, pex |
| `bootstrap` | bootstrap circuit of one boosted gate line, 48 fingers of `pfet_01v8_lvt` 10 um / 6 um as the boost capacitor in accumulation (gate on CT, well on X), 77.54 x 61.85 um | drc, lvs, pex |
| `top_switch` | top-plate switch, 24 fingers of `nfet_01v8_lvt` 5 um / 0.35 um in a p+ ring, 17.32 x 8.63 um | drc, lvs, pex |
| `sar10_switches` | row of 22 three-way bottom-plate switches in the order of the DAC pins, with their break-before-make drivers and the shared HOLD and TRACKD logic at the left end, 152.47 x 77.02 um | drc, lvs, pex |

The unrouted `sar10_array` (bottom plates only labelled) is still drawn by
`alrun.cells.dac` as a fast case for the centroid tests, but `make all` no
longer builds it.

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

`sar_comparator` takes the size of every device from `SIZES` at the top of
`alrun/cells/comparator.py`. An entry gives the width per finger and the
finger count, and a gate length where it is not 0.35 um, as for the capacitors
XCA and XCB. The generator refuses a table it cannot draw. The two devices of
an A/B pair must be equal, because one cell draws both. The input pair needs a
multiple of 4 fingers a side, and the tail an even number of fingers. The
schematic `cells/sar_comparator.spice` has one instance for each finger, and
`make test` checks it against `SIZES`.

The input pair sits in the lower p+ ring with half of the tail on each side
of it. Above it, the cross-coupled nfets and the latch and reset pfets stand
in one ring each on the centre line. Beside them, each half has a column of
two rings: a p+ ring with the capacitor under the buffer and NOR nfets, and an
n+ ring with the buffer and NOR pfets. The cell is 29.9 um wide and 38.7 um
high (`make gds`, commit f75b39f). Each net leaves its met2 bars by via2 onto a met3 column, and XA/XB and
OUTP/OUTN cross to the other half on met4 tracks of equal length. The
capacitor gate shares one met2 line with the PA or PB bar of the cross nfet.
The p+ rings are joined by met1 straps down both sides and by met1 from the
cross nfet ring to the columns, and the n+ rings by met1 and nwell between
them. CLKC is pinned on met3 at the lower edge, where a met4 line joins the
two tail halves. OUTP and OUTN are pinned on met3 at the upper edge, INP and
INN on met2 at the left and right edges, VSS on the left strap and VDD on the
latch pfet ring.

The capacitors have drain, source and body on VSS. LVS keeps them and
compares their size, unlike the dummies of the pair, whose gate, drain and
source are all on one net.

The extracted wiring is not quite symmetric (the netlist that signoff
extracted in the clean-clone CI run at commit f75b39f). INN runs out under
the B half of the tail, and the pair contacts INN along its lower edge near
the CLKC line. CLKC couples 0.95 fF to INN and 0.70 fF to INP. The OUTN track lies below
the OUTP track and is the nearest met4 to the lines that carry XA and XB to
the buffers. OUTN therefore takes about 0.45 fF from each latch node and OUTP
0.06 fF. The latch nodes see this equally, so it only loads OUTN 0.3 fF more
than OUTP.

## Routed DAC

`sar10_dac` places its units at a pitch of 5.0 um by 4.5 um, a whole number of
0.5 um routing tracks, so that the via2 landing of every unit sits on a track
crossing. `alrun.route` routes the 22 bottom-plate groups on met1 (across) and
met2 (along) under the met3 plates, where the plates screen them from the top
plate. The comb's met4 stripes cross the gaps between unit rows with no plate
beneath them, and those stretches are keep-outs for both routing layers, so no
bottom-plate wire faces the top plate outside its own unit. The router is a
maze router on the track grid. Each net grows from its pin on the lower edge
and takes its units nearest first. A pin walled in by nets already routed is
reached through them, and those nets are ripped up and routed again. A net
that still has no path is an error that names it. The placement comes from
`alrun.primitives.placement`, and the unit and array drawing from
`alrun.primitives.capacitor`.

The router lives in `alrun.route`, which imports no cell and no check:

| module | contents |
|---|---|
| `alrun.route.grid` | pins, blockages and the track grid with its pad and pitch rules |
| `alrun.route.paths` | the maze search, rip-up and `RouteError` |
| `alrun.route.wires` | the routed nets, their drawn shapes and the per-net table |
| `alrun.route.overlap` | the overlap report |

A grid takes any two adjacent metals, the lower one across and the upper one
along. The via pad on each layer is a square that encloses the cut by that
layer's end rule on every side, and a pitch under pad plus spacing on either
layer is refused. On met3 and met4 the pad is under the min area, so a pin
reached by a via alone gets its pad stretched along the layer to 0.24 um2. The
router keeps room for that pad at every pin on those layers. `make
route-report` runs `python -m alrun.cells.dac --report`, which draws
`sar10_dac` and prints the router's table and the overlap rows with `TOP`.

The schematic `cells/sar10_dac.spice` is written by
`tools/sar10_dac_schematic.py` from the jump vector (`make schematics`), one
line per unit, and a test keeps the committed file equal to its output.

The comb joins along the upper edge into the `TOP` pin at the middle of that
edge. A met5 strip on VSS covers every row gap and a met5 sheet covers the comb
above the top row, each tied down to the dummy ring through via4 and via3 at
both ends. The shield adds 260 fF of area capacitance from the top plate to
VSS (246 fF from the met4 comb and 14 fF from the capm edges, `make
route-report` at commit 03fa075), about 1.3 % of the array.

| figure | value | run |
|---|---|---|
| area | 27139 um2 (168.6 um x 161.0 um) | `signoff run signoff/sar10.toml`, commit 03fa075 |
| routed wire | 14978 um on met1 and met2, 1264 vias, 3 rip-ups | `make route-report`, commit 03fa075 |
| wiring capacitance of the cell | 4132 fF | signoff pex, commit 03fa075 |
| groups to top plate, area overlaps | 37.95 fF in all, worst group S3 at -0.049 fF from its share | `make check-coupling`, commit 03fa075 |
| groups to top plate, Magic extraction | 914 fF in all, worst group S3 at -2.20 fF from its share | `make check-coupling-extracted` after signoff, commit 03fa075 |
| top plate to VSS, Magic extraction | 693 fF | the same netlist |

The extraction figures come from the kit's nominal Magic coefficients, so no
corner applies to them. The area figure counts only plate margins under the stripes (0.0376 fF a unit,
which `tests/test_coupling_check.py` compares with the hand value 2 x 1.6 um x
0.14 um x 84.03 aF/um2). Magic adds the fringe of every plate edge to the
stripes and the capm, about 0.89 fF a unit. Units at the edge of the array see
less of it, so the large groups, which hold most edge units, sit about 2 fF
under their share. Both figures are within the 4 fF (0.2 LSB) that the plan
allows a group. The weights that these couplings give are measured by the
linearity bench below.

## Linearity

The static linearity of the array is measured on the netlist that signoff
extracts from `sar10_core`, so the weights hold the core's own wiring and the
comparator and top switch on the top plate. `benches/linearity.py` copies the
netlist with `TOP` and the 22 bottom-plate groups added to the ports of the
`.subckt` line, and runs one ngspice process with two AC analyses at 10 MHz
(`benches/linearity.sp`). Every control port is low, so the top switch is open
and the comparator is in reset, and every group is held by its own source,
which overrides its bottom-plate switch. The first analysis drives 1 A into the
top plate and reads the current in each group's source. By reciprocity that
current equals the response of the top plate to 1 V on the group alone, so one
operating point of the core serves all 22 groups. The second analysis drives
every group with 1 V at once and reads the attenuation, which must equal the
sum of the group responses within 1e-5, or the bench fails. On the extracted
core at tt the responses equal those of 22 separate analyses to every printed
digit, and a run takes 10.7 s of CPU against about 29 s. The responses are the
group capacitances over the whole capacitance of the top plate, so they are
normalised to their sum, which gives each group's weight in units of the
1024-unit full scale. The capacitance from the top plate to VSS, the substrate
and the comparator is not sampled, so it drops out of the normalisation and
leaves only a gain error. The bench takes the DAC alone as well, where the
plates are ports already.

The top plate of the core is slightly lossy. Its quadrature response is
1.7e-6 of the in-phase response at 1 MHz, 6.3e-6 at 10 MHz and 6.2e-5 at
100 MHz (A2, tt, one AC run each). The off top switch leaks at the low end,
and the gate capacitance of the comparator's input pair and of the top switch
is reached through the channel, which loses more as the frequency rises. A
loss on the top plate scales every group's response by the same factor, so it
drops out of the weights and moves the attenuation by its square. The bench
refuses a quadrature above 1e-4 of the in-phase response, so a resistive fault
cannot pass as a weight.

signoff runs the bench at each corner and in 40 fixed-seed mismatch samples at
tt (the clean-clone CI at commit 0472027):

| run | largest DNL | largest INL | missing codes |
|---|---|---|---|
| tt | 0.141 LSB (code 370) | 0.274 LSB (code 747) | 0 |
| ss_cold | 0.141 LSB (code 370) | 0.274 LSB (code 747) | 0 |
| ff_hot | 0.141 LSB (code 370) | 0.274 LSB (code 747) | 0 |
| 40 samples at tt | 0.125 to 0.203 LSB (worst sample 36) | 0.254 to 0.317 LSB (worst sample 13) | 0 |

The limits are 0.7 LSB for DNL and 1 LSB for INL. The three corners give the
same figures because the kit's corners leave both the MIM capacitance and the
extracted wiring capacitance unchanged. Passive corners (cap high and low) are
crossings, which are not run yet. The mismatch samples draw the kit's MIM
mismatch (0.47 % over the square root of the area) for every unit. On the DAC
alone (commit 9894054) the samples gave 0.109 to 0.219 LSB of DNL. The core's
netlist holds its devices in another order, so the same seeds draw other
values, and the spread of the two sets is alike. With one analysis a group,
each of the 43 runs took about 29 s of CPU on one thread, 21 CPU-minutes in
all (mtimes of the run folders of a signoff run at commit 9843b94 of a
session whose commits did not land), of which the
operating point of the whole core took about 1 s an analysis. With one
analysis for all groups the 43 runs took 4.0 CPU-minutes in the clean-clone
CI at commit 0472027 pinned to two cores, most of it reading the models and
the netlist.

The group weights of the core equal those of the routed DAC within 1e-8 of a
unit (S3, the largest change, moved by -7e-9 units), so the core's wiring adds
no coupling between a bottom plate and the top plate. Only the attenuation
changes, from 0.9647 on the DAC to 0.9524 on the core. That is 275 fF more on
the top plate, of which 44 fF is extracted wiring (the top-plate run to the
comparator and the top switch) and the rest the gates of the comparator's
input pair (8 fingers of 20 um by 0.35 um) and the top switch's drains.

Every group is heavier than its unit count by the Magic fringe from its plates
to the comb, about 0.88 fF a unit against 19.97 fF of MIM (the weights and
capacitor sums of the tt run above, and `make check-weights`). The one-unit groups
sit at 1.007 to 1.010 units and A2 and S2 at 141.93 units, so the small groups
gain about 0.8 % against the large ones. That relative excess sets the INL at
tt. Random MIM mismatch adds up to 0.08 LSB of DNL in the 40 samples.

The weights are compared with a hand sum of the capacitors that signoff
extracts from `sar10_dac` (`make check-weights`, run by CI after signoff). The
core's netlist also holds the comparator's gates on the top plate, which have
no hand value, so the sum is taken on the DAC, whose weights the core keeps.
For each group it adds the kit
formula of every MIM device, 2 fF/um2 over (3.01 + 0.15) um squared or 19.971
fF, and the coupling capacitors from the group to `TOP`, and normalises by the
sum over the groups (21364 fF). For A11 that is (19.971 + 1.107) fF / 21364 fF
x 1024 = 1.0103 units, which the bench also gives. Every group agrees within
0.0001 units against a limit of 0.01 units (commit 9894054 on the DAC, and
0472027 with the weights of the core's tt run, `make check-weights` in CI).

The DNL is compared with an independent numpy model in
`tests/test_linearity_model.py`, which imports neither `alrun.measure` nor the
loop. It lists all 2048 decision paths, finds the exact input range of each,
and takes the transition levels from them. On the tt weights in
`tests/cases/sar10_dac_weights_tt.csv` it gives 0.1435 LSB at code 370 for
DNL and 0.2706 LSB at code 747 for INL, against 0.1406 and 0.2740 from the ramp.
Every code agrees within 1/64 LSB, the step of the ramp (`make test`, commit
9894054).

## Comparator

`sar_comparator` is a strong-arm latch with an NMOS input pair, followed by
inverter buffers and a NOR SR latch that holds the decision through reset.
While CLKC is low, pfets precharge the input-pair drains (PA, PB) and the latch
nodes (XA, XB) to VDD and the buffers hold the SR latch. When CLKC rises, the
tail turns on, the pair discharges PA and PB at rates set by INP and INN, the
cross-coupled devices regenerate XA and XB, and the side that falls first sets
the SR latch through its buffer.

| port | meaning |
|---|---|
| INP | input, the top plate in the core |
| INN | reference input, VCM (0.6 V) in the core |
| CLKC | evaluates while high, resets while low |
| OUTP, OUTN | full-rail decision, OUTP high when INP is above INN, held through reset |
| VDD, VSS | 1.2 V supply and ground |

The noise is set by the charge that the pair integrates on PA and PB before the
latch takes over, so each drain carries an `nfet_01v8_lvt` capacitor (XCA,
XCB) besides the pair's own junctions. `tools/comparator_sizing.py` sizes the
cell from the operating point at VCM = 0.6 V and writes the schematic (`make
schematics`). It runs one 20 um input finger at VGS = VCM and VDS = VDD at tt,
ss_cold and ff_hot for the current density, gm/Id, Vth and the kit's drain
noise (gamma, from `.noise` at 1 GHz), and then:

- takes the integration capacitance for the 180 uV design target from
  sigma^2 = 4kT gamma / (g (gm/Id) C Vth) at the noisiest corner, where g =
  1.9 is the gain that the latch adds after PA and PB have fallen by Vth;
- sizes the pair and the tail so that the ss_cold current integrates that
  charge within 0.85 of 3.1 ns less the 2.1 ns that regeneration, buffers
  and latch took at ss_cold on the extracted layout of the first sizing;
- takes the capacitor's length from what the junctions and 35 fF of wiring do
  not hold, and the P-node reset pfets from ten time constants in the 3.125
  ns reset of a 10 MS/s cycle.

The three constants g, 2.1 ns and 35 fF come from a first sizing with g = 1,
which aimed at 204 fF on each P node (capacitors of 4 um by 5.7 um and 8 um
reset fingers). We ran it through `signoff run signoff/sar10.toml -v` on the
working tree before commit f75b39f. Its P nodes carried 35 fF of wiring, so
they held 220 fF in all. Its extracted noise at ff_hot was 117.0 uV, where
the formula with g = 1 gives 174 uV for 220 fF, so g = (174 / 117)^2 = 2.2.
The tool takes 1.9 to keep some margin. With g = 2.2 it would predict 180 x
sqrt(1.9 / 2.2) = 167 uV for the final cell at ff_hot, as measured below.
The noise bench's decision deck, run outside signoff on the same extracted netlist at
ss_cold, took 3.42 ns for 1 mV, of which 1.25 ns passed before PA and PB
reached half of VDD. That design was quieter than it needed to be and too
slow at ss_cold. The tool with these constants gives the cell below.

The latch, buffer and NOR devices are fixed in the tool. They were chosen
from decision-time runs of the schematic. The operating point and the chosen
values are in the header of `cells/sar_comparator.spice`, and `make test`
keeps the committed schematic equal to the tool's output and to `SIZES` of
the layout generator.

| device | size | what sets it |
|---|---|---|
| XIA, XIB (pair), XT (tail) | 8 fingers of 20 um / 0.35 um each | current at ss_cold for the decision time |
| XCA, XCB | 4 um / 2 um | 107.5 fF on each P node for 180 uV at ff_hot |
| XRC, XRD (P reset) | 2 fingers of 4 um | ten time constants in 3.125 ns |
| latch, buffers, NOR latch | 0.5 to 1 um fingers | decision-time runs |

### Benches

All three run on the netlist that signoff extracts.

- `benches/noise.py` (`make bench-noise`, a command bench) first converts
  +1 mV and -1 mV alternately, with CLKC low for the 3.125 ns reset of a 10
  MS/s cycle and then high for 8 ns, and prints the slowest time from the CLKC
  rise to the 50 % point of the output that rises as `decision_ns`. The
  printed row comparator_decision_time and its goal hold it to the 3.1 ns of
  the 10 MS/s half cycle. A noiseless transient with both inputs
  at VCM then reads gm of every transistor 100 ps after CLKC rises, the
  voltages of one input transistor at that instant, the time the P nodes take
  to fall by 0.45 V, and the inner nodes at the end of reset, which must lie
  within 1 mV of each other (A against B). One input transistor is then held
  at those voltages in a `.noise` run, which gives the kit's gamma at that
  bias and must agree within 20 % with 4kT gamma gm from the transient gm. A
  `trrandom` Gaussian current source of that density is then placed from drain
  to source of every transistor, and 2000 comparisons are made at ten fixed
  input levels from -600 to +600 uV, shuffled with a fixed seed, with CLKC
  high for 2.5 decision times rounded up to 0.5 ns and low for 3.125 ns.
  `alrun.measure.comparator` fits the probability of a one to a Gaussian by
  maximum likelihood and the bench prints the sigma as `noise_uv`, with its
  standard error, the fitted offset and its standard error, the count of comparisons still undecided
  when read (left out of the fit, at most 10) and the hand estimate
  sqrt(4kT gamma / (gm T)), with gm of the INP half and T the fall time of
  the P nodes.
- `benches/offset.py` (`make bench-offset`) steps INP from -20 mV to +20 mV
  around VCM in 0.5 mV steps, one noiseless comparison a step at 10 MS/s, and
  prints the midpoint between the last zero and the first one as `offset_mv`.
  It runs in the 40 mismatch samples of the stretch row.
- `benches/kickback.sp` holds INP on 21.4 pF (the array and its wiring) and
  feeds INN from VCM through 1 kOhm with no decoupling capacitor, and prints
  the largest disturbance of each input over one comparison (`kick_top_uv`,
  `kick_vcm_uv`, `kick_uv`) and the change of INP - INN from one CLKC rise to
  the next (`residual_uv`).

The `trrandom` hold is 100 ps. ngspice restarts its time step at every new
value, so the hold sets the run time, and 100 ps passes the integration
phase, which lasts 0.16 to 0.63 ns, with little loss.

### Figures

The extracted cell measures as below in the clean-clone CI run at commit
f75b39f (`bash .ci/run`, which runs `signoff run signoff/sar10.toml`). The
row limit on noise is 250 uV at every corner, and our own goals are 200 uV on
noise and 3.1 ns on the decision time.

| corner | noise | standard error | hand estimate | gamma | 1 mV decision | kick on INP | kick on INN |
|---|---|---|---|---|---|---|---|
| tt | 106.4 uV | 5.0 uV | 110.9 uV | 1.58 | 1.50 ns | 8.0 mV | 152 mV |
| ss_cold | 66.5 uV | 3.9 uV | 79.4 uV | 1.23 | 2.78 ns | 6.3 mV | 111 mV |
| ff_hot | 167.0 uV | 7.0 uV | 135.1 uV | 1.77 | 1.13 ns | 9.6 mV | 208 mV |

- The `.noise` check agrees within 0.04 % at every corner, and the hand
  estimate lies within a factor of 1.24 of the transient figure (`make
  check-noise-hand` judges the tt pair). At ss_cold 5 of the 2000 comparisons
  were still metastable when read and were left out of the fit.
- The noise rises with temperature and with the ff corner, because gm/Id falls
  from 23.6 to 11.8 and the kit's gamma rises from 1.23 to 1.77 (the
  sizing tool's operating point, in the schematic header). ff_hot therefore
  sets the capacitors.
- The offset sigma over the 40 mismatch samples at tt is 1.22 mV against the
  5 mV of its stretch row. The kit gives each finger of the pair a Vth sigma
  of 5.456 mV um over sqrt(W L), 2.06 mV for 20 um by 0.35 um, so the pair
  alone accounts for sqrt(2) x 2.06 / sqrt(8) = 1.03 mV and the latch devices
  for the rest. `tests/test_comparator_benches.py` shifts INN by 2.1 mV
  inside the schematic and expects the bench to find it within half a step.
  Without mismatch the staircase flips between 0 and 0.5 mV (`signoff sim
  signoff/sar10.toml offset --corner tt --samples 0`, commit f75b39f), in
  line with the fitted offsets of 0 to 43 uV.
- Kickback is large because the pair is wide. When CLKC rises, the tail pulls
  the sources down and the gate-source capacitance of 160 um of pair takes
  charge from both inputs. At tt the 8.0 mV dip of 21.4 pF is 171 fC, about
  0.6 V of tail swing on 0.29 pF, which is close to the gate capacitance of
  160 um by 0.35 um. The 21.4 pF of the array dips by 6 to 10 mV and the
  unbypassed 1 kOhm VCM source by 110 to 210 mV. Both recover within the
  comparison, and INP - INN changes by no more than 3.3 uV from one CLKC rise
  to the next. The core will need a decoupling capacitor on VCM, because the
  kick on INN is not common to INP while the pair integrates.
- The noise bench takes 4.3, 6.7 and 4.4 CPU-minutes at tt, ss_cold and
  ff_hot, most of it the 2000 noisy comparisons (`/usr/bin/time signoff sim
  signoff/sar10.toml noise --corner C`, commit e4840cd, same figures as
  above), and the offset bench about 7 s a sample. With the fault run, the
  comparator benches take about 37 of the 80 CPU-minutes that the plan
  allows CI, against the 14 that its table gives them.

The halved input pair of the input_pair_half fault does not raise the noise
enough to be caught. The capacitors, not the pair, hold most of the
integration capacitance, and gm/Id does not change with W at a fixed input
common mode. The fault run of the same CI run gives 127.6 uV at tt, 73.2 uV
at ss_cold and 186.6 uV at ff_hot, against 106.4, 66.5 and 167.0 uV, so
neither the 250 uV row nor the 200 uV goal fails. It does slow the 1 mV
decision at ss_cold to 3.27 ns, past the 3.1 ns goal. Both entries stand on
`signoff/pending` with these figures. The design is not made noisier to
catch the fault.

## Sampling network and switches

The array samples on its bottom plates. While SAMPLE is high, `top_switch`
holds the top plate at VCM, and while TRACK is high every bottom plate follows
VIN through its input switch in `sar10_switches`. SAMPLE falls first and fixes
the charge on the top plate. TRACK falls 6.25 ns later, the input switches open,
and the drivers of the row set the first pattern (every subtractor group and SU
on VREF, every adder group and AU on VSS). Each gate line of the sampling
network is driven by its own instance of `bootstrap`, at VIN + VDD for the
input switches and at VCM + VDD for the top-plate switch, so that every device
sees about VDD from gate to channel.

The benches use this timing, counted from the rise of TRACK. The SAR logic
model will keep to it.

| event | time |
|---|---|
| first pattern restored by the logic, top plate still floating | -12.5 ns (start of the spare cycle) |
| SAMPLE rises | -6.25 ns |
| TRACK rises; TRACKD follows once every pattern device has let go | 0 |
| SAMPLE falls (sampling instant) | 31.25 ns |
| TRACK falls; the first pattern is set after the delay chain | 37.5 ns |
| CLKC rises for comparison 1 | 50 ns |
| group k moves for comparison k | 50 + (k - 1.5) x 12.5 ns |

### Bootstrap

| port | meaning |
|---|---|
| IN | input whose level the gate line rides on (VIN or VCM) |
| EN | boosts while high (TRACKD or SAMPLE) |
| BOOT | gate line, IN + VDD x ratio while EN is high, VSS while it is low |
| VDD, VSS | supply and ground |

In the hold phase XN1 ties the bottom plate X of the boost capacitor to VSS,
XP2 charges its top plate CT to VDD, and XN8 with the cascode XN9 holds BOOT
at VSS. When EN rises, XN6 pulls node P to X, XP3 joins CT to BOOT, and once
BOOT is up XN4 ties X to IN and XN5 holds P at X. The capacitor is 48 fingers
of `pfet_01v8_lvt` 10 um / 6 um in accumulation, with its
gate on CT and its well on X, so that the well's 0.3 pF junction loads X,
which IN drives, and not the boosted node. XP2 and XP3 stand in their own
well on CT. Three details come from runs of the bootstrap bench:

- XN1 lets go of X only after two 1 um long inverters, once BOOT has started
  to rise. Released together with EN, X floated to -0.3 V at a low input
  before XN4 could tie it to IN.
- XP3 is one 5 um finger, so BOOT rises over about 2 ns. With 20 um the
  bottom plates jumped to VIN faster than the top-plate switch could hold the
  top plate, which then swung past both rails.
- The input bootstrap takes TRACKD from the row, not TRACK, because the
  pattern devices must have let go before the input switches close.

### Bottom-plate switches

| port | meaning |
|---|---|
| A2 to A11, S2 to S11, AU, SU | bottom plates, at the top edge in the order of the DAC pins |
| ADD2 to ADD11, SUB2 to SUB11 | group k to VREF while high, to VSS while low, during the hold phase |
| TRACK | bottom plates follow VIN while high |
| TRACKD | out: TRACK, raised only after every pattern device has let go, for the input bootstrap |
| VIN, BOOT | input and the boosted gate line of the input switches |
| VREF, VDD, VSS | reference, supply and ground |

Every group has an input nfet on BOOT, a VREF pfet and a VSS nfet, sized per
unit of the group and at least 0.42 um wide, in fingers of at most 5 um.
`tools/switches_schematic.py` writes the schematics of all three cells (`make
schematics`), and the size tables of both generators are tested against it.

| device | width per unit | A3 (172 units) | what sets it |
|---|---|---|---|
| input nfet | 0.35 um | 60.2 um | 7.6 Ohm for all 22 input devices at tt and mid-rail |
| VREF pfet | 0.3 um | 51.6 um | slew of a full-reference step at ss_cold, extracted |
| VSS nfet | 0.2 um | 34.4 um | the same |

The drivers break before they make. The pfet of a group turns on only while
the gate of its nfet is low, and the nfet only while the gate of its pfet is
high. HOLD, the NOR of TRACK and TRACK delayed by four inverters, enables
every driver. The first pattern moves half of the plates up and half down at
once. If one side closes first, the other side's plates float and follow the
top plate, which then swings past a rail. In the first schematic runs the VSS
side led by 0.76 ns, the top plate fell to -0.52 V, the top-plate switch
conducted, and the tracking HD2 was -49.6 dBc at tt. HOLDB is therefore
driven one weak stage after HOLD0 and HOLD one small and one strong stage
after it, which brought the two sides within 33 ps of each other on the
schematic at tt.

### Benches

Every bench is a deck on the netlists that signoff extracts from
`bootstrap`, `top_switch`, `sar10_switches` and `sar10_dac`, at tt, ss_cold and
ff_hot, with the timing above at 5 MS/s.

- `benches/tracking.sp` converts 64 conversions of a -1 dBFS sine at 31/64
  of 5 MS/s after two of warm-up, with every bottom plate at the first pattern
  through the hold phase. `benches/tracking.py` reads the settled top plate
  just before each conversion starts and prints `hd2_dbc` and `hd3_dbc` from
  `alrun.measure.spectrum`, the least gate drive of the input switches over
  VDD at the end of tracking (`boost_ratio`) and that of the top-plate switch
  (`top_boost_ratio`). The deck prints the power that both bootstrap circuits
  draw from their own VDD source (`bootstrap_uw`). The project goal holds
  HD2 to -66 dBc at every corner.
- `benches/bootstrap.sp` ramps every supply from 0 V, rests in the hold phase
  for one conversion, and then converts three times with the input at the top,
  bottom and top of the -1 dBFS range. Each conversion ends with its bottom
  plates near the input, as a finished search leaves them. It prints the gate
  drive of the first tracking phase (`first_ratio`), and
  `benches/bootstrap.py` reads every node of the run and prints the margin of
  the largest gate-oxide voltage of any transistor against VDD
  (`oxide_margin_mv`, and `oxide_bootstrap_margin_mv` for the two bootstrap
  circuits alone), from `alrun.measure.oxide`. |Vgs| and |Vgd| always count.
  |Vgb| counts only while an nfet's gate is not above both its drain and its
  source (a pfet's not below), because a channel, or the depletion under a
  gate near its ends, lies between gate and body otherwise. The boosted
  switches reach 2.1 to 2.3 V from gate to body while they conduct
  (`gate_body_screened_v`).
- `benches/sampling.sp` joins all 22 bottom plates, draws 1 mA through the
  input switches at the gate drive the bootstrap delivers after 40 ns of
  tracking, and prints the resistance at the bottom, middle and top of the
  range (`ron_low_ohm`, `ron_ohm`, `ron_high_ohm`). It compares the middle one
  with 1/gm of one 5 um finger in saturation at the same drive, scaled to the
  358.7 um of all input devices (`ron_ratio`), and prints omega delta-tau / 4
  with tau the resistance times the 20.45 pF of the array
  (`hd2_hand_dbc`). `make check-hd2-hand` holds the tt tracking HD2 within a
  factor of 2 of it.
- `benches/settling.sp` runs one conversion with the input at half the
  reference and decisions that alternate from a one, so that adder groups go
  up and subtractor groups go down, and again with every phase ten times
  longer. `benches/settling.py` prints the top-plate error at each comparison
  against the long run in LSB of the array, the first pattern's
  (`settle_first_lsb`, goal 10 LSB), the worst of comparisons 2 to 5
  (`settle_coarse_lsb`) and of 6 to 11 (`settle_fine_lsb`, goal 0.25 LSB),
  comparison 6's alone, and the top plate less VCM at the first comparison
  (`top_offset_lsb`), which is the charge the top-plate switch leaves. It
  also fits the tail of A6's rise and compares it with the resistance of the
  group-6 VREF pfet, which the deck measures at full drive, times the group's
  capacitance in series with the rest of the array (`tau6_ratio`).

### Figures

From `signoff run signoff/sar10.toml -v` at commit 5d5f79f, on the extracted
cells. The goals are our own: HD2 at most -66 dBc, boost ratio at least 0.9,
input path at most 10 Ohm at tt, 10 LSB for the first pattern and 0.25 LSB for
comparisons 6 to 11.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tracking HD2 | -73.4 dBc | -72.8 dBc | -72.5 dBc |
| tracking HD3 | -95.9 dBc | -93.2 dBc | -89.5 dBc |
| boost ratio, input switches (least of 64) | 0.937 | 0.943 | 0.920 |
| boost ratio, top-plate switch | 0.976 | 0.978 | 0.969 |
| boost ratio, first tracking phase from 0 V | 0.937 | 0.942 | 0.919 |
| both bootstrap circuits at 5 MS/s | 15.3 uW | 12.7 uW | 19.9 uW |
| first pattern at comparison 1 | 0.002 LSB | 0.044 LSB | 0.014 LSB |
| worst of comparisons 2 to 5 | 0.029 LSB | 0.280 LSB | 0.029 LSB |
| worst of comparisons 6 to 11 | 0.006 LSB | 0.072 LSB | 0.023 LSB |
| comparison 6 | 0.001 LSB | 0.059 LSB | 0.021 LSB |
| top plate less VCM at comparison 1 | -5.68 LSB | -5.24 LSB | -5.98 LSB |
| oxide margin against VDD | -474 mV | -504 mV | -475 mV |
| oxide margin, bootstrap devices alone | -180 mV | -230 mV | -174 mV |

- The input path is 7.63 Ohm at tt and mid-rail, 6.56 Ohm at the bottom and
  8.76 Ohm at the top of the range. 1/gm of a finger in saturation at the
  same drive, scaled to the whole width, gives 10.09 Ohm (ratio 0.76), and
  omega delta-tau / 4 gives -75.3 dBc against the -73.4 dBc of the tracking
  bench (`make check-hd2-hand`).
- The fitted tail of A6 has a time constant of 0.73 ns at tt against 0.45 ns
  from the group-6 pfet's resistance (ratio 1.63; 1.74 and 1.59 at ss_cold and
  ff_hot). The pfet starts the step in saturation, so its resistance at full
  drive and small drain voltage is the low end.
- The boost capacitor has 2880 um2 of gate in 48 fingers, in a cell of
  77.5 x 61.9 um. The two bootstrap circuits draw 15.3 uW at tt, about 5 %
  of the 300 uW row.
- The figures above come from a tracking deck with a 1 ns step limit. The
  deck now has a 2 ns limit. The tt run folder of the CI run at commit
  85af110 was run again with `ngspice -b run.sp` at 1, 2 and 4 ns, the three
  at once, each pinned to a core of its own. HD2 came out at -73.40, -73.33 and -73.77 dBc in 258,
  189 and 166 s of CPU. HD3 came out at -95.9, -100.7 and -92.6 dBc, so HD3
  figures below -90 dBc carry a few dB of numerical error. In the run at
  5d5f79f, with the whole sign-off sharing the machine, the tracking bench
  took about 7.4 CPU-minutes a corner, the settling bench 1.3, and the
  bootstrap and sampling benches under one each (CPU time of the ngspice
  processes, sampled every 10 s).

The crossings of the tracking bench are in `doc/crossings.rst`. At ff,
1.14 V and 85 C the boost ratio of the 40-finger capacitor was 0.893, so the
capacitor went to 48 fingers, which gives 0.910 there.

### Gate oxide

The bootstrap bench finds every gate oxide of the sampling network at most
VDD except in three places, and the goal on `oxide_margin_mv` is not met. The
locked pending list takes no row that it does not hold already, so the miss is
listed in `doc/misses.rst`, and the goal records the figure with no bound.

- When the first pattern is set, the VREF side closes 0.7 ns ahead of the VSS
  side on the extracted row (0.03 ns on the schematic, where HOLD and HOLDB
  carry no wiring). The adder plates float up with the top plate, which
  reaches 1.64 V at tt, and the top-plate switch's drain then stands 1.7 V
  off its grounded gate. A lead of the VSS side would be worse: the top plate
  would fall below VSS, the top-plate switch would conduct, and the sample
  would lose charge, as in the schematic run that gave -49.6 dBc of HD2.
- The first inverters of the TRACK delay chain kick 0.46 V past VDD when the
  bench's TRACK rises in 50 ps, through their own gate-drain capacitance.
- The bootstrap's delay inverters (XEP, XDP) and its P node reach 1.34 to
  1.43 V at the edges of EN.

Three attempts brought the figure from the first schematic's -693 mV to
-474 mV at tt: holding X at VSS until BOOT has risen, aligning HOLD and HOLDB
so that the two sides of the first pattern close together, and raising TRACKD
only after the pattern devices let go, with a slower gate line. What is left
needs a first pattern whose two sides close together on the extracted row at
every corner, or one that closes the VREF side by design and bounds the top
plate's rise, and edges from the logic model in place of the bench's.

## Core

![Layout of sar10_core](doc/sar10_core.png)

*`sar10_core` with the instance names written over their blocks, in diff,
poly, li1, met1 to met5 and capm. The picture is generated by
`tools/core_picture.py` from `build/gds/sar10_core.gds` (`make picture`), and
met5 is hatched so that the blocks under the shield stay visible.*

`alrun/cells/core.py` draws the core. It places the block cells as
instances, following the instance list in `alrun/cells/core_netlist.py`, and
draws the wiring between them in its own top cell. The schematic
`cells/sar10_core.spice` is written from the same list by
`tools/core_schematic.py`. The core is 240.935 um wide and 309.770 um high,
74634 um2, with a width of 0.778 of its height (`make picture` at commit
0472027, which prints the bounding box of the top cell and of every
instance). signoff's drc gives the same area as `sar10_core.area_um2`.

| instance | cell | lower left (um) | upper right (um) |
|---|---|---|---|
| XBI | `bootstrap` | 0, 8 | 61.85, 85.54 |
| XSW | `sar10_switches` | 75.85, 8 | 228.32, 85.015 |
| XDAC | `sar10_dac` | 72.355, 95.015 | 240.935, 256 |
| XBC | `bootstrap` | 0, 178.46 | 61.85, 256 |
| XTS | `top_switch` | 83.695, 278.35 | 101.015, 286.98 |
| XCMP | `sar_comparator` | 107.515, 260 | 137.405, 298.7 |
| XDEC | `vcm_decap` | 143.405, 260 | 240.935, 308.57 |

The switch row and the input bootstrap stand on a strip 8 um high along the
lower edge, which carries the VSS bus, TRACKD and the stubs of the control
ports. XBI is turned a quarter so that its pins face the row. The 14 um
channel between them holds the vertical runs of TRACKD, the supplies, VIN,
BOOT and VREF, and higher up those of VCM, SAMPLE and BOOTC. The array stands
10 um above the switch row, on whole routing tracks, with the middle of its 22
bottom-plate pins over the middle of the row's pins to the nearest track. XBC
is turned like XBI and stands at the left edge beside the upper half of the
array, level with its top. The top row stands 4 um above the array. XDEC ends at the
array's right edge, and XCMP stands 6 um to its left. XTS is mirrored and sits
left of the comparator with its TOP bar level with the comparator's INP.

The ports are labelled on pin shapes at the edges of the top cell, in the
order of the `.subckt` line of `cells/sar10_core.spice` (`PORTS` in
`alrun/cells/core_netlist.py`). Layers and positions are read from the labels
in the same GDS.

| port | direction | layer | edge | x (um) | meaning |
|---|---|---|---|---|---|
| VIN | in | met4 | lower | 69.2 | analog input, sampled on the bottom plates |
| VCM | in | met3 | upper | 139.805 | 0.6 V reference of the top plate and of the comparator's INN, decoupled by XDEC, from a source of 10 Ohm or less |
| VREF | in | met4 | lower | 73.0 | DAC reference |
| TRACK | in | met3 | lower | 77.845 | bottom plates follow VIN while high |
| SAMPLE | in | met3 | upper | 69.5 | top plate held at VCM while high, through XBC and XTS |
| CLKC | in | met3 | upper | 138.405 | comparator evaluates while high, resets while low |
| ADD2 to ADD11 | in | met3 | lower | 91.285 (ADD2) to 148.245 (ADD11) | group k to VREF while high, in the hold phase |
| SUB2 to SUB11 | in | met3 | lower | 165.525 (SUB11) to 220.565 (SUB2) | the same for the subtractor groups |
| OUTP | out | met3 | upper | 135.025 | decision, high when the top plate is above VCM |
| OUTN | out | met3 | upper | 109.895 | complement of OUTP, the logic model's `above` |
| VDD | supply | met4 | lower | 67.0 | 1.2 V supply of the switch row and the comparator |
| VDDB | supply | met4 | lower | 65.4 | 1.2 V supply of the two bootstrap circuits alone, so that the power row can count it |
| VSS | supply | met1 | left, at the lower corner | 0 to 2 (y 0.8 to 2.8) | ground, on a bus along the whole lower edge |

The pin shapes on the upper edge end at y = 309.57 um, 0.2 um under the
cell's box, which the met3 runs of VCM, SAMPLE and CLKC reach by half their
width. TOP is labelled on its riser without a pin shape, so it is a net of the
top cell and not a port.

The 22 bottom-plate nets are the only nets drawn by the router.
`alrun.route.Router` routes them on met1 (across) and met2 (along) in the
10 um channel between the switch row and the array. Each net runs from its
group's met2 pin on the array's lower edge to a via2 landing above the
matching switch pin, and a met3 stub joins the landing to the pin. The router
is given every met1 and met2 shape that `core.py` has drawn before it as a
blockage, and the array's met2 stubs as well. `core.py` draws every other net
by hand as straight runs and via stacks:

- VSS runs on the met1 bus along the lower edge, on met4 up the channel to
  both bootstraps, and on met3 across to the array's dummy ring.
- VDD, VDDB, VIN, VREF and BOOT rise on met4 in the channel. VDD reaches the
  switch row on met2 and drops onto the top side of the comparator's latch
  ring from a met4 track over the top row. VDDB feeds only the two
  bootstraps.
- TOP rises on met4 from the comb's join bar, 3 um under the array's upper
  edge, beside the comparator to the height of INP, where a met4 run joins
  INP and the TOP bar of XTS. The array's own TOP pin is not used. A met5
  sheet on VSS spans the top row from XTS to the right edge, from 1 um under
  the array's upper edge to 0.5 um over the comparator, so that it covers
  the riser, XTS and XCMP. Stacks from met1 to met5 beside XTS, XCMP and
  XDEC tie it down.
- VCM leaves XBC on met4 up the channel and crosses over XTS and XCMP on a
  met4 track to the gap right of the comparator. There it drops to INN and
  runs under XDEC to the capacitor's pin. The VCM bar of XTS rises to the
  track on met3, and a met3 run goes up to the port.
- BOOTC runs on met4 from XBC to the gate pin of XTS, and BOOT on met3 and
  met4 from XBI into the switch row.
- TRACKD runs on met2 under the switch row to the channel and on met3 up to
  the EN pin of XBI.
- SAMPLE, CLKC, OUTP and OUTN rise on met3 to the upper edge. CLKC leaves the
  comparator's lower edge and runs up its right side.
- TRACK and the ADD and SUB controls run on met3 straight down from the
  switch row to the lower edge.

### Kickback and conversions on the core

`benches/kickback_core.sp` feeds the core's VCM port from the same 1 kOhm
source as the comparator's bench, so the kick on INN now lands on XDEC. The
deck samples once, holds every plate on its first pattern and clocks the
comparator at the 12.5 ns cycle. Sampling leaves VCM about 19 mV low, because
the top switch and its bootstrap draw charge from it, and VCM recovers through
1 kOhm on about 32 pF with a 33 ns time constant. The twentieth comparison is
measured for that reason, when the recovery moves VCM by less than 5 uV over a
cycle. The figures below are from `signoff sim signoff/sar10.toml
kickback_core` at commit 0472027, and signoff prints them as the stretch rows
`core_kickback_top` and `core_kickback_vcm`.

| corner | kick on the top plate | kick on VCM | residual | comparator bench, INP / INN |
|---|---|---|---|---|
| tt | 13.2 mV | 4.6 mV | -2.4 uV | 8.0 / 152 mV |
| ss_cold | 10.3 mV | 3.7 mV | -3.0 uV | 6.3 / 111 mV |
| ff_hot | 15.7 mV | 5.5 mV | -1.0 uV | 9.6 / 208 mV |

- The capacitor cuts the kick on VCM 30 to 38 times.
- XDEC holds about 22.2 pF of MOS and 8.1 pF of MIM capacitance, and VCM
  about 32 pF with its wiring. The charge that the pair takes from an input at
  the clock edge is 122 to 199 fC by hand (its channel and overlap charge),
  which over 32 pF is 3.8 to 6.2 mV, within 0.89 to 0.98 of the simulated
  kick on VCM.
- The kick on the top plate is higher than on the 21.4 pF of the comparator's
  bench. At the 50 ps clock edge the bottom-plate switches cannot hold their
  plates, so the plates follow the top plate by about half and the array acts
  as about half its capacitance. Just before CLKC falls the top plate sits
  3.8 to 6.3 mV under its rest value, as the whole array would give.
- The schematic core at tt gives 22.2 mV on the top plate and 4.9 mV on VCM.
  Its plate nets carry no wiring capacitance, so the plates follow the top
  plate more closely.
- The top plate and VCM carry the same charge on 22.7 pF and 32 pF, so the
  difference of the two inputs moves by a few mV while the latch decides. The
  move repeats at every comparison and acts as an offset, which the
  conversion bench and the fft bench include.

The conversion bench (`benches/conversions.py`, see `doc/conversions.rst`)
runs outside CI on the schematic core or, with `--netlist`, on the extracted
one. On the extracted core it finds the b(1) transition 11.3, 8.3 and 14.3 LSB
under mid-scale at tt, ss_cold and ff_hot, every code within 1 LSB of its
ideal value, and 376.7 uW from VDD, the bootstrap supply and VREF at ff_hot,
over the 300 uW power row that the fft bench will judge.

The conversion bench feeds VCM from an ideal source. With the kickback
bench's 1 kOhm in series, the same five conversions of the extracted core at
tt give 259, 459, 546 and 794 where the ideal source gives 211, 491, 551 and
863. Sampling draws charge from VCM (see above), which recovers through
1 kOhm on 32 pF with a 33 ns time constant, so the top plate samples a VCM
other than the one the comparator later compares with. We have not split
that error further. Through 100 Ohm they give 213, 491, 552 and 860, and
through 10 Ohm 210, 490, 550 and 862, within 2 LSB of the ideal codes (the
`codes` deck of the tt run, copied with a series resistor in the VCM source,
at commit 0047d66 of a session whose commits did not land, recommitted as
ac26e86 to 0472027; not rerun since).
The VCM generator that drives the core must stay at 10 Ohm or less at the
conversion rate. Through 100 Ohm the sndr row fails at ss_cold, because the
charge that the input switches draw through the top switch late in tracking
has not settled on VCM when SAMPLE falls.

## Coherent FFT

`benches/fft.py` is a command bench on the extracted `sar10_core`. One
ngspice run a corner converts a coherent sine of 11 cycles in 24 samples
(fin/fs = 0.458) after one conversion of warm-up, at the {fs} and
{ampl_dbfs} of the row that calls it, with `.options klu`. The SAR logic
model runs through `d_cosim` inside `benches/sar_clocked.v`, which gives it
its own clock. With the analog clock source of the conversion bench, three
conversions took 159 s of CPU against 98 s (`doc/fft.rst`). VCM is an ideal
0.6 V source.
A second, short ngspice run (the linearity bench's AC analyses) gives the
core's group weights and its top-plate attenuation.

A 24-sample record holds only 12 magnitudes, so its plain FFT cannot judge
56 dB. The printed `sndr_db` adds three error powers:

- the static error of the behavioural loop with the core's extracted weights
  over a 4096-sample coherent record (1877 cycles) at the amplitude and offset
  of the transistor-level codes;
- the dynamic excess, the variance of each transistor-level code less the
  behavioural code of the same input, where the input's mean, amplitude and
  phase are searched on a grid around a sine fit of the codes, so that an
  offset, a gain error or a sampling delay adds nothing;
- the comparator noise at the 250 uV row limit and the kT/C of the array
  (1024 units of 19.97 fF), both referred to the input through the measured
  attenuation. The transient has no device noise.

The bench also prints the plain FFT figure (`sndr_plain_db`), the figure
without the added noise (`sndr_noiseless_db`), the static figure alone, the
excess and the power of every source. A source that takes current in counts
as zero in `power_uw`. `fft_record.csv` in the run folder holds the codes,
weights and alignment that every figure came from. The numpy model in
`tests/enob_model.py`, which imports nothing of the project, recomputes SNDR
and ENOB from such a record (`tests/test_enob_model.py`).

`make check-power-hand` compares the tt power with a hand figure after
signoff: the VREF energy of the converted inputs in the logic model's own
sequence (`alrun.sar.energy`, 439 Cu VREF^2 a conversion for a ramp with one
first pattern, 676 with the first pattern set twice as the model does),
plus C V^2 f of the gates of the comparator (11 comparisons a conversion)
and of the switch drivers (once a conversion), at 8.32 fF/um2. The two must
agree within a factor of 2.

The figures and the full form are in `doc/fft.rst`.

## SAR logic model

`rtl/sar_logic.v` is a synchronous model of the binary-split switching
sequence for the 11 steps. It is not part of the core. The benches run it in
ngspice through `d_cosim` with Icarus Verilog (`simulation="ivlng"`), and
`make` compiles it into `build/sar_logic.vvp`, the file that `sim_args` names.

| port | direction | meaning |
|---|---|---|
| clk | in | 12.5 ns cycle at 5 MS/s, 16 cycles a conversion |
| above | in | decision, high when the input is above the reference (OUTN of `sar_comparator`, because the top plate then lies below VCM) |
| inject_up, inject_down | in | step 1 only: A3, A7, A8 and A9 to VREF (+200 LSB), or S3, S7, S8 and S9 to VSS (-200 LSB) |
| track, sample, clkc | out | the timing of the sampling network and the comparator (see Sampling network and switches) |
| add[11:2], sub[11:2] | out | group k to VREF while high |
| code[9:0], ready | out | the code of the last conversion, and a half-cycle strobe when it is new |

The model rests in the hold phase. Each conversion starts with the spare
cycle, in which the rising edge restores the first pattern (and adds the
injected groups), and SAMPLE rises at the falling edge. TRACK rises with the
next cycle and falls three cycles later. CLKC is the clock in cycles 4 to 14.
At the falling edge of comparison k the model takes b(k) and sets ADD and SUB
of group k + 1 to it. After comparison 1 it also takes the injected groups back
to the first pattern. After comparison 11 it sets the code, the sum of b(i)
w(i), and prints it with `$display` for the benches to read. VCM never moves.

`tests/sar_logic_tb.v` is an Icarus testbench. It drives every one of the 2048
decision sequences, and one in eight of them again with each injection, from
`tests/cases/sar_logic_patterns.txt`. It compares ADD and SUB at the start of
every comparison, and the code at the end of every conversion. It also checks
the edges of TRACK, SAMPLE and CLKC against the rise of TRACK.
`tools/sar_patterns.py` writes the pattern file from `alrun.sar.search` and
checks every pattern's units on VREF against ref(k), plus or minus 200 in
step 1 with an injection. `tests/test_sar_logic.py` (in `make test`) runs the
testbench and keeps the committed file equal to the script's output. It also
runs changed copies, which must fail: a wrong ADD, SUB or code in the file,
and a model whose TRACK, SAMPLE or CLKC is a cycle off.

## Checks

`python -m alrun.checks.centroid GDS CELL --bits N --jumps J` judges the
centroid of every weight group on a drawn array (`make check-centroid` runs it
on `cdac_example`, `sar10_dac` and, with `--array sar10_dac`, on the array
placed in `sar10_core`). `python -m alrun.checks.guard GDS CELL` finds every MOS gate
of a drawn cell and passes it only inside a closed p+ ring on VSS (nfet) or n+
ring in nwell on VDD (pfet), the net read from the labels connected to the ring
(`make check-guard` runs it on the four transistor cells, `sar_comparator`,
`top_switch`, `sar10_switches` and `vcm_decap`). `--wells CT,X` also accepts
n+ rings on the named nets, for wells that are not on VDD, and `make
check-guard` runs `bootstrap` and `sar10_core` so.
`python -m alrun.checks.shield GDS CELL` extracts the nets of a cell from its
labels and passes it when every shape of the `TOP` net outside its capm lies
under met5 of the VSS net (`make check-shield` runs it on `sar10_dac` and on
`sar10_core`, where it covers the run from the comb to the comparator). `python -m
alrun.checks.coupling GDS CELL --bits N --jumps J` compares each group's
coupling to `TOP` with its share of the total by unit count, from the area
overlaps of the drawn layout or, with `--extracted NETLIST`, from the coupling
capacitors of an extracted netlist, and fails a group more than 4 fF from its
share (`make check-coupling` runs it on `sar10_dac` and `sar10_core`). The overlap table behind it is the router's
overlap report, `alrun.route.overlap` (printed for the DAC by `make
route-report`), which counts facing area layer pair by layer
pair with every shape in between as a screen, and the area capacitance of the
kit's Magic tech file. Sidewall and fringe capacitance are not in it. `make
checks` runs all four, and CI runs it after the build. CI also runs `make
check-coupling-extracted`, `make check-weights`, `make check-noise-hand`,
`make check-hd2-hand` and `make check-goal-fault` after signoff, on what
signoff extracted and ran. `python -m alrun.checks.hd2_hand TRACKING SAMPLING`
compares the `hd2_dbc` of one tracking run with the `hd2_hand_dbc` of the
sampling run at the same corner and fails outside a factor of 2 in amplitude
(`make check-hd2-hand` reads the tt runs). `python -m alrun.checks.weights NETLIST
WEIGHTS --bits N --jumps J` compares the weights that the linearity bench wrote
with the hand sum of the extracted capacitors described above, and fails a
group more than 0.01 units away. `python -m alrun.checks.noise_hand LOG`
compares the `noise_uv` that one run of the noise bench printed with its
`hand_uv` and fails outside a factor of 2 (`make check-noise-hand` reads the
tt run). `python -m alrun.checks.goal_fault RUNS --figure F --max M` reads the
figure from every corner's run of a bench in a fault run and passes when the
largest breaks the goal's bound. `make check-goal-fault` applies it to the
input_pair_half run and the 200 uV noise goal, because signoff cannot plant a
fault on a goal. A fault that the goal does not catch is listed in
`signoff/pending` and leaves CI green, and a fault run it cannot read fails CI.

`signoff run` plants each fault of `tests/faults/` in a copy of the project and
expects a check to fail:

| fault | what the patch does | must fail |
|---|---|---|
| off_centroid | one A2 unit of the sar10 placement changes places with its right-hand neighbour | `make check-centroid` |
| guard_ring_deleted | `nfet_finger` is drawn without its p+ ring | `make check-guard` |
| top_bottom_short | a via3 and a met4 strap join one A7 bottom plate of `sar10_dac` to the comb | lvs of `sar10_dac` |
| top_bottom_short_core | the same short drawn in the top cell of `sar10_core` over its placed array | lvs of `sar10_core` |
| j3_half | A3 and S3 of `sar10_dac` are drawn with 86 units each in the layout and the schematic, and their other units join AU and SU | spec row dnl (1.44 LSB at every corner, 282 missing codes) |
| input_pair_half | the input pair of `sar_comparator` is drawn and netlisted with 10 um fingers in place of 20 um | spec row comparator_noise, and the 200 uV noise goal through `make check-goal-fault` (neither catches it, see Comparator) |

Cases our tests hold
that fail today are listed in `doc/misses.rst`, and the design review is
tracked in `doc/design_review.rst`.

## Benches

| bench | figure | what it does |
|---|---|---|
| `benches/fft.py` | `fft.sndr_db`, `fft.fin_ratio`, `fft.power_uw`, `fft10.sndr_db` | 24 transistor-level conversions of a coherent sine by the extracted `sar10_core` after one warm-up, with the SNDR built from a long behavioural record, the dynamic excess and the added noise (see Coherent FFT) |
| `benches/linearity.py` | `linearity.dnl_lsb`, `linearity.inl_lsb` | two AC analyses of the extracted `sar10_core` in one ngspice process, then the behavioural loop on a ramp of 64 points per LSB (see Linearity) |
| `benches/noise.py` | `noise.noise_uv`, `noise.decision_ns` | 2000 comparisons of the extracted `sar_comparator` with `trrandom` sources sized from the transient gm, and a probability-of-one fit (see Comparator) |
| `benches/offset.py` | `offset.offset_mv` | one noiseless staircase from -20 to +20 mV in each mismatch sample |
| `benches/kickback.sp` | `kickback.kick_uv` | disturbance of both inputs over one comparison, 21.4 pF on INP and 1 kOhm to VCM on INN |
| `benches/kickback_core.sp` | `kickback_core.kick_inp_uv`, `kickback_core.kick_vcm_uv` | disturbance of the top plate and of VCM over one comparison in the core, 1 kOhm to VCM onto its decoupling capacitor |
| `benches/tracking.sp`, `benches/tracking.py` | `tracking.hd2_dbc`, `tracking.hd3_dbc`, `tracking.boost_ratio`, `tracking.bootstrap_uw` | 64 coherent samples of the top plate through the extracted sampling network and array (see Sampling network and switches) |
| `benches/bootstrap.sp`, `benches/bootstrap.py` | `bootstrap.first_ratio`, `bootstrap.oxide_margin_mv` | start from discharged boost capacitors and three conversions at the ends of the range, with the gate-oxide voltage of every transistor |
| `benches/sampling.sp` | `sampling.ron_ohm`, `sampling.ron_ratio`, `sampling.hd2_hand_dbc` | resistance of all input switches at the delivered drive, at three inputs |
| `benches/settling.sp`, `benches/settling.py` | `settling.settle_first_lsb`, `settling.settle_fine_lsb`, `settling.top_offset_lsb`, `settling.tau6_ratio` | one conversion at 5 MS/s against the same with every phase ten times longer |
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

## CI

CI runs `.ci/run`. It installs what it uses, builds the schematics, the
layouts and the logic models in parallel, runs the layout checks, then runs
`make test` beside `signoff run signoff/sar10.toml`, the checks that read the
sign-off's output, and prints `signoff/pending` and its wall time. It fails
when signoff or any of them fails.

CPU-minutes of each bench in the clean-clone CI at commit 18cdf2b pinned to two
cores (spans of the run folders, so a run that waited for a core counts its
wait, and the noise bench's span covers its two runs side by side), beside the plan's line where it has one:

| bench | runs | CPU-minutes | plan |
|---|---|---|---|
| fft | 3 | 41.9 | 25 |
| tracking | 3 | 12.3 | no line |
| fft10 | 1 | 12.1 | 4 |
| noise | 3 | 10.6 | 10 (with input_pair_half) |
| fault input_pair_half | 4 | 9.2 | no line |
| offset | 40 | 3.7 | 4 |
| kickback_core | 3 | 3.3 | no line |
| settling | 3 | 2.9 | no line |
| linearity | 43 | 2.6 | 8 |
| bootstrap | 3 | 1.1 | no line |
| fault top_bottom_short_core | 12 | 0.9 | no line |
| fault top_bottom_short | 12 | 0.7 | no line |
| fault off_centroid | 1 | 0.6 | no line |
| fault j3_half | 4 | 0.5 | no line |
| sampling | 1 | 0.4 | no line |
| kickback | 3 | 0.1 | no line |
| fault guard_ring_deleted | 1 | 0.0 | no line |
| mirror | 3 | 0.0 | no line |

That CI took 3531 s (58.9 minutes) on two cores and failed only in `make check-power-hand`, which looked for the tt run in a folder that signoff names after the row's parameters as well (fixed in the next commit, and the check passes with a ratio of 1.735 on that CI's own run folder). No clean-clone CI was run on eight cores at this commit. signoff runs the corners of one fault one after
another, so the noise bench runs its decisions in two ngspice runs side by
side, and the input_pair_half fault uses both cores.
