Design review
=============

The plan of the sar10 core went through two review rounds. The first (DR-1 to
DR-8) was held before design work started, and the second (DR-9 to DR-13)
after the comparator, the sampling network and the SAR logic model had
landed. Each finding below names the failing case, how the plan was changed,
and the test or run of this project that covers it. Where that test or run is
not built yet, the entry says so and names the part of the build order it
belongs to. No requirement was eased by any fix. The figures in the failing
cases of the first round are those of the review's own ngspice and numpy
runs. Those of the second round come from the review's numpy models and from
the project's own runs (the first conversions in ``doc/conversions.rst``, and
CI).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - Noise sources sized from a DC ``.op`` with CLKC high read the input-pair
       gm at its metastable or latched point (113 against 437 uS at tt, 19
       against 204 uS at ss_cold). The printed noise would be 0.31 to 0.51 of the
       truth, so a 350 uV comparator would pass the 250 uV row.
     - high
     - gm from a noiseless transient at a fixed delay after CLKC rises, the
       ``.noise`` check at that bias, and a hand estimate of integration-phase
       noise compared once at tt.
     - The ``noise`` bench (``benches/noise.py``) on the extracted
       ``sar_comparator``. It reads gm 100 ps after CLKC rises in a noiseless
       transient, and in every run it holds one input transistor at that
       instant's voltages in ``.noise`` and fails beyond 20 % (the ratio is
       1.0003 to 1.0004 at the three corners). ``make check-noise-hand``
       compares the tt figure, 106.4 uV, with sqrt(4kT gamma / (gm T)) from the
       same run, 110.9 uV, and fails beyond a factor of 2. ``tests/test_comparator_benches.py``
       checks the source sizing 2 sigma^2 hold = 4kT gamma gm against a hand
       value (clean-clone CI, commit f75b39f).
   * - DR-2
     - A 5:1 boost capacitor and a 20 Ohm input path cap the gate drive at 0.83
       VDD, and HD2 of the tracking network lands at -55 to -61 dBc at ss_cold,
       which puts the SNDR between 53.8 and 56.7 dB against the 56 dB row.
     - high
     - Input path of 10 Ohm or less at tt mid-rail, boosted-node ratio of at
       least 0.9, HD2 budget of -66 dBc at ss_cold at the top of the range.
     - The ``tracking`` bench (``benches/tracking.sp``) on the extracted
       ``bootstrap``, ``top_switch``, ``sar10_switches`` and ``sar10_dac``
       prints HD2 at every corner, and a project goal holds it to -66 dBc.
       The ``sampling`` bench gives the input path at tt and mid-rail, and the
       ``tracking`` and ``bootstrap`` benches give the boost ratio in steady
       tracking and in the first tracking phase from a discharged capacitor.
       Figures, commands and the commit are in README (Sampling network and
       switches), and the tracking bench at two crossings is in
       ``doc/crossings.rst``. The ``fft`` bench gives SFDR of 65.8 dB at
       ss_cold and SNDR of 55.93 dB, a miss of 0.07 dB, with three of 24
       codes one off the behavioural codes, two of them where the sine is
       steepest (``doc/fft.rst``). Not built yet: the crossings of the other
       benches.
   * - DR-3
     - Injecting the step-1 error by moving VCM drops the comparator reference
       to 0.366 V at -200 LSB. The comparator then makes no decision in 100 ns
       at ss_cold and the code sticks at 739, so the row fails through the bench.
     - high
     - The SAR logic model injects through the DAC (A3, A7, A8, A9 or S3, S7,
       S8, S9 in step 1 only). VCM never moves, and the inputs are placed
       relative to the measured b(1) transition.
     - ``rtl/sar_logic.v`` injects through A3, A7, A8 and A9 (``inject_up``)
       or S3, S7, S8 and S9 (``inject_down``) in step 1 only, and takes them
       back at the step-2 update. VCM is a fixed source in every deck. The
       Icarus testbench checks the patterns of 256 decision sequences with
       each injection, and ``tools/sar_patterns.py`` checks that step 1 then
       holds ref(1) plus or minus 200 units on VREF. Not built yet: the
       ``step1`` bench (benches step).
   * - DR-4
     - The fft transient has no device noise, so a bench reading 57.5 dB can
       hide a converter near 55.3 dB at ss_cold.
     - medium
     - The fft post script adds comparator noise at the row limit, referred
       through the measured top-plate attenuation, and kT/C noise. One
       characterisation run with ``trrandom`` sources in the core checks this.
     - ``alrun.measure.fft.added_noise_lsb2`` adds both, and
       ``tests/test_fft_measure.py`` checks it against a hand figure and checks
       that the added power lowers the SNDR by its share. The fft bench prints
       the figure with and without it: 2.0 dB at tt and 1.0 dB at ss_cold
       and ff_hot (``doc/fft.rst``). The ``trrandom`` run at tt is in
       ``doc/fft.rst`` (Added noise against trrandom).
   * - DR-5
     - The top-plate switch leaves 10 to 12 LSB of offset, so b(1) flips near
       code 501. A carry bench stepping around the nominal transitions would
       measure ordinary codes.
     - medium
     - The carry and step1 benches find each transition by bisection before
       measuring the codes around it.
     - The ``settling`` bench prints the top plate less VCM at the first
       comparison with the input at half the reference, which is the charge
       that the top-plate switch (120 um, about 25 Ohm) leaves: see README
       (Sampling network and switches) for the figures. Not built yet: the
       ``carry`` bench and the test that it uses the found transition
       (benches step). ``benches/conversions.py`` already finds the b(1)
       transition of the schematic core by bisection to 1/16 LSB and places
       its inputs relative to it (see ``doc/conversions.rst``), and
       ``tests/test_conversions_bench.py`` checks the bisection on a model
       converter.
   * - DR-6
     - A ``met4`` grid over the top plates crosses every bottom-plate channel,
       so coupling follows wire count (up to 1.4 LSB at the step-2 carries).
     - medium
     - A ``met4`` comb parallel to the channels, joined outside the array away
       from the switches, and an overlap check of each group's top-plate
       coupling against its unit share within 4 fF.
     - ``sar10_dac`` draws the comb over the unit columns, joined above the
       dummy ring, and routes the bottom plates clear of it (drc, lvs, pex in
       ``signoff run signoff/sar10.toml``). ``make check-coupling`` holds each
       group's area coupling to the top plate within 4 fF of its share (worst
       S3, -0.049 fF). The same check on the netlist that signoff extracts
       gives worst S3, -2.20 fF (commit 03fa075). ``tests/test_route.py``
       checks the overlap report against crossing areas written into the
       test. On ``sar10_core`` the same check gives worst S3, -2.20 fF, on
       the extracted core. The ``linearity`` bench turns the extracted
       coupling of the core into weights and DNL: 0.141 LSB DNL and 0.274 LSB
       INL at every corner, and at most 0.203 LSB DNL and 0.317 LSB INL over
       the 40 mismatch samples (clean-clone CI at commit 0472027). The core's weights equal the routed DAC's within 1e-8 of a
       unit. ``make check-weights`` holds them to a hand sum of the DAC's
       extracted capacitors.
   * - DR-7
     - Halving the input-pair W raises the noise only 1.2 to 1.4 times, so the
       input_pair_half fault would not fail the 250 uV row, and ``trnoise``
       does not repeat between runs.
     - medium
     - ``trrandom`` sources, at least 2000 decisions per corner, a project goal
       of 200 uV on the noise figure with a second fault entry on it. The design
       is never made noisier to catch the fault.
     - The ``noise`` bench runs 2000 comparisons a corner with ``trrandom``
       sources under the run's seed, and the goal holds ``spec.comparator_noise``
       to 200 uV (167.0 uV at ff_hot, clean-clone CI, commit f75b39f). The
       input_pair_half entry on row comparator_noise does not catch the fault,
       as the finding predicted: the noise rises 1.10 to 1.20 times, to
       127.6 uV at tt, 73.2 uV at ss_cold and 186.6 uV at ff_hot, because the
       capacitors hold most of the integration charge and gm/Id does not
       change with W. signoff refuses a fault entry on a goal, so ``make
       check-goal-fault`` stands in for the second entry and finds the fault
       under the 200 uV goal as well. Both entries stand on
       ``signoff/pending`` with these figures.
   * - DR-8
     - The CI budget did not close (70 to 160 CPU-minutes against 80).
     - medium
     - One ngspice process per linearity sample, the short carry form, fixed
       counts for every bench and a CPU-minute table in the plan.
     - CI wall time of a clean clone, given in each closing note. The
       ``linearity`` bench runs one ngspice process of 22 AC analyses for
       each corner and sample, 46 runs with the j3_half fault. On the
       extracted core it reads every weight from one AC analysis by
       reciprocity, and the 43 runs of the spec rows take 4.0 CPU-minutes
       (mtimes of the run folders of the clean-clone CI at commit 0472027),
       against the 8 CPU-minutes of its line in the plan. With one analysis
       a group they took 21 CPU-minutes (commit 9843b94 of a session whose
       commits did not land). The
       ``noise`` bench takes 4.3, 6.7 and 4.4 CPU-minutes at tt, ss_cold
       and ff_hot (``/usr/bin/time signoff sim signoff/sar10.toml noise
       --corner C``, commit e4840cd), so with the three runs of the
       input_pair_half fault it comes to about 32 CPU-minutes against the 10
       of its line. The ``offset`` bench
       takes about 7 s a sample, 5 CPU-minutes for 40 samples against 4. Both
       lines are over the plan and wait for the table to be changed at a
       review. The benches of the sampling network take about 28
       CPU-minutes in all at commit 5d5f79f: the ``tracking`` bench 7.2 to 7.5
       a corner on the extracted cells, ``settling`` about 1.3,
       ``bootstrap`` 0.7 and ``sampling`` 0.5 (ngspice CPU time sampled
       every 10 s during ``signoff run signoff/sar10.toml -v``). With the
       2 ns step limit of today's deck, the tt tracking run takes 3.2
       CPU-minutes against 4.3 at 1 ns, with HD2 within 0.1 dB, each pinned
       to a core of its own (README, Sampling network and switches, run
       folder of the CI run at 85af110). The plan's table has no line for
       them. The CPU-minutes of every bench in CI are in README (Benches). The
       carry and step1 benches are not built yet.
   * - DR-9
     - Power counted VCM with its sign. At ff_hot the first conversions drew
       309.5 uW from VDD, the bootstrap supply and VREF, and VCM took 19.6 uW
       in, so the printed 289.9 uW passed the 300 uW row that the supplies
       alone fail. VREF also delivered 118.3 uW at tt against about 66 uW of
       ideal switching energy, so about 50 uW at tt and 90 uW at ff_hot is not
       DAC switching.
     - high
     - A source that takes current in counts as zero, every source is printed
       apart, the energy bench gives the ideal figure, and a power study finds
       and cuts the excess. A project target of 270 uW at every corner, held
       by a goal once met.
     - The ``fft`` bench prints every source apart and counts a source that
       takes current in as zero (``alrun.measure.fft.source_power``,
       ``tests/test_fft_measure.py::test_a_sinking_source_adds_nothing``). It
       gives 246.9, 212.2 and 363.2 uW at tt, ss_cold and ff_hot, so the power
       row fails at ff_hot (``doc/fft.rst``). ``make check-power-hand``
       compares the tt figure with the VREF energy of the converted inputs
       (``alrun.sar.energy``, 439 Cu VREF^2 a conversion for a ramp, as the
       hand figure) and C V^2 f of the comparator and drivers. Not built yet:
       the ``energy`` bench, the power study and the 270 uW goal (power study
       step). ``benches/conversions.py``, which runs outside signoff, still
       adds VCM with its sign in its ``power_uw``.
   * - DR-10
     - The CPU table summed CPU time. CI took 2456 s on two cores and 1645 s
       on four, which fits about 834 s that does not spread over the cores and
       54 CPU-minutes that do. With the planned core benches two cores would
       take about 70 minutes, over the 60-minute bound.
     - high
     - Budget as two-core wall time, ``.options klu`` in every transient
       deck, GDS builds in parallel, fault builds of one cell, and a two-core
       CI measured in every closing note.
     - ``[spice] options = "klu"`` in ``signoff/sar10.toml`` puts KLU into
       every simulation, and the noise bench's one ``.noise`` deck goes back
       to Sparse 1.3 with ``.options sparse``, because ngspice refuses noise
       analysis under KLU. Every bench ran at tt with and without it (``signoff
       sim`` at commit 0472027): 183 of 184 printed figures were unchanged
       within 0.5 % (0.1 dB for dBc), and the one that moved,
       ``kickback_core.residual_uv`` (-0.44 to -2.37 uV, on no row), came from
       a deck that already ran KLU. CPU time fell by 30 %, 1761 to 1235 s.
       The noise bench runs its 2000 decisions in two ngspice runs side by
       side, because signoff runs the corners of a fault one after another
       and the input_pair_half fault was the longest part of CI that used one
       core. The layout checks read the GDS without rebuilding it, so every
       fault entry rebuilds only the cells it patches. ``.ci/run`` runs
       pytest beside the layout builds, builds in parallel and prints its
       wall time. The fft bench gives its logic model its own clock, which
       cut its CPU time by 38 % (``doc/fft.rst``). The wall time of each
       clean-clone CI is in the closing notes and README (Benches).
   * - DR-11
     - In a redundant search the b(1) transition T1 is a change of branch, not
       a code edge. In a behavioural model with j(2) 0.2 LSB large, which the
       coupling check allows, code 512 sat below T1 and code 511 above it,
       and the planned method read DNL of -0.78 and -0.84 where the
       code-density DNL is +0.20. With j(2) 0.75 LSB large it read -0.22 and
       passed a true +0.75.
     - high
     - Measure both branches near T1 with the injection (+200 LSB forces b(1)
       to 0 above T1, -200 LSB forces it to 1 below) and sum each code's
       pieces on its two sides.
     - The injection is built: ``rtl/sar_logic.v`` injects through A3, A7, A8
       and A9 or S3, S7, S8 and S9 in step 1 only, and the Icarus testbench
       checks its patterns (DR-3). Not built yet: the ``carry`` bench, and
       the model tests in which j(2) 0.2 LSB large reads +0.2 LSB and j(2)
       0.75 LSB large fails (benches step).
   * - DR-12
     - The carry short form of 25 conversions could not find T1, which took
       26 conversions of bisection from 40 LSB in the first conversions, and
       step1 had no T1 of its own because signoff passes no figure between
       benches.
     - medium
     - Locate T1 from the code of one conversion, then bisect within 2 LSB,
       with every step in one ngspice run. step1 places its inputs from its
       own one-conversion estimate.
     - Not built yet: the ``carry`` and ``step1`` benches, and one run at tt
       that finds the same T1 within 1/16 LSB both ways (benches step).
       ``benches/conversions.py``, outside signoff, still bisects from 40 LSB
       with a new ngspice run for every step.
   * - DR-13
     - A 24-sample FFT of 11 cycles holds only 12 magnitudes. For converters
       that meet the DNL and INL rows it read up to 1.5 dB high at the 95th
       percentile (3.1 dB at worst) against a 4096-sample record, and 32 of
       74 converters truly under 56 dB read 56 dB or more.
     - medium
     - The static error comes from the behavioural loop with the extracted
       weights over a long record, and the 24 transistor-level samples give
       only the dynamic excess. The 128-sample plain FFT is compared with it
       once at every corner.
     - ``tests/test_fft_measure.py``: an ideal quantizer at the phase where
       the plain 24-sample FFT strays most (3.2 dB) from the 4096-sample record
       reads within 0.2 dB of that record; a known input noise and a known
       HD2 are recovered; a missing, short or garbled code record fails.
       ``tests/test_enob_model.py`` recomputes SNDR and ENOB of four bench
       records with a numpy model that imports nothing of the project. The
       128-sample full form at every corner is in ``doc/fft.rst``.

Primitives
----------

No finding of the review concerns the MOS finger, the ABBA pair, the mirror or
the guard rings directly. They are held by the sign-off of their test cells
(``nfet_finger``, ``pfet_finger``, ``abba_pair`` and ``nmos_mirror``: drc, lvs
and pex), by ``tests/test_mos.py`` and ``tests/test_guard_check.py``, and by the
guard_ring_deleted fault, which ``signoff run`` plants and the guard-ring check
must catch.

The router and the shield carry no finding of their own. They are held by
``tests/test_route.py`` (routes compared with hand drawings, nets that cannot
fit, spacing between nets), ``tests/test_shield_check.py`` and the
top_bottom_short fault, which joins one A7 plate to the comb and must fail LVS
of ``sar10_dac``.

Items found sound
-----------------

The review also found these parts of the plan sound. The tests that now hold
them are listed, and the rest wait for their blocks.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - item
     - test or run
   * - A step-1 error of 228 LSB is corrected exactly, and 229 LSB costs 1 LSB.
     - ``tests/test_search.py``: every code of the sar10 vector with an error of
       plus and minus e(1), and with 229 LSB.
   * - Unit size: 2 fF/um2 over (w + 0.15 um) squared, about 3.01 um for 20 fF.
     - ``tests/test_mim_unit.py``: the hand calculation and an ngspice AC run
       of the kit model at tt, both 19.97 fF for 3.01 um (``make test``,
       commit 514896b).
   * - The off_centroid and j3_half faults are always caught.
     - Both are planted by the faults check of ``signoff run
       signoff/sar10.toml``. j3_half is caught by spec row dnl with 1.44 LSB
       and 282 missing codes at every corner (commit 9894054).
   * - Kit MIM mismatch keeps |DNL| within 0.13 LSB over 40 samples.
     - The ``linearity`` bench over 40 fixed-seed samples at tt gives 0.109
       to 0.219 LSB, with the 0.141 LSB of systematic wiring error included,
       so mismatch adds at most 0.08 LSB (commit 9894054).
   * - The switching sequence and ref(1); switching energy; top-plate leakage
       at ff and 85 C; comparator and fine-step settling.
     - ref(k) of the example in ``tests/test_search.py``, and the ideal
       ramp of ``alrun.sar.loop`` in ``tests/test_linearity.py``, which gives
       every code exactly one LSB only when the first pattern and every step's
       update are right. The rest waits for the energy and core benches.
