Listed misses
=============

Cases that our own tests hold and that fail today. Each stays in its test file,
marked as an expected failure, so that it does not fail CI and cannot be
forgotten.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - test
     - case
     - why it is not caught
   * - ``tests/test_centroid_check.py::test_odd_group_moved_toward_balance_is_caught``
     - One A4 unit of the sar10 array and the S4 unit one pitch to its left
       change places.
     - A4 sums to +half a pitch in x and S4 to -half a pitch. After the swap
       they sum to -half and +half, both inside the half-pitch limit of an odd
       group. Any rule that allows an odd group half a pitch has this blind spot.

Weaknesses found by runs, with no test of their own:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - part
     - case
     - why it has no test
   * - ``alrun.cells.comparator``
     - ``SIZES`` with the P-node reset pfets XRC and XRD at 3 um fingers (two
       each) and the matching schematic. ``signoff run signoff/sar10.toml``
       fails drc of ``sar_comparator`` on met1 spacing (KLayout m1.2 at
       (-5.14, 34.37) and (5.14, 34.37)) and lvs with a device that reaches its
       net only through the well. Fingers of 4, 6 and 8 um pass.
     - The drawn layout is judged only by signoff's drc and lvs, which no test
       of ours runs. The sizing tool rounds the reset pfet to whole microns and
       chose 4 um, so the signed-off cell is not affected.
