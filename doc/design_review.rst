Design review
=============

The plan was reviewed before any transistor was drawn, by reading and hand calculation from three sides: normal operation, limits and mode changes, and the budgets. Each row below gives the failing case that was shown against the first plan, its severity, the fix taken into the architecture, and the test or run that covers it now. Figures in the last column name the run that produced them and come from the schematic unless stated otherwise. No requirement or limit was changed by the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case (first plan)
     - Severity
     - Fix
     - Covered by
