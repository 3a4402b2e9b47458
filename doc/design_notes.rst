Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic at the corner named.

Interposer model
----------------

``pi`` is not defined in ngspice ``.param`` expressions, so the skin and dielectric corner
frequencies are written as numbers.

Crosstalk read at 1 GHz first failed because near- and far-end crosstalk are exactly zero at 0 Hz
and the dB conversion ran over the whole sweep. The magnitude is now interpolated first and
converted only at the frequency asked for.

A 0 to 40 GHz AC sweep cut S21 off while it was still at -8 dB, and the pulse response rebuilt
from it differed from the transient one by 0.83% of the peak. Sweeping to 80 GHz in 50 MHz steps
brings it to 0.29%.

Driver and pad
--------------

The first pre-driver turned each output device on faster than it turned the other off, so both
legs conducted for a moment. Turn-off now goes through one wide device and turn-on through a
narrower stacked pair, so every leg breaks before it makes.

A larger final pre-driver buffer made the driver slower, because ``din`` is held to about 10 fF
and its first gate then had to drive the larger stage.

The AC operating point of the return-loss bench hit a singular matrix at the fast corners.
``.option rshunt`` did not help, and a ``.nodeset`` on each driver's data node fixed it.

Serialiser
----------

The divider toggled when its reset was released while the clock was high, because the slave took
the master's value. The master is now cleared during reset too.

Three-high reset stacks in the divider's slave latch gave 32 ps of q/qb skew. With the master
cleared the stacks are not needed, and removing them with a larger slave PMOS brought it to 24 ps.

The 2:1 mux had 18.7 ps of duty-cycle distortion. Its tri-state PMOS went from 3 to 4 um and its
output NMOS from 2 to 2.6 um, giving 9 ps.

The 8:1 bench took over ten minutes for 98 ns with a 2 ps time step. A 50 ps output step with
reltol 2e-3 runs it in about two minutes.

Slicer
------

The first cut of the slicer was an NMOS-input StrongARM that did not regenerate within 500 ps at
``ss_cold`` with a 0.6 V input common mode and 50 mV of overdrive, because the latch current flows
through an input pair with only about 0.6 V of gate drive. That cut was replaced by a
complementary dynamic preamplifier with a NOR latch, which departs from the specification's
StrongARM, so it was not kept. The StrongARM was reworked instead (see the slicer section of the
README for its figures).
