==============================
TERLOK design notes
==============================

These notes record where the design departs from its plan and each design failure met on the way, with its cause
and its fix. Figures name the run that made them and say whether they come from a schematic simulation, the model
or an estimate.

1 Changes to the plan
=====================

PLAN_CHANGES

2 Design failures
=================

Each failure below was met in a simulation of this project. It is listed with the run that showed it, its cause
and its fix.

FAILURES
