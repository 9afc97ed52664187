Mismatch study of the NOT/BUF energy balance
============================================

``lisca_notbuf_x1`` draws the same energy for Y = 1 and Y = 0 because its
two halves are matched device for device. With identical devices the
extracted cell gives a NED of 0.02% or less at both corners and all four
frequencies, and a chain of three extracted stages gives 0.05% or less. Real
devices are not identical, and two effects then move the energy with the
data.

The first is the recovery residue. In recovery both inputs are low, so the
high rail returns its charge only through its latch PMOS (P1 for Y, P2 for
Y_N) and stops near \|Vtp\|, about 0.37 V at tt and 1 MHz. That residue is
lost in the next idle quarter. If P1 and P2 differ by 10 mV in threshold,
the loss differs between Y = 1 and Y = 0 by about C V dV = 10 fF x 0.4 V x
10 mV = 0.04 fJ, which is 1.3% of a 3 fJ mean.

The second shows only in a pipeline. The stage before shares its rails in
its own idle quarter, which is this stage's recovery, so both inputs of this
stage sit near 0.25 V while its PC is still high. The devices on the false
input then conduct below threshold, N3 or N4 from PC into the low rail and
N5 or N6 from the high rail to GND, and their current follows each device's
own threshold.

The kit's mismatch models draw every device on its own with ``agauss``: a
threshold shift and a mobility factor whose sigma falls as 1/sqrt(W L), and
absolute shifts of W (4 nm) and L (2 nm). At W = 0.5 um and L = 0.13 um the
threshold sigma is 8.6 mV for a PMOS and 15.3 mV for an NMOS, so the P1 to P2
difference has a sigma of 12.2 mV. Sample N is drawn with ``.option seed=N``,
which signoff writes into every sample's header.

How it is measured
------------------

Both benches run on the netlist that ``signoff extract`` writes, and both
print the direct probes beside the energy figures.

``energy_notbuf_x1`` (``char/energy.tcl``)
   One cell from ideal sources, inputs at 0 V through recovery. It prints
   ``residue_mv``, the true rail at the end of recovery, and
   ``residue_d_mv``, its mean over Y = 1 cycles less its mean over Y = 0
   cycles.

``chain_notbuf_x1`` (``char/chain.tcl``)
   Three cells a quarter period apart, the first from ideal sources in a de
   Bruijn order of order 3, each rail loaded with 10 fF beside the next
   stage's inputs. The figure is the total PC and CS energy of the chain per
   period, over the eight windows of three bits. ``de_pct`` is
   (E(Y = 1) - E(Y = 0)) / Eav with the windows grouped by the value that the
   middle stage evaluates. For each stage it prints the high rail at the end
   of its recovery, and for the middle stage the charge through P1, P2 and
   N3 to N6 during its recovery, counted out of the rail. Each probe comes
   with its Y = 1 less Y = 0 difference (``residue2_d_mv``, ``q_n4_d_fc``
   and so on).

The sample figures below come from the sign-off run of this landing
(``signoff run signoff/lisca.toml``, rows ``notbuf_x1_ned_mismatch``,
``chain_notbuf_x1_de`` and ``chain_notbuf_x1_ned_mismatch``, 20 samples of
``mos_tt_mismatch`` at 1 and 13.56 MHz, 10 fF a rail). The same runs can be
made alone with

::

   signoff sim signoff/lisca.toml energy_notbuf_x1 --corner typ_1p20V_25C --samples 20
   signoff sim signoff/lisca.toml chain_notbuf_x1 --corner typ_1p20V_25C --samples 20

and their logs stay under ``build/signoff/``. The correlations in the last
table were computed from the 20 sample logs of each set, outside the
benches.

Results
-------

=============  =======  ==========================  ==========  ===========================
Bench          f (MHz)  NED min / median / max (%)  NED > 1.0%  de_pct mean, three sigma (%)
=============  =======  ==========================  ==========  ===========================
one cell       1        0.12 / 1.81 / 5.84          17 of 20
one cell       13.56    0.08 / 1.85 / 5.60          15 of 20
chain          1        1.53 / 5.84 / 10.33         20 of 20    0.75, -11.89 to 13.38
chain          13.56    0.43 / 2.62 / 4.00          18 of 20    0.36, -4.78 to 5.51
=============  =======  ==========================  ==========  ===========================

The nominal chain draws 7.87 fJ a period at tt and 1 MHz (1.94, 2.66 and
3.41 fJ for the three stages in the samples' mean), so a de_pct of 1% is
about 80 aJ.

In the one-cell bench the residue difference carries the whole imbalance.
Its spread over the samples is 9.8 mV (sigma), from -25.8 to 13.7 mV at
1 MHz, and the energy difference between Y = 1 and Y = 0 cycles follows it
with a correlation of 0.985 at 1 MHz and 0.991 at 13.56 MHz.

In the chain the residue is only part of it. The correlation of each probe
difference with ``de_pct`` over the 20 samples:

=====================  =========  ===========  ===============================
Probe difference       1 MHz      13.56 MHz    Spread at 1 MHz (sigma)
=====================  =========  ===========  ===============================
``residue1_d_mv``      0.56       0.75         9.8 mV
``residue2_d_mv``      0.22       0.44         8.9 mV
``residue3_d_mv``      0.10       0.20         10.1 mV
``q_p1_d_fc``          -0.07      -0.26        0.18 fC of 13.2 fC
``q_p2_d_fc``          -0.54      -0.52        0.12 fC of 13.3 fC
``q_n3_d_fc``          -0.37      -0.14        0.17 fC of 0.44 fC
``q_n4_d_fc``          -0.81      -0.66        0.19 fC of 0.42 fC
``q_n5_d_fc``          0.05       0.20         0.12 fC of 0.37 fC
``q_n6_d_fc``          0.41       0.43         0.11 fC of 0.31 fC
=====================  =========  ===========  ===============================

The probe that follows ``de_pct`` most closely is the charge that N4 lets
from PC into the low rail Y_N in the middle stage's recovery of a Y = 1
window (0.42 fC a window on average, 0.15 to 0.99 fC across samples). That
is the pipeline leakage above. At 1 MHz it correlates more closely with
``de_pct`` than any stage's residue does, and the residue of the first
stage, whose recovery falls into the same window, comes next. At 13.56 MHz
the leakage lasts a shorter time (N3 and N4 carry under a third of their
1 MHz charge) and the chain's spread falls from 4.2% to 1.7% (sigma of
de_pct), while the one-cell spread of (E(Y = 1) - E(Y = 0)) / Eav, which is
all residue, stays at 2.2% and 2.1%.

Earlier schematic probe
-----------------------

Before these benches existed, a schematic probe script (``char/mismatch_probe.tcl``,
removed after commit e673549, where it can still be read) ran the one-cell
deck on the schematic at tt with every device width scaled. Its figures, on
the schematic and not the layout:

=====  =======  ================  ==========================  ==========
Scale  f (MHz)  Eav (fJ)          NED min / median / max (%)  NED > 1.0%
=====  =======  ================  ==========================  ==========
x1     1        2.535 to 2.648    0.124 / 1.574 / 4.834       13 of 20
x2     1        4.215 to 4.323    0.137 / 0.829 / 2.786       8 of 20
x4     1        7.767 to 7.890    0.026 / 0.551 / 1.657       6 of 20
x8     1        15.131 to 15.305  0.139 / 0.370 / 1.188       4 of 20
x16    1        30.289 to 30.629  0.129 / 0.358 / 0.924       0 of 20
x1     10       3.137 to 3.276    0.098 / 1.724 / 4.860       12 of 20
=====  =======  ================  ==========================  ==========

It also fitted the residue difference against the P1 to P2 threshold draw,
at 0.825 mV per mV (correlation 0.994 at x1, 1 MHz), and the energy
difference against the residue difference at 5.6 aJ per mV. Only x16 kept
all 20 samples under 1.0%, at twice the Eav limit, so uniform widening is no
answer within the limits. The width study on the chain belongs to the
pipeline study.

Conclusion
----------

The cell as specified misses the NED limit under mismatch, alone and far
more in a pipeline. The one-cell bench sees only the residue term (17 of 20
samples over 1.0% at 1 MHz). The chain, which is what an attacker sees,
adds the leakage of N3 to N6 in recovery and puts every sample at 1 MHz over
the limit, with a three-sigma band of de_pct about 13 times the ±1% allowed.
The rows ``notbuf_x1_ned_mismatch``, ``chain_notbuf_x1_de`` and
``chain_notbuf_x1_ned_mismatch`` stand in ``signoff/pending`` with these
figures. Remedies that change the gate or its clocking are studied beside
the cell as specified and are not adopted here.

Twenty samples bound a failure rate only below 14% at 95% confidence when
all pass, so even a clean set of 20 would not show a high yield. The slow
corner's mismatch samples (``mos_ss_mismatch``) were not run here, because
signoff draws samples at the typical corner only.
