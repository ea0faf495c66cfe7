Crossings
=========

The specification's corners pair the slow process with the low supply and the
cold end, and the fast process with the high supply and the hot end. The
crossings pair them otherwise. The tracking bench is the hard case for the
sampling network, because the input switches lose gate drive and gain
resistance with a low supply and heat.

The crossing at ss, 1.14 V and -40 C is the specification's own ss_cold
corner, so CI runs the tracking bench there in every run (see README,
Sampling network and switches). The two crossings with 85 C were run once
outside CI with ``tools/crossing.py``, which copies signoff's run folder of a
bench at the corner of the same process, changes the temperature and the
supply in its deck, and runs the deck and its post script:

.. code-block:: sh

   python tools/crossing.py build/signoff/sar10/spec/tracking/ss_cold \
       build/crossing/tracking_ss_1v14_85c --process ss --vdd 1.14 --temp 85 \
       --post benches/tracking.py
   python tools/crossing.py build/signoff/sar10/spec/tracking/ff_hot \
       build/crossing/tracking_ff_1v14_85c --process ff --vdd 1.14 --temp 85 \
       --post benches/tracking.py

Both ran on the netlists that ``signoff run signoff/sar10.toml -v`` extracted
at commit 5d5f79f.

.. list-table::
   :header-rows: 1

   * - crossing
     - HD2
     - HD3
     - boost ratio, input switches
     - boost ratio, top-plate switch
   * - ss, 1.14 V, -40 C (ss_cold)
     - -72.8 dBc
     - -93.2 dBc
     - 0.943
     - 0.978
   * - ss, 1.14 V, 85 C
     - -69.2 dBc
     - -93.0 dBc
     - 0.934
     - 0.974
   * - ff, 1.14 V, 85 C
     - -70.2 dBc
     - -90.2 dBc
     - 0.910
     - 0.965

Every crossing meets the -66 dBc goal and the 0.9 boost ratio. With the
40-finger boost capacitor of commit a775e1c, the ff, 1.14 V, 85 C crossing
gave a boost ratio of 0.893 (HD2 -69.3 dBc), so the capacitor was mended to 48
fingers. The ss, 1.14 V, 85 C crossing gave 0.922 and -68.5 dBc then.

Not run yet: the crossings of the other benches and the passive corners
(``unbuilt:crossing:*`` in ``signoff/pending``). The locked pending list has
no row for ss, 1.14 V, 85 C, so the other benches at that crossing are listed
as not run here only.
