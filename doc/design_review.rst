=============================
TERLOK design review
=============================

The plan was reviewed before any circuit existed, by reviewers who had only the requirements and the plan. Each
finding came with a failing case worked through by hand, with a per-cycle loop map, or with a short ngspice probe.
The plan was then fixed. A second reading of the revised plan added three cases. This table keeps each finding
with its fix and the test or run that now covers it.

Severity A blocks lock, B misses a row of the specification, and C costs margin.

1 Findings on the first plan
============================

The findings on the first plan are listed below.

R_TABLE

2 Cases on the revised plan
===========================

The cases found by reading the revised plan are listed below.

S_TABLE
