First conversions
=================

These are the first transistor-level conversions of the core. The schematics
of ``sar10_dac``, ``bootstrap`` (two instances), ``top_switch``,
``sar10_switches`` and ``sar_comparator`` are joined as the floorplan joins
them, and ``rtl/sar_logic.v`` runs through ``d_cosim`` with Icarus Verilog. The
comparator's OUTN drives the model's ``above`` input, and VCM is an ideal
0.6 V source. Every input is DC and sampled at 5 MS/s, and every measured
conversion follows one conversion of warm-up at the same input.

``benches/conversions.py`` first finds the input at which b(1) turns to one,
by bisection to 1/16 LSB within 40 LSB of mid-scale. Each bisection run takes
two conversions. The offset is that input less 512 LSB. It then converts four
inputs placed 300.3 LSB below, 20.7 LSB below, 40.2 LSB above and 350.6 LSB
above the transition. Each code must lie within 2 LSB of the ideal conversion
by ``alrun.sar.search`` of the same input less the offset. Power is the mean
power of the VDD, bootstrap VDD, VREF and VCM sources over the measured
conversions. The logic model and the input source are left out.

The runs were made outside CI at commit 21e4637, with

.. code-block:: sh

   make build/sar_logic.vvp
   python benches/conversions.py --corner tt       # and ss_cold, ff_hot

Input codes are in LSB of the 1024 full scale (VREF = VDD):

.. list-table::
   :header-rows: 1

   * - corner
     - b(1) transition
     - offset
     - codes (ideal)
     - largest error
     - power (VDD, bootstrap, VREF, VCM)
   * - tt
     - 500.50 LSB
     - -11.50 LSB
     - 211 (211), 491 (491), 552 (552), 863 (862)
     - 1 LSB
     - 179.4 uW (66.6, 12.6, 118.3, -18.0)
   * - ss_cold
     - 503.62 LSB
     - -8.38 LSB
     - 211 (211), 491 (491), 552 (552), 862 (862)
     - 0 LSB
     - 149.9 uW (50.3, 10.3, 105.8, -16.6)
   * - ff_hot
     - 497.33 LSB
     - -14.67 LSB
     - 210 (211), 491 (491), 552 (552), 863 (862)
     - 1 LSB
     - 289.9 uW (130.7, 16.9, 161.9, -19.6)

- The b(1) transition sits 8 to 15 LSB below mid-scale, as DR-5 foresaw. The
  settling bench, which has no comparator, gives -5.2 to -6.0 LSB for the
  charge of the top-plate switch alone. The rest has not been split further.
- The VCM source takes in current (the negative entry).
- At ff_hot the core draws 289.9 uW, close to the 300 uW of the power row,
  most of it from VREF (161.9 uW) and VDD (130.7 uW). The row will be judged
  by the fft bench.
- Each corner took about 22 minutes of wall time, with the three corners and
  two CI runs sharing the machine: 13 bisection runs of two conversions and
  one run of five.

Extracted core
--------------

We ran the same bench on the extracted ``sar10_core`` at commit 4960105, a commit of a
session whose commits did not land. That session's last tree was recommitted as
ac26e86 to 0472027, and these runs have not been repeated on it. The
netlist was made by ``signoff run`` on the working tree of that commit, whose
GDS equals the committed one, and copied out of the run folder, which every
signoff run empties. It contains the kit devices of every block and of the VCM
decoupling capacitor, with 3134 wiring capacitances (9.5 pF in all) and no
wiring resistance. The three corners ran in parallel, each pinned to a core of
its own, with ``build/sar_logic.vvp`` up to date:

.. code-block:: sh

   signoff run signoff/sar10.toml --only lock,drc,lvs,pex
   cp build/signoff/sar10/netlists/sar10_core.spice build/core_extracted.spice
   taskset -c 5 python benches/conversions.py --corner tt \
       --netlist build/core_extracted.spice     # ss_cold on core 6, ff_hot on 7

.. list-table::
   :header-rows: 1

   * - corner
     - b(1) transition
     - offset
     - codes (ideal)
     - largest error
     - power (VDD, bootstrap, VREF, VCM)
   * - tt
     - 500.65 LSB
     - -11.35 LSB
     - 211 (211), 491 (491), 551 (552), 863 (862)
     - 1 LSB
     - 244.1 uW (97.0, 15.5, 145.6, -13.9)
   * - ss_cold
     - 503.70 LSB
     - -8.30 LSB
     - 211 (211), 491 (491), 552 (552), 862 (862)
     - 0 LSB
     - 210.5 uW (77.2, 12.9, 130.2, -9.8)
   * - ff_hot
     - 497.68 LSB
     - -14.32 LSB
     - 210 (211), 491 (491), 551 (552), 863 (862)
     - 1 LSB
     - 360.3 uW (164.9, 20.1, 191.6, -16.4)

The schematic table above was made at 21e4637, before the VCM decoupling
capacitor joined the core. We reran the schematic core at 4960105 with the
same bench, and it gives every figure of that table to the printed digit, so
the comparison below holds at this commit.

- The offset moves by less than 0.4 LSB: 0.16 LSB at tt, 0.08 LSB at ss_cold
  and 0.35 LSB at ff_hot, all towards mid-scale.
- The third input (40.2 LSB above the transition) converts to 551 at tt and
  ff_hot, one below the schematic and the ideal code. The other codes are
  unchanged, and the largest error stays at 1, 0 and 1 LSB.
- Power rises by 64.7 uW at tt, 60.5 uW at ss_cold and 70.4 uW at ff_hot.
  Most of the rise is shared by VDD (30.3, 26.9 and 34.3 uW) and VREF (27.3,
  24.3 and 29.7 uW). The bootstrap supply adds about 3 uW, and VCM takes in
  4.1, 6.7 and 3.2 uW less. We have not traced the rise to nets yet.
- At ff_hot the VDD, bootstrap and VREF sources deliver 376.7 uW, and the
  printed 360.3 uW still counts VCM with its sign. Either figure is over the
  300 uW power row. At tt the three sources deliver 258.0 uW.
- The runs took 25.1 CPU-minutes at tt, 26.9 at ss_cold and 26.0 at ff_hot
  (user and system time from ``/usr/bin/time -v``, ngspice included), with
  25 to 27 minutes of wall time while other jobs used the remaining cores. A
  bisection run took 1.3 to 2.1 minutes and the run of five conversions about
  4 minutes. The schematic rerun took 22.0, 23.7 and 20.9 CPU-minutes on the
  same cores.
