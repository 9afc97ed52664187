Two-input spread study
======================

The sign-off row ``spread_2in`` compares the mean energy of the three
two-input gates. AND/NAND and OR/NOR are the same cell, ``lisca_andnand_x1``,
which uses the network SL of the AND/NAND network study (22 devices, with
four gate-grounded off devices). OR/NOR is that cell with both input pairs
and the outputs exchanged. ``lisca_xorxnor_x1`` is the plain two-level tree
that the architecture specifies, with 18 devices and no off devices. The row
asks that the standard deviation of the three Eav values (divided by n = 3)
be at most 2.0% of their mean, with a stretch goal of 0.1%.

The first drawn XOR/XNOR (commit e65a919, 8.64 um wide) drew 8 to 9% less
than the AND/NAND, and the row missed at every point (3.88 to 4.43%). This
page looks at the schematics to find where the gap comes from, and at one
remedy that would close it: the XOR/XNOR tree with the same four off
devices as SL. That remedy changes the gate, so it is studied here and not
adopted. The XOR/XNOR as it landed meets the row on its layout alone, as
the last section shows.

Candidates
----------

=====  ===========================================  =======  ===================
Label  Network                                      Devices  Full devices
=====  ===========================================  =======  ===================
SL     AND/NAND tree, A_N branch on A_N and A,      22       8 / 8 / 8 / 8
       four off devices (the drawn AND/NAND)
X      XOR/XNOR on the plain tree (the drawn        18       6 / 6 / 6 / 6
       XOR/XNOR)
XL     X with the four off devices of SL            22       8 / 8 / 8 / 8
=====  ===========================================  =======  ===================

The off devices of XL are placed exactly as in SL: D1 from UA to GND, D2
from UAN to GND, D3 from PC to LA and D4 from PC to LAN, each with its gate
on GND and sized 0.5 / 0.13 um like every other device. The full-device
counts (off devices with the full rail across them, in input states 00, 01,
10 and 11, as in the AND/NAND network study) come from ``tclsh
char/network.tcl NETLIST CELL FUNCTION`` on each study netlist. All three
hold two charged inner nodes in every state.

SL and XL are the same device graph with other gate labels. The AND/NAND
network study (The network) notes this for the trees of SL and X, and the
off devices sit on the same four inner nodes in both.

The runs
--------

All figures on this page, apart from the extracted ones, are from the
schematic netlists with nominal devices, 10 fF a rail, at both corners of
the study's configuration:

::

   signoff sim study/andnand/andnand.toml energy_symleak energy_xortree \
       energy_xorleak --schematic -j 2 --out build/signoff/spread_study
   signoff sim study/andnand/andnand.toml energy_symleak_ornor \
       --schematic -j 2 --out build/signoff/spread_study_ornor
   tclsh study/andnand/spread.tcl build/signoff/spread_study/spec/values.csv \
       build/signoff/spread_study_ornor/spec/values.csv

They ran on 2026-12-20, the first in 14 minutes on 2 cores and the second in
4 minutes. The energy bench (``char/energy.tcl``) drives the cell from ideal
sources over all 16 transitions. SL as OR/NOR is the same netlist on the
same bench with ``-as lisca_ornor_x1``, which exchanges the rails at the
cell's pins. ``study/andnand/spread.tcl`` reads the runs'
``spec/values.csv`` and takes the spread of each set of three with
``lisca::energy::nsd_pct``, the function that the energy bench uses for NSD.

Eav in fJ:

================  =======  ============  =======  =======
Point             SL       SL as OR/NOR  X        XL
================  =======  ============  =======  =======
tt, 1 MHz         4.9182   4.9182        4.5437   4.9182
tt, 10 MHz        5.4342   5.4342        5.1027   5.4342
tt, 13.56 MHz     5.5782   5.5782        5.2492   5.5782
tt, 100 MHz       7.8852   7.8852        7.5282   7.8852
ss, 1 MHz         4.3080   4.3080        3.9445   4.3080
ss, 10 MHz        4.7156   4.7156        4.4253   4.7156
ss, 13.56 MHz     4.8880   4.8880        4.6001   4.8880
ss, 100 MHz       7.6338   7.6338        7.3151   7.6338
================  =======  ============  =======  =======

NED and NSD stay small for every candidate. The largest NED is 0.0107% for
SL, 0.0109% for SL as OR/NOR, 0.0108% for X and 0.0113% for XL, and the
largest NSD is 0.0049%, 0.0049%, 0.0045% and 0.0048%. These are within a
few times the bench's own step difference (``ned_step_pct`` up to 0.011%).

The spread, with the XOR/XNOR as the third gate:

================  ====================  =====================  ==========
Point             SL, SL as OR/NOR, X   SL, SL as OR/NOR, XL   X below SL
================  ====================  =====================  ==========
tt, 1 MHz         3.68%                 0.0000%                7.61%
tt, 10 MHz        2.94%                 0.0000%                6.10%
tt, 13.56 MHz     2.84%                 0.0000%                5.90%
tt, 100 MHz       2.17%                 0.0000%                4.53%
ss, 1 MHz         4.09%                 0.0000%                8.44%
ss, 10 MHz        2.96%                 0.0000%                6.15%
ss, 13.56 MHz     2.83%                 0.0001%                5.89%
ss, 100 MHz       2.00%                 0.0001%                4.18%
================  ====================  =====================  ==========

The schematics of the gates as specified already miss the 2.0% limit at
seven of the eight points. At ss and 100 MHz they give 1.996%, which meets
it by a hair. XL matches SL to the last printed digit at every point, so
its spread is zero within the bench's resolution.

Where the gap comes from
------------------------

Between X and XL the only difference is the four off devices, and XL
draws exactly what SL draws. So the whole schematic gap between the
XOR/XNOR and the AND/NAND is the cost of the off devices, and the other
differences between the networks (leaf wiring and the A_N branch's gates)
cost nothing on this bench.

In fJ the gap is 0.37, 0.33, 0.33 and 0.36 fJ at tt (1, 10, 13.56 and
100 MHz) and 0.36, 0.29, 0.29 and 0.32 fJ at ss. Leakage in hold and
recovery would shrink about tenfold from 1 to 10 MHz, and the gap shrinks
by only 0.04 fJ (tt) and 0.07 fJ (ss). Most of it is therefore paid every
cycle whatever the period, which points at the charge on the off devices'
diffusions at the inner nodes rather than at their leakage. We did not split
it further. Because the gap is nearly fixed in fJ while Eav grows with
frequency, the relative gap and the spread fall from 1 to 100 MHz.

Extracted against schematic
---------------------------

The extracted figures in this section are those of the first drawn
XOR/XNOR (commit e65a919). They come from the product's configuration:

::

   signoff sim signoff/lisca.toml spread_2in -j 2 \
       --out build/signoff/spread_study_extracted
   signoff run signoff/lisca.toml --only pex -j 2 \
       --out build/signoff/spread_study_pex

The first took 6 minutes on 2 cores. In the table below Eav is in fJ, and
a gap is the AND/NAND's Eav less the XOR/XNOR's, in fJ and in % of the
AND/NAND's. The last column is the schematic gap as a share of the
extracted one. The gaps, shares and layout energies on this page are
arithmetic on the figures of the runs named here, done outside the
project's scripts.

================  ========  ========  =======  =============  =============  =========
Point             AND/NAND  XOR/XNOR  Spread   Extracted gap  Schematic gap  Explained
================  ========  ========  =======  =============  =============  =========
tt, 1 MHz         6.1265    5.6041    4.14%    0.522 (8.53%)  0.374 (7.61%)  72%
tt, 10 MHz        6.8480    6.2998    3.88%    0.548 (8.01%)  0.332 (6.10%)  60%
tt, 13.56 MHz     7.0487    6.4838    3.88%    0.565 (8.01%)  0.329 (5.90%)  58%
tt, 100 MHz       10.257    9.3684    4.20%    0.889 (8.66%)  0.357 (4.53%)  40%
ss, 1 MHz         5.3303    4.8448    4.43%    0.486 (9.11%)  0.364 (8.44%)  75%
ss, 10 MHz        5.9821    5.4868    4.01%    0.495 (8.28%)  0.290 (6.15%)  59%
ss, 13.56 MHz     6.2237    5.7078    4.02%    0.516 (8.29%)  0.288 (5.89%)  56%
ss, 100 MHz       10.003    9.1185    4.30%    0.885 (8.84%)  0.319 (4.18%)  36%
================  ========  ========  =======  =============  =============  =========

The OR/NOR's Eav equals the AND/NAND's to the printed digit at every point,
on the extracted cell as on the schematic.

The pex check gives 28.88 fF of wiring for ``lisca_andnand_x1`` and 22.53 fF
for ``lisca_xorxnor_x1``. The rest of the gap, 0.12 to 0.24 fJ up to 13.56
MHz and 0.53 to 0.57 fJ at 100 MHz, comes with the layout. We call the
extracted Eav less the schematic Eav a cell's layout energy. It holds the
wiring capacitance and the drawn diffusions, which the schematics leave at
the model's defaults.

================  ===================  ===================
Point             AND/NAND (fJ/fF)     XOR/XNOR (fJ/fF)
================  ===================  ===================
tt, 1 MHz         1.208 (0.042)        1.060 (0.047)
tt, 100 MHz       2.372 (0.082)        1.840 (0.082)
ss, 1 MHz         1.022 (0.035)        0.900 (0.040)
ss, 100 MHz       2.369 (0.082)        1.803 (0.080)
================  ===================  ===================

The layout energy is in fJ, with the same divided by the cell's wiring
capacitance in parentheses. At 100 MHz both cells pay the same per fF, so
the rest of the gap there is the AND/NAND's 6.35 fF of extra wiring. At
1 MHz the XOR/XNOR pays more per fF than the AND/NAND, and the rest is
smaller than the wiring alone would give. We did not find which nets make
that difference.

A drawn XL would start from SL's schematic energy, so its spread depends on
its layout energy alone. With the AND/NAND's layout energy it would be near
zero. With only the XOR/XNOR's, which is about what it would have if the
four devices added no wiring, the spread works out at 1.1 to 1.6% up to
13.56 MHz and 2.5% (tt) and 2.7% (ss) at 100 MHz, so the 100 MHz points
would still miss. Each extra fF of wiring on XL closes about 0.08 fJ of the
gap at 100 MHz, and meeting 2.0% there needs about 1.3 fF (tt) and 1.9 fF
(ss) more than the XOR/XNOR has. For the 0.1% stretch the two cells' layout
energies would have to agree within about 0.2% of Eav (13 aJ at tt and 1
MHz). These figures are arithmetic on the runs above, not a run of a drawn
XL.

The remedy
----------

XL would bring the spread on the schematic from 2.00 to 4.09% down to
0.0001% or less. What it costs:

=====================  ==============================  ==============================
Figure                 X                               XL
=====================  ==============================  ==============================
devices                18                              22
Eav, tt                4.54 to 7.53 fJ                 4.92 to 7.89 fJ (+4.7 to 8.2%)
Eav, ss                3.94 to 7.32 fJ                 4.31 to 7.63 fJ (+4.4 to 9.2%)
NED, energy bench      0.0108% at most                 0.0113% at most
=====================  ==============================  ==============================

The remedy raises the XOR/XNOR's energy to the AND/NAND's rather than
lowering the AND/NAND's. The drawn AND/NAND holds its 22 devices in a slice
9.60 um wide (its LEF), as is the landed XOR/XNOR, against 8.64 um for the
first XOR/XNOR layout.

The driven bench drives A and B from two extracted ``lisca_notbuf_x1``
cells. For XL it was run with

::

   signoff sim study/andnand/andnand.toml driven_xorleak --schematic -j 2 \
       --out build/signoff/spread_study_driven

(11 minutes on 2 cores). The figures of SL and X below are from the run in
the AND/NAND network study (The runs). NED is in % of the total energy,
with the drivers' own NED after the slash:

=====  ===========  ===========  ===========  ===========
Label  tt, 1 MHz    tt, 10 MHz   ss, 1 MHz    ss, 10 MHz
=====  ===========  ===========  ===========  ===========
SL     0.28 / 0.67  0.20 / 0.40  0.28 / 0.67  0.21 / 0.38
X      0.04 / 0.09  0.14 / 0.27  0.02 / 0.04  0.09 / 0.16
XL     0.03 / 0.08  0.11 / 0.22  0.02 / 0.04  0.07 / 0.14
=====  ===========  ===========  ===========  ===========

XL stays near X and well below SL on this bench, although SL and XL are
the same graph. We did not look into why.

The landed layout
-----------------

Balancing the XOR/XNOR's couplings afterwards (the A and B pins two
columns apart, PC pads and GND ties alike in both halves, plates and pads
that even the inputs' coupling to the clocks, to each other and to the
outputs, and a B poly load for the drivers) widened it to 9.60 um and
raised its wiring to 24.12 fF. Its layout energy grew with it, and it now
draws more than the AND/NAND up to 13.56 MHz and slightly less at
100 MHz. The row is met at every point, though not the 0.1% stretch.
The figures come from ``signoff sim signoff/lisca.toml spread_2in
driven_xorxnor_x1 --samples 20 -j 8`` on commit db2622d (Eav in fJ):

================  ========  ========  =======
Point             AND/NAND  XOR/XNOR  Spread
================  ========  ========  =======
tt, 1 MHz         6.1265    6.3602    1.78%
tt, 10 MHz        6.8480    7.0652    1.48%
tt, 13.56 MHz     7.0487    7.2525    1.35%
tt, 100 MHz       10.257    10.197    0.27%
ss, 1 MHz         5.3303    5.4607    1.14%
ss, 10 MHz        5.9821    6.1145    1.04%
ss, 13.56 MHz     6.2237    6.3398    0.87%
ss, 100 MHz       10.003    9.8191    0.87%
================  ========  ========  =======

So the gap of the off devices is now paid by the XOR/XNOR's wiring, which
was drawn for balance and not for this row. The margin at tt and 1 MHz is
0.22%, and any change to either cell's wiring moves it.

Conclusion
----------

The XOR/XNOR as specified misses ``spread_2in`` on the schematics at every
point but ss and 100 MHz, and its first layout missed at every point. The
cause is the four off devices that the chosen AND/NAND network carries and
the XOR/XNOR does not. The landed layout meets the row through its wiring,
with little margin at tt and 1 MHz. XL removes the schematic spread, but it
is a remedy that changes the gate. It has been studied and is not adopted.

What was not done
-----------------

XL was not drawn or extracted, so its extracted spread is an estimate from
the wiring figures above and not a run. Mismatch was not run for XL, and
neither were fmax or the driven bench at 13.56 and 100 MHz. Other remedies,
such as a different XOR/XNOR network or off devices of another size, were
not tried.
