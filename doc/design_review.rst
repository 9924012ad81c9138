Design review
=============

Faults found by reading the plan before any circuit was built, and what covers each.

.. list-table::
   :header-rows: 1

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
