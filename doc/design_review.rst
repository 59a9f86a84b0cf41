GAVSA design review
===================

The plan was reviewed before any circuit was built, and the first cut was reviewed again with its
netlists, waveforms and read energy by block. Each finding below has its failing case, its
severity, the fix (or the reason there is none), the test or run that covers it and the last
result of that test. Results name their run and say whether they come from the schematic, the
extracted slice or the model. "CI" is the `signoff run` of the last `.ci/run` that the README's
results table names; "pending" marks an item on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 18 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Last result
@ROWS@
