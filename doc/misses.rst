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
