..
   ---------------------------------------------------------------------------
   startup_slow.rst  core power-up on a slow supply ramp
   ---------------------------------------------------------------------------

=================================
Start-up on a slow supply ramp
=================================

1. Run
======

The startup bench was run once at each corner, nominal devices, with a supply ramp of 1000 us
from 0 V in place of the 10 us of the startup row. Every frozen phase starts from zero with
uic. The run is outside CI and was made by

::

   make startup-slow

which runs, for each corner,

::

   STARTUP_RAMP_S=0.001 signoff sim signoff/tanrota.toml startup --corner CORNER --samples 0

2. Results
==========

The table gives VREF of each frozen phase at the end of the window, the last time at which
the start-up pull-down acted (ZN above 0.3 V), the last time at which A and B parted by more
than 5 mV, and VREF less TAP at the end (the ladder's remaining tail). Times count from the
start of the ramp.

=======  =========================  ======================  ======================  ======================  ===
Corner   VREF (V), phases 0, 1, 2   Released (us)           Loop settled (us)       Ladder tail (mV)        Row
=======  =========================  ======================  ======================  ======================  ===
tt       0.90124, 0.90124, 0.90124  662.22, 662.00, 661.89  692.04, 692.02, 692.07  0.000, 0.000, 0.000     met
ss_cold  0.90088, 0.90088, 0.90088  821.12, 821.14, 821.14  865.23, 865.24, 865.27  -0.004, -0.004, -0.004  met
ff_hot   0.89970, 0.89970, 0.89970  515.07, 515.14, 515.13  548.92, 548.65, 548.85  0.000, 0.000, 0.000     met
=======  =========================  ======================  ======================  ======================  ===

3. Failures
===========

Every run gave its figure, and the core started in every phase at every corner.
