Mismatch study of the NOT/BUF energy balance
============================================

``lisca_notbuf_x1`` draws the same energy for Y = 1 and Y = 0 because its
two halves are matched device for device. With identical devices the schematic gives a
NED of 0.002%. A review comment held that ordinary device mismatch breaks
this balance. In recovery both inputs are low, so the high rail returns its
charge only through its latch PMOS (P1 for Y, P2 for Y_N) and stops near
\|Vtp\|, about 0.4 V. That residue is lost in the next idle quarter. If P1 and
P2 differ by 10 mV in threshold, the loss differs between Y = 1 and Y = 0 by
C V dV = 10 fF x 0.4 V x 10 mV = 0.04 fJ, which is 1.3% of a 3 fJ mean. We
checked this case by simulation with the kit's mismatch models.

Every figure here comes from the schematic netlist with ideal sources, not
from extracted layout.

The bench
---------

The deck follows the energy bench of the architecture (Lisca architecture,
section Characterisation of the adiabatic cells). PC is a trapezoid of four
equal quarters: idle at 0 V, a ramp to VDD in evaluate, VDD in hold and a
ramp back to 0 V in recover. CS rises at the start of idle with 50 ps edges
and has fallen 2% of the period before PC starts to rise, so it is high for
23% of the period. The true input rail ramps up in the idle quarter, stays
high through evaluate, ramps down in hold and is 0 V in recover. The other
input rail stays at 0 V. Each output rail carries 10 fF to GND, VNW is at
VDD and GND at 0 V.

Two settling cycles (values 1, 0) are followed by the de Bruijn order 0, 0, 1,
1, 0, so the last four cycles cover the transitions 0->0, 0->1, 1->1 and 1->0.
The energy of a cycle is the integral of -(v(PC) i(PC) + v(CS) i(CS)) from the
start of idle to the end of recovery. The minus sign counts the energy drawn
from the sources, and the nominal run gives a positive Eav of 2.59 fJ. NED and
NSD over the four transitions come from ``char/energy_math.tcl``.

The deck sets chgtol = 1e-20, abstol = 1e-15, vntol = 1e-9 and reltol = 1e-6
with a maximum step of 1/250 of the period. Every sample is run again at
1/1000 of the period. The tables give the larger NED and NSD of the two runs,
and ``ned_step_pct`` is the difference of the two NEDs.

Mismatch samples use the ``mos_tt_mismatch`` section of the kit's lv corner
library, and the nominal run uses ``mos_tt``. The kit draws every device on
its own with ``agauss``: a threshold shift ``delvto`` and a mobility factor
``factuo`` whose sigma falls as 1/sqrt(W L), and absolute shifts of W (4 nm)
and L (2 nm) that do not. At W = 0.5 um and L = 0.13 um the threshold sigma is
8.6 mV for a PMOS and 15.3 mV for an NMOS, so the P1 to P2 difference has a
sigma of 12.2 mV. The 10 mV of the review comment is an ordinary sample.

Seeds
~~~~~

Sample N is drawn with ``.option seed=N`` in its deck, for N = 1 to 20. Note
that ``set rndseed=N`` in ``.spiceinit`` does not fix the ``agauss`` draws in
ngspice 45: two runs with the same ``rndseed`` drew different thresholds. The
script prints ``$rndseed`` from every run and stops if it differs from N. It
also stops unless

* both step runs of every sample show the same device parameters,
* seed 1, run a second time, gives identical energies and parameters,
* the 20 seeds give 20 different sets of parameters and no ``delvto`` is zero.

Every set below passed these checks. Because the draws depend only on the
seed and the device order, sample N has the same normalised draw at every
width scale, so the sets can be compared sample by sample.

Runs
~~~~

All runs are at tt, 1.2 V and 25 °C. ``-scale`` multiplies every device width
in a copy of the cell written into each run folder, and the 10 fF loads stay.
Each mismatch set is 41 ngspice runs (20 samples at two steps and the repeat
of seed 1). Every run has its own folder under ``build/study/mismatch/``
with its own ``.spiceinit`` and one thread, and at most two ran at a time.

=====================================================================  ==================  ====
Command                                                                Set                 Runs
=====================================================================  ==================  ====
``tclsh char/mismatch_probe.tcl -nominal -jobs 2``                     nominal, x1, 1 MHz  2
``tclsh char/mismatch_probe.tcl -seeds 20 -scale 1 -jobs 2``           x1, 1 MHz           41
``tclsh char/mismatch_probe.tcl -seeds 20 -scale 2 -jobs 2``           x2, 1 MHz           41
``tclsh char/mismatch_probe.tcl -seeds 20 -scale 4 -jobs 2``           x4, 1 MHz           41
``tclsh char/mismatch_probe.tcl -seeds 20 -scale 8 -jobs 2``           x8, 1 MHz           41
``tclsh char/mismatch_probe.tcl -seeds 20 -scale 16 -jobs 2``          x16, 1 MHz          41
``tclsh char/mismatch_probe.tcl -seeds 20 -scale 1 -freq 10 -jobs 2``  x1, 10 MHz          41
=====================================================================  ==================  ====

The two runs of one sample took 2.8 core-seconds at the 1/250 step and 4.3
core-seconds at 1/1000 (the seed 1 decks of the x1 set at 1 MHz, timed with
``/usr/bin/time``), so a set of 41 runs costs about 2.5 core-minutes. Each
set writes its per-sample table to ``samples.csv`` in its folder.

Results
-------

The nominal run (x1, 1 MHz) gives Eav = 2.594 fJ, NED = 0.0017%,
NSD = 0.0007% and ``ned_step_pct`` = 0.0008. The residue left on the high
rail at the end of recovery is 370 mV.

Each row below summarises the 20 samples of one set. The last column is the
largest ``ned_step_pct`` in the set.

=====  =======  ================  ==========================  ==========  ==========================  ==========  ========
Scale  f (MHz)  Eav (fJ)          NED min / median / max (%)  NED > 1.0%  NSD min / median / max (%)  NSD > 0.5%  Step (%)
=====  =======  ================  ==========================  ==========  ==========================  ==========  ========
x1     1        2.535 to 2.648    0.124 / 1.574 / 4.834       13 of 20    0.052 / 0.670 / 2.178       12 of 20    0.013
x2     1        4.215 to 4.323    0.137 / 0.829 / 2.786       8 of 20     0.053 / 0.323 / 1.161       8 of 20     0.016
x4     1        7.767 to 7.890    0.026 / 0.551 / 1.657       6 of 20     0.011 / 0.250 / 0.683       6 of 20     0.012
x8     1        15.131 to 15.305  0.139 / 0.370 / 1.188       4 of 20     0.061 / 0.159 / 0.504       1 of 20     0.014
x16    1        30.289 to 30.629  0.129 / 0.358 / 0.924       0 of 20     0.058 / 0.146 / 0.399       0 of 20     0.013
x1     10       3.137 to 3.276    0.098 / 1.724 / 4.860       12 of 20    0.042 / 0.763 / 2.248       12 of 20    0.005
=====  =======  ================  ==========================  ==========  ==========================  ==========  ========

The step repeat moves NED by at most 0.016 percentage points, far below the
spread between samples.

The mechanism
~~~~~~~~~~~~~

At x1 the cycles split by the value they evaluate. Between the cycles that
evaluate Y = 1 and those that evaluate Y = 0 the energy differs by up to
112 aJ, while two cycles that evaluate the same value after different
predecessors differ by at most 17 aJ (columns ``e00_fj`` to ``e10_fj`` of the
x1 set). That is what the review comment predicts, because a cycle's own
recovery leaves the residue that the energy integral never gets back. At x16
the two differences are of the same order (up to 240 aJ and 68 aJ).

The script fits, over the 20 samples of a set, the residue difference
(high rail after Y = 1 minus high rail after Y = 0) against the P1 minus P2
threshold draw, and the energy difference (Y = 1 cycles minus Y = 0 cycles)
against the residue difference.

=====  =======  ==============  ===========  =================  ===========
Scale  f (MHz)  Residue on dVt  Correlation  Energy on residue  Correlation
=====  =======  ==============  ===========  =================  ===========
x1     1        0.825 mV/mV     0.994        5.6 aJ/mV          0.975
x2     1        0.828 mV/mV     0.987        6.9 aJ/mV          0.939
x4     1        0.827 mV/mV     0.973        9.6 aJ/mV          0.852
x8     1        0.823 mV/mV     0.949        15.4 aJ/mV         0.701
x16    1        0.818 mV/mV     0.906        26.6 aJ/mV         0.528
x1     10       0.839 mV/mV     0.993        6.8 aJ/mV          0.989
=====  =======  ==============  ===========  =================  ===========

At x1 the residue is 361 to 378 mV at 1 MHz and 433 to 451 mV at 10 MHz,
where the PMOS has less time to pull the rail down. A 10 mV P1 to P2
difference moves the residue by 8.2 mV and the energy by about 46 aJ, which
is 1.8% of Eav. The review comment's 1.3% is therefore low rather than high.
The slope of 5.6 aJ/mV at a residue of 0.37 V corresponds to about 15 fF on
the rail, because the rail carries the device capacitance as well as the
10 fF load.

Conclusion
----------

The review comment holds for the schematic. With the kit's mismatch models
at tt and 1 MHz, 13 of the 20 samples exceed the specification's NED limit of
1.0% (Lisca specification, section Limits by cell), with a median of 1.57%
and a worst case of 4.83%, and 12 exceed the NSD limit of 0.5%. At 10 MHz the
picture is the same (12 of 20). The cause is the one named in the comment:
the residue of the high rail follows the P1 to P2 threshold difference, and
the energy follows the residue.

Wider devices help only slowly. Four times the widths still leaves 6 of 20
samples above 1.0%. Sixteen times the widths is the first scale we tried at
which all 20 samples meet NED ≤ 1.0% (worst 0.92%) and NSD ≤ 0.5%, but its Eav
of 30 fJ is twice the specification's Eav limit of 14.4 fJ, and x8 already
exceeds it at 15.2 fJ. So none of the scales we tried meets the NED limit
for all 20 samples within the Eav limit. Since x8 still has 4 samples above
1.0%, a scale between x4 and x8 is unlikely to do so either, although we did
not run one. From x8 to x16 the median NED stays near 0.36%, and the energy
difference no longer follows the residue (correlation 0.53 at x16). This
points to a second mismatch term that shrinks more slowly with width than
the threshold draw. The kit's absolute 2 nm length draw is one candidate, but
this study did not isolate it.

Twenty samples cannot show a high yield. Even 0 failures in 20 only bounds
the failure rate below 14% at 95% confidence. A yield target needs either
many more samples or a change to the cell that keeps the residue out of the
balance, so that the NED no longer rests on the P1 to P2 match.

We did not run the slow corner, 13.56 or 100 MHz, other width ratios than
uniform scaling (for example wider P1 and P2 alone, or longer L), the cell
driven by a real preceding stage, or any extracted layout.
