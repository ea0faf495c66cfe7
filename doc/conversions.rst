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
