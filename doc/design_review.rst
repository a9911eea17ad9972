Design review
=============

The first review of the plan (R1 to R10) and how each finding is answered are in the review
table (doc/review.md). A second review read the plan and the specification without simulating;
the cases below held for the plan, and each is answered as shown.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - The two-code trim solve takes comparator offset for array capacitance. At cap x0.9 with a
       3-sigma comparator offset (38 fF) the solved array lands the zero 4 counts off, 10.3
       counts in all against the 8-count limit.
     - serious
     - `make trim` converts 5.2 and 5.6 pF a second time at the solved codes and corrects OTRIM
       and GTRIM from what is left; the README states the two passes.
     - `make trim` at tt, ss and ff: after the first solve the codes are within 2 counts of 100
       and 300, and the second solve takes that up (schematic, nominal devices). A run with a
       3-sigma comparator offset present has not been made.
   * - With VDDD 0.24 V below VDDA, VDDD-level signals leave VDDA-domain PMOS devices partly
       on in power-down, over the 200 nA limit, and a run with equal supplies cannot show it.
     - serious
     - Every sequencer line entering the VDDA domain (PD, REF, DRV, BOT, SINK) passes a
       cross-coupled level shifter with no static current in sw. The trim pins are defined as
       VDDA-level static pins from a trim store on VDDA.
     - row pd_current_vddd_low (powerdown at ff, VDDA 1.32 V, VDDD 1.08 V, 60 C): 91.7 nA,
       against 91.7 nA with both at 1.32 V (schematic, CI)
   * - START read as a level restarts the converter as soon as DONE rises while the controller
       still holds START; read as an edge before READY it is lost.
     - moderate
     - START is a rising-edge request on CLK, taken only with READY high and BUSY low. It must
       be raised after READY; a START held from before READY starts nothing.
     - tests/test_seq.py (held START before and after READY: one conversion, DONE stays high)
