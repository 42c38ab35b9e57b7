==========================================
dabtapfilter: review table
==========================================

The project's one review document. Every finding of the plan's design review (DR-1 to DR-12,
"dabtapfilter: design review of the plan"), of the second review (S-1 to S-3) and of the review of
the first landed circuit (R-1 to R-8, "Review of the first landed circuit") has a run or a test
here, with its figure and status.

Unless a row says otherwise, a figure is from @@RUN@@, and says whether it comes from the
schematic or from the extracted coefficient array (the whole-filter benches simulate the extracted
array; the block benches the schematic of their blocks). A figure from a single-bench run outside
the sign-off names that run. "Met" means the figure holds its bound in the runs listed; "not met"
rows stand in signoff/pending with their causes in the failure notes ("dabtapfilter: design
failures, with cause and fix"); "out of reach" rows have three or more recorded attempts there.

The plan's review (DR-1 to DR-12)
=================================

.. list-table::
   :header-rows: 1
   :widths: 22 34 30 14

   * - finding
     - run or test
     - figure
     - status
@@DR@@

The second review (S-1 to S-3)
==============================

.. list-table::
   :header-rows: 1
   :widths: 22 34 30 14

   * - finding
     - run or test
     - figure
     - status
@@S@@

The review of the first landed circuit (R-1 to R-8)
===================================================

.. list-table::
   :header-rows: 1
   :widths: 22 34 30 14

   * - finding
     - run or test
     - figure
     - status
@@R@@

The second review's cases
=========================

S-1, tap error on late taps
   The plan's read loss (k x 0.18 % for tap k) assumed a bus that starts each read from VCM. The
   bus keeps the last value read, so a read takes C_bus / (C_H + C_bus) of the difference between
   the slot and that value: a slowly moving signal loses almost nothing, a step loses most on the
   reads right after it. The step bench runs the programme with the whole weight on tap 6
   (0, -1, -1, -1, -1, -1, 7 over 3), and the taps row takes the worst of all its programmes.

S-2, no sampling strobe for the converter
   The filter has an output pin SMP, high during S and falling half a tick (6.25 ns fast) before
   any summing or feedback switch opens; every bench samples VOUT at SMP's fall, and the edge bench
   checks that order (seq_edges: SMP at 39.5, BS, XS, YO at 40).

S-3, settling measured against the end of S
   The settle bench stops the clock in two summing phases for 32 ticks (twice a summing phase) and
   times a full-scale step of each polarity from SMP's rise against the output's own settled
   trajectory, a line fitted over the held phase's late part (the floating summing node still
   drifts by its leakage; the drift is printed as its own figure). The project's own rows
   settle_closed_fast and settle_closed_slow hold the settling within the normal closed time
   (SMP's rise to its fall, 15.5 ticks), which is what the converter needs.
