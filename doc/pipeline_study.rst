Pipeline study of the NOT/BUF under mismatch
============================================

The NOT/BUF as specified misses the NED limit under the kit's mismatch
models, and it misses far more in a pipeline than alone (Mismatch study of
the NOT/BUF energy balance). This study puts the cell as specified beside
three remedies on the chain bench, so that a choice can rest on figures. Two
of the remedies change the gate or its clocking as the specification names
them, so they are studied here and not adopted in the product cells.

The bench
---------

Every figure comes from ``char/chain.tcl``: three stages a quarter period
apart, the first driven from ideal sources in a de Bruijn order of order 3,
each rail loaded with 10 fF beside the next stage's inputs. The figure is
the total PC and CS energy of the chain per period, over the eight windows
of three bits. ``de_pct`` is (E(Y = 1) - E(Y = 0)) / Eav with the windows
grouped by the value that the middle stage evaluates. The direct probes are
the high rail of each stage at the end of its recovery and the charge
through P1, P2 and N3 to N6 of the middle stage during its recovery, each
as its Y = 1 less Y = 0 difference.

The variants are schematic netlists in ``study/pipeline/``, and their runs
are set up in ``study/pipeline/pipeline.toml``:

::

   signoff sim study/pipeline/pipeline.toml chain_c --schematic --samples 20
   signoff sim study/pipeline/pipeline.toml fmax_c --schematic

Each chain set is 20 samples at each corner (``mos_tt_mismatch`` at
1.2 V and 25 °C, ``mos_ss_mismatch`` at 1.08 V and 125 °C) and at 1 and
13.56 MHz, 80 runs of the 1/2000 step. The cell as specified was also run
on its extracted netlist (the same command without ``--schematic``). fmax
is the one-cell search at tt on nominal devices.

======  ===================================================================  =======  ==============================
Label   Change                                                               Devices  What it changes in the gate
======  ===================================================================  =======  ==============================
A       none, the cell as specified                                          10       nothing
B       CS rises 0.12 of the period after the start of idle, once the true   10       the clocking: each CS is high
        input has passed 0.5 V, and falls as now (at 0.23)                            for 11% of the period, not 23%
C       two NMOS from Y and from Y_N to GND, gated by CS, each as wide as    12       the gate: it gains a pull-down
        one N7 finger (0.5 / 0.13 um)                                                 to GND in idle beside N7
D2, D4  P1 and P2 at twice and four times their width (1 and 2 um)           10       nothing; sizes are free
E       C and D4 together                                                    12       the gate, as C
======  ===================================================================  =======  ==============================

Results
-------

NED is given as least / median / greatest over the 20 samples with the
number over 1.0%, and ``de_pct`` as its mean and the band of three sigma
about it (sigma over n - 1, as signoff computes it). Eav is the mean energy
of the whole chain a period over the samples, three stages with 10 fF on
every rail. The low-rail peak is the extreme of the middle stage's low rail
through its hold and recovery over all samples, and the swing is the least
difference of the middle stage's rails at mid-hold, as a share of VDD.
Every figure comes from the logs of the runs named above.

========  ======  =======  ===================  ==========  ===========  ==================  ========  =============
Variant   Corner  f (MHz)  NED (%)              NED > 1.0%  de mean (%)  de three sigma (%)  Eav (fJ)  Low peak (mV)
========  ======  =======  ===================  ==========  ===========  ==================  ========  =============
A, drawn  tt      1        1.53 / 5.84 / 10.33  20 of 20    0.75         -11.89 to 13.38     8.01      -4.1
A, drawn  tt      13.56    0.43 / 2.62 / 4.00   18 of 20    0.36         -4.78 to 5.51       9.49      -6.2
A, drawn  ss      1        1.90 / 5.99 / 10.59  20 of 20    0.64         -12.83 to 14.10     7.58      -5.1
A, drawn  ss      13.56    0.67 / 2.60 / 3.85   18 of 20    0.27         -5.14 to 5.68       8.82      -7.7
A         tt      1        2.79 / 8.84 / 22.89  20 of 20    -0.52        -17.55 to 16.52     7.99      -2.6
A         tt      13.56    0.55 / 2.69 / 6.45   17 of 20    -0.48        -5.72 to 4.77       9.01      -3.7
A         ss      1        4.00 / 7.93 / 20.97  20 of 20    -0.70        -16.75 to 15.36     7.42      -3.2
A         ss      13.56    0.72 / 2.69 / 5.96   17 of 20    -0.56        -5.74 to 4.63       8.27      -4.7
B         tt      1        0.51 / 1.59 / 5.70   17 of 20    -0.67        -5.88 to 4.54       5.10      -2.6
B         tt      13.56    1.62 / 2.80 / 5.47   20 of 20    -0.89        -4.56 to 2.78       7.70      -3.7
B         ss      1        0.71 / 2.41 / 5.36   18 of 20    -0.84        -7.08 to 5.40       4.72      -3.2
B         ss      13.56    0.87 / 2.03 / 4.76   18 of 20    -0.74        -4.67 to 3.20       7.40      -4.8
C         tt      1        0.78 / 1.77 / 4.01   17 of 20    -0.27        -3.45 to 2.90       7.09      -3.9
C         tt      13.56    0.35 / 1.68 / 3.52   16 of 20    -0.27        -3.17 to 2.62       9.70      -5.3
C         ss      1        0.22 / 2.17 / 4.65   17 of 20    -0.35        -4.68 to 3.97       6.36      -4.7
C         ss      13.56    0.47 / 1.67 / 3.84   16 of 20    -0.35        -3.57 to 2.87       8.82      -6.5
D2        tt      1        1.94 / 6.86 / 18.04  20 of 20    -0.39        -14.18 to 13.41     7.08      -5.6
D2        tt      13.56    0.37 / 2.18 / 3.88   16 of 20    -0.41        -4.25 to 3.43       8.08      -8.7
D2        ss      1        3.29 / 6.36 / 16.61  20 of 20    -0.61        -13.77 to 12.56     6.52      -7.0
D2        ss      13.56    0.48 / 2.23 / 3.75   16 of 20    -0.48        -4.34 to 3.39       7.21      -11.2
D4        tt      1        1.50 / 5.13 / 11.84  20 of 20    -0.37        -10.77 to 10.04     6.45      -15.6
D4        tt      13.56    0.10 / 1.57 / 3.54   13 of 20    -0.41        -3.38 to 2.55       7.56      -23.9
D4        ss      1        2.78 / 4.68 / 10.96  20 of 20    -0.60        -10.59 to 9.39      5.98      -18.1
D4        ss      13.56    0.13 / 1.73 / 3.65   14 of 20    -0.46        -3.43 to 2.51       6.59      -28.8
E         tt      1        0.23 / 1.26 / 3.59   14 of 20    -0.11        -2.61 to 2.38       6.50      -20.2
E         tt      13.56    0.40 / 1.10 / 2.76   11 of 20    -0.10        -2.17 to 1.97       8.44      -30.0
E         ss      1        0.40 / 1.76 / 3.83   18 of 20    -0.35        -4.94 to 4.23       5.85      -22.4
E         ss      13.56    0.49 / 1.11 / 2.80   10 of 20    -0.17        -2.52 to 2.19       7.30      -34.1
========  ======  =======  ===================  ==========  ===========  ==================  ========  =============

fmax at tt on nominal devices, from the one-cell search (``fmax_*`` of the
study configuration, schematic) and, for the cell as drawn, from the
sign-off run:

==========  ========  ====  ====  ====  ====  ====  ====
Variant     A, drawn  A     B     C     D2    D4    E
==========  ========  ====  ====  ====  ====  ====  ====
fmax (MHz)  1130      1213  1213  1157  1982  2951  2882
==========  ========  ====  ====  ====  ====  ====  ====

The swing of the middle stage is 100.0% of VDD to one decimal in every set.
The low-rail peak lies between -2.6 and -34.1 mV, inside the coupling limit
of 100 mV, but it grows with the width of P1 and P2 (D4 and E), whose
larger gate capacitance couples the high rail's movement into the low one.

Mechanism
---------

The probes split the imbalance into two terms.

The first is the leakage of the devices on the false input during this
stage's recovery, when the stage before shares its rails and both inputs sit
near 0.25 V. In the cell as specified (schematic, tt, 1 MHz) the Y = 1 less
Y = 0 difference of the charge through N3 to N6 has a sigma of 0.12 to
0.23 fC over the samples, and the charge through N4 and N5 follows
``de_pct`` most closely (correlations -0.73 and 0.75). At 13.56 MHz the
leakage has less time, the sigma falls to 0.04 to 0.07 fC, and the chain's
spread falls with it.

The second is the recovery residue. The high rail stops near \|Vtp\| when
its PMOS runs out of gate drive, and its level follows the P1 to P2
threshold difference (sigma 8.7 to 10.5 mV in the Y = 1 less Y = 0
difference of each stage). It dominates at 13.56 MHz and in every variant that removes
the first term.

B and C both remove the first term. With the pull-downs of C the stage
before discharges its rails to GND in its own idle instead of sharing them,
so the inputs of this stage are at 0 V through its recovery. With the later
CS of B the stage before shares its rails later, when this stage's PC has
fallen further. In both the sigma of the N3 to N6 charge differences falls
below 0.004 fC, and ``de_pct`` then follows the residues of the first and
middle stages (correlations 0.87 for the first in C and 0.73 for the middle
in B, at tt and 1 MHz). Neither changes the residue itself, whose sigma
stays between 6.9 and 10.5 mV.

Wider P1 and P2 (D) shrink the threshold mismatch of the pair, and so the
residue term: the first stage's residue sigma falls from 9.3 mV (A) to
6.9 mV (D2) and 6.0 mV (D4) at tt and 1 MHz, somewhat less than the 6.6 and
4.7 mV that 1/sqrt(W) would give. They also shrink the
leakage term a little, because the wider PMOS holds the high rail harder
against it, but they leave it in place.

Conclusion
----------

No variant meets the chain rows at any corner or frequency. The cell as
specified is furthest off at 1 MHz, where the pipeline leakage adds to the
residue, with a three-sigma band of ``de_pct`` of about ±12 to ±14% drawn
and ±16 to ±18% on the schematic. B and C each remove the leakage term and
bring that band to about ±5 to ±7% (B) and ±3 to ±5% (C), but B changes the
clocking and C the gate that the specification names, and both leave the
residue term. D, the only remedy within the specification, narrows the band
only to about ±10% at 1 MHz even at four times the PMOS width, and misses at
every point. E, which joins C and D4, is the best of the set (-2.61 to
2.38% at tt and 1 MHz, 10 to 18 of 20 samples over 1.0%) and still misses.

Every remedy also lowers the chain's Eav at 1 MHz (5.1 to 7.1 fJ against
8.0 fJ for A on the schematic), because the leakage it removes or shrinks
was drawn from PC. C and E cost two devices a cell. B costs nothing in the
cell but a CS pulse of half the width, which every CS buffer must then
produce.

The figures say that meeting the rows needs both terms removed: the
leakage, which only changes of the gate or its clocking (B, C) removed
here, and the residue's dependence on the P1 to P2 match, which no variant
here removed. Masking the data and the key at the block's registers, which
the architecture names as the answer to an imbalance that cannot be
removed, is a block step and was not studied here.

The chain rows ``chain_notbuf_x1_de`` and ``chain_notbuf_x1_ned_mismatch``
therefore stay in ``signoff/pending`` with the figures of the cell as drawn,
and ``lisca_notbuf_x1`` keeps its widths, because no variant within the
specification meets them.

Twenty samples a set bound a failure rate only below 14% at 95% confidence
when all of them pass, so a variant that passed its 20 would still need
more samples before it could be called safe. The schematic variants carry
no wiring capacitance, which moved the cell as specified from a median NED
of 5.8% drawn to 8.8% on the schematic at tt and 1 MHz, so a redrawn variant
would have to be run again on its extracted netlist.
