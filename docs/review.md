# dabtapfilter: review table

Each finding of the plan's design review (DR-1 to DR-12, "dabtapfilter: design review of the plan")
and of the second review of the plan (S-1 to S-3) has a run or a test here. Figures are from the
schematic (no block is drawn yet), from the run named in the row, at the corner and mode given.
"Met" means the figure holds its bound in the runs listed; "not met" rows stand in signoff/pending
or in docs/failures.md; "not built" means the run does not exist yet.

| finding | run or test | figure (schematic) | status |
|---|---|---|---|
REVIEW_ROWS

## The second review's cases

- **S-1. Tap error on late taps.** The plan's read loss (k x 0.18% for tap k) assumed a bus that
  starts each read from VCM. Here the bus keeps the last value read, so a read takes C_bus/(C_H +
  C_bus) of the difference between the slot and that value: a slowly moving signal loses almost
  nothing, a step loses most on the reads right after it. The step bench runs the programme with the
  whole weight on tap 6 (0, -1, -1, -1, -1, -1, 7 over 3) as its third programme, and the taps row
  takes the worst of all three programmes.
- **S-2. No sampling strobe for the converter.** The filter has an output pin SMP, high during S and
  falling half a tick (6.25 ns fast) before any summing or feedback switch opens; every bench samples
  VOUT at SMP's fall, and the edge bench checks that order (seq_edges: SMP at 39½, BS, XS, YO at 40).
- **S-3. Settling measured against the end of S.** The settle bench stops the clock in two summing
  phases for 80 ticks (five summing phases), so the output reaches its true final value there; it
  times a full-scale step of each polarity from SMP's rise. The project's own rows settle_closed_fast
  and settle_closed_slow hold the settling within the normal closed time (SMP's rise to its fall,
  15.5 ticks), which is what the converter needs.
