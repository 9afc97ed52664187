Lisca specification
===================

Lisca is a library of secure adiabatic logic cells for IHP SG13G2. Every gate
is a dual-rail slice of one bit, clocked by a trapezoidal power-clock (PC). A
cross-coupled latch holds the output pair (Y, Y_N), two copies of the
evaluation network connect the true rail to PC and the false rail to GND, and
one charge-sharing transistor, driven by its CS clock, shorts Y to Y_N in the
idle quarter so that every cycle starts from the same charge. A pipeline runs
on four power-clocks (PC1 to PC4, each a quarter period behind the one before)
with one CS clock of 25% duty cycle per phase. All devices are SG13G2 lv
transistors (``sg13_lv_nmos``, ``sg13_lv_pmos``) at L = 0.13 um, and the
nominal supply is 1.2 V. The gate follows the paper on symmetric
charge-sharing adiabatic logic, called the seed paper below. The goal is a
gate whose energy per cycle depends neither on its data nor on the function
it computes, so that the supply current of a key-mixing datapath built from
these gates gives nothing away.

Corners
-------

===================  =======  =======  ================
Corner               Process  VDD (V)  Temperature (°C)
===================  =======  =======  ================
``typ_1p20V_25C``    tt       1.2      25
``slow_1p08V_125C``  ss       1.08     125
===================  =======  =======  ================

Every row below is judged at both corners.

How the figures are measured
----------------------------

The energy bench drives one cell from ideal trapezoidal sources and steps its
inputs through a de Bruijn sequence, so one run covers every transition (4 for
NOT/BUF, 16 for a two-input gate). The energy of a transition is the energy
drawn from PC and CS in one cycle, from the start of idle to the end of
recovery. Each output rail carries the load given in the row. The energy rows
are judged at 1, 10, 13.56 and 100 MHz, which are the seed paper's three
frequencies and the contactless smartcard carrier. The low end matters most,
because at 1 MHz hold and recovery last 250 ns each and the leakage during
them depends on the data.

The energy bench (``char/energy.tcl``) runs on the netlist that ``signoff
extract`` writes. Every source is a PWL on one time base, CS is high for 23%
of the period from the start of idle with 50 ps edges (0.5% of the period
where that is shorter), and the inputs follow the phase before, rising in idle
and falling in hold. CS comes from an ideal source, which takes back on its
falling edge the charge that it gave, so these figures leave out what a CMOS
CS buffer draws to drive the CS pin each cycle. ngspice integrates with gear
at chgtol = 1e-20, abstol = 1e-15, vntol = 1e-9 and reltol = 1e-6. Each run is
made at a maximum step of 1/250 and again at 1/1000 of the period. The printed
NED and NSD are the larger of the two, and every other figure comes from the
1/1000 run, because the 1/250 run reads 1.2% low on an RC stand-in at
RC/T = 0.04. The fmax bench (``char/fmax.tcl``) uses the same deck with
reltol = 1e-4 and a maximum step of 1/200 of the period, and bisects
geometrically between 10 MHz and 4 GHz in eight steps. Both ends of the range
are simulated whenever the search leans on them.

The driven bench (``char/driven.tcl``) puts two extracted ``lisca_notbuf_x1``
cells, driven from ideal sources in the same de Bruijn order, onto A and B
of a two-input cell on the next phase, with 10 fF on every rail. Its window
is the drivers' period, which holds the drivers' transition and the cell's
evaluation of the same input state, so the 16 windows cover every
transition once. ``driver_ned_pct`` and ``driver_nsd_pct`` are taken over
the energy of the drivers' PC and CS, and ``ned_pct`` over the total of all
four sources. It uses the chain bench's solver settings (gear, abstol =
1e-11, trtol = 3, a step of 1/2000 of the period, repeated at 1/8000 on
nominal devices), because the energy deck's abstol stops a chain of cells.
The drivers' netlist is the one that ``make extract`` has ``signoff
extract`` write.

A row marked *stretch* is computed and printed in every sign-off run but does
not gate it. Every other row gates.

Limits and their reasons
------------------------

NED
   Our NED limit is NED = (Emax - Emin) / Emax over all transitions of the
   cell, at most 1.0% at every frequency and corner of the row. NED is the gap
   between the cheapest and the dearest transition, which is what a power
   analysis looks for. The seed paper's own gates stay near or below 0.5% on
   schematics, while its SPGAL and EE-SPFAL two-input gates reach several
   percent (see the comparison below). A limit of 1% separates the two and
   leaves room for the slow corner and for extracted layout. The stretch rows
   at 0.1% show how far below the limit a cell sits.

NSD
   NSD = σ / Eav, where σ is the standard deviation over all n transitions,
   divided by n. Because σ never exceeds half of Emax - Emin, a cell that
   meets the NED limit has an NSD of about 0.5% at most, so this row adds
   little as a limit. It is kept because it weighs every transition where NED
   sees only the two extremes, and because the seed paper reports it for
   every gate.

Eav
   Eav is the mean energy per cycle over all transitions. Its limit is C V² at
   the row's load and 1.2 V (10 fF gives 14.4 fJ), which is what a CMOS driver
   dissipates when it charges and discharges the same load once a cycle. The
   comparison leaves out the energy that a CMOS CS buffer spends on the cell's
   CS pin. An adiabatic gate that cannot beat C V² saves nothing for its
   extra devices and clocks. The bound stays at 1.2 V at the slow corner as
   well.

Swing
   The swing is the high rail minus the low rail at mid-hold, as a share of
   the PC peak. A stage holds while the next one evaluates, so its output pair
   must be at nearly full level by mid-hold, or the next latch decides on a
   weak input.

Coupling
   The coupling figure is the extreme level of the low rail through hold and
   recovery. A low rail that is dragged up by its partner turns on devices of
   the next stage, which is how SPGAL fails at 1 MHz in the seed paper's
   Montgomery multiplier case study. Coupling has the most time to act at a
   slow PC, so the row is judged at 1 MHz only.

fmax
   fmax is the highest PC frequency at which, in every transition, the true
   rail is above 90% of VDD and the false rail below 10% at mid-hold, with the
   right sense. The x1 cells must reach twice the highest frequency of their
   energy rows, and the stretch rows show how much more is there. The x2 and
   x4 drives, at their heavier loads, must still reach the top of their energy
   rows.

Two-input spread
   The spread is the standard deviation of Eav over AND/NAND, OR/NOR and
   XOR/XNOR, divided by their mean. If the two-input gates drew different
   energies, the supply current would tell which function a slice computes
   even when each gate on its own is balanced. The AND/NAND network is chosen
   by a study of its own and need not match the XOR/XNOR tree, so the limit
   allows 2%, with a stretch row twenty times tighter.

Block function
   The function figure counts output levels of the extracted block that
   differ from its Verilog model, run in Icarus on the same random data and
   keys with a fixed seed. Outputs are sampled only where no PC ramps (the
   last 5% of evaluate, mid-hold, the first 5% of recover and mid-idle), where
   a correct rail has a settled level. Any mismatch fails.

Block energy
   The block's NED and NSD are taken per cycle over random data and key. They
   judge the cells in place, where clock tracks and stage hops can unbalance
   a cell that passes its own bench.

Limits by cell
--------------

NOT/BUF x1
~~~~~~~~~~

``lisca_notbuf_x1`` carries 10 fF on each output rail.

==========================  ================================  ===========  ====  ==================  =========  =======
Row                         Figure                            Limit        Unit  PC frequency (MHz)  Load (fF)  Kind
==========================  ================================  ===========  ====  ==================  =========  =======
``notbuf_x1_ned``           ``energy_notbuf_x1.ned_pct``      ≤ 1.0        %     1, 10, 13.56, 100   10         gating
``notbuf_x1_nsd``           ``energy_notbuf_x1.nsd_pct``      ≤ 0.5        %     1, 10, 13.56, 100   10         gating
``notbuf_x1_eav``           ``energy_notbuf_x1.eav_fj``       ≤ 14.4       fJ    1, 10, 13.56, 100   10         gating
``notbuf_x1_swing``         ``energy_notbuf_x1.swing_pct``    ≥ 95         %     1, 10, 13.56, 100   10         gating
``notbuf_x1_coupling``      ``energy_notbuf_x1.low_peak_mv``  -100 to 100  mV    1                   10         gating
``notbuf_x1_fmax``          ``fmax_notbuf_x1.fmax_mhz``       ≥ 200        MHz   —                   10         gating
``notbuf_x1_ned_stretch``   ``energy_notbuf_x1.ned_pct``      ≤ 0.1        %     1, 10, 13.56, 100   10         stretch
``notbuf_x1_fmax_stretch``  ``fmax_notbuf_x1.fmax_mhz``       ≥ 500        MHz   —                   10         stretch
==========================  ================================  ===========  ====  ==================  =========  =======

AND/NAND x1
~~~~~~~~~~~

``lisca_andnand_x1`` carries 10 fF on each output rail.

===========================  =================================  ===========  ====  ==================  =========  =======
Row                          Figure                             Limit        Unit  PC frequency (MHz)  Load (fF)  Kind
===========================  =================================  ===========  ====  ==================  =========  =======
``andnand_x1_ned``           ``energy_andnand_x1.ned_pct``      ≤ 1.0        %     1, 10, 13.56, 100   10         gating
``andnand_x1_nsd``           ``energy_andnand_x1.nsd_pct``      ≤ 0.5        %     1, 10, 13.56, 100   10         gating
``andnand_x1_eav``           ``energy_andnand_x1.eav_fj``       ≤ 14.4       fJ    1, 10, 13.56, 100   10         gating
``andnand_x1_swing``         ``energy_andnand_x1.swing_pct``    ≥ 95         %     1, 10, 13.56, 100   10         gating
``andnand_x1_coupling``      ``energy_andnand_x1.low_peak_mv``  -100 to 100  mV    1                   10         gating
``andnand_x1_fmax``          ``fmax_andnand_x1.fmax_mhz``       ≥ 200        MHz   —                   10         gating
``andnand_x1_ned_stretch``   ``energy_andnand_x1.ned_pct``      ≤ 0.1        %     1, 10, 13.56, 100   10         stretch
``andnand_x1_fmax_stretch``  ``fmax_andnand_x1.fmax_mhz``       ≥ 500        MHz   —                   10         stretch
===========================  =================================  ===========  ====  ==================  =========  =======

OR/NOR x1
~~~~~~~~~

OR/NOR has no cell of its own. It is ``lisca_andnand_x1`` with both input
pairs and the output pair exchanged, and the benches measure it as a third
two-input gate at 10 fF a rail. It has no fmax or stretch rows.

=====================  ===============================  ===========  ====  ==================  =========  ======
Row                    Figure                           Limit        Unit  PC frequency (MHz)  Load (fF)  Kind
=====================  ===============================  ===========  ====  ==================  =========  ======
``ornor_x1_ned``       ``energy_ornor_x1.ned_pct``      ≤ 1.0        %     1, 10, 13.56, 100   10         gating
``ornor_x1_nsd``       ``energy_ornor_x1.nsd_pct``      ≤ 0.5        %     1, 10, 13.56, 100   10         gating
``ornor_x1_eav``       ``energy_ornor_x1.eav_fj``       ≤ 14.4       fJ    1, 10, 13.56, 100   10         gating
``ornor_x1_swing``     ``energy_ornor_x1.swing_pct``    ≥ 95         %     1, 10, 13.56, 100   10         gating
``ornor_x1_coupling``  ``energy_ornor_x1.low_peak_mv``  -100 to 100  mV    1                   10         gating
=====================  ===============================  ===========  ====  ==================  =========  ======

XOR/XNOR x1
~~~~~~~~~~~

``lisca_xorxnor_x1`` carries 10 fF on each output rail.

===========================  =================================  ===========  ====  ==================  =========  =======
Row                          Figure                             Limit        Unit  PC frequency (MHz)  Load (fF)  Kind
===========================  =================================  ===========  ====  ==================  =========  =======
``xorxnor_x1_ned``           ``energy_xorxnor_x1.ned_pct``      ≤ 1.0        %     1, 10, 13.56, 100   10         gating
``xorxnor_x1_nsd``           ``energy_xorxnor_x1.nsd_pct``      ≤ 0.5        %     1, 10, 13.56, 100   10         gating
``xorxnor_x1_eav``           ``energy_xorxnor_x1.eav_fj``       ≤ 14.4       fJ    1, 10, 13.56, 100   10         gating
``xorxnor_x1_swing``         ``energy_xorxnor_x1.swing_pct``    ≥ 95         %     1, 10, 13.56, 100   10         gating
``xorxnor_x1_coupling``      ``energy_xorxnor_x1.low_peak_mv``  -100 to 100  mV    1                   10         gating
``xorxnor_x1_fmax``          ``fmax_xorxnor_x1.fmax_mhz``       ≥ 200        MHz   —                   10         gating
``xorxnor_x1_ned_stretch``   ``energy_xorxnor_x1.ned_pct``      ≤ 0.1        %     1, 10, 13.56, 100   10         stretch
``xorxnor_x1_fmax_stretch``  ``fmax_xorxnor_x1.fmax_mhz``       ≥ 500        MHz   —                   10         stretch
===========================  =================================  ===========  ====  ==================  =========  =======

NOT/BUF x2 and x4
~~~~~~~~~~~~~~~~~

``lisca_notbuf_x2`` is sized for 100 fF a rail and ``lisca_notbuf_x4`` for
300 fF a rail. Their Eav limits are C V² at those loads.

======================  ================================  ===========  ====  ==================  =========  ======
Row                     Figure                            Limit        Unit  PC frequency (MHz)  Load (fF)  Kind
======================  ================================  ===========  ====  ==================  =========  ======
``notbuf_x2_ned``       ``energy_notbuf_x2.ned_pct``      ≤ 1.0        %     1, 10, 13.56, 100   100        gating
``notbuf_x2_nsd``       ``energy_notbuf_x2.nsd_pct``      ≤ 0.5        %     1, 10, 13.56, 100   100        gating
``notbuf_x2_eav``       ``energy_notbuf_x2.eav_fj``       ≤ 144        fJ    1, 10, 13.56, 100   100        gating
``notbuf_x2_swing``     ``energy_notbuf_x2.swing_pct``    ≥ 95         %     1, 10, 13.56, 100   100        gating
``notbuf_x2_coupling``  ``energy_notbuf_x2.low_peak_mv``  -100 to 100  mV    1                   100        gating
``notbuf_x2_fmax``      ``fmax_notbuf_x2.fmax_mhz``       ≥ 100        MHz   —                   100        gating
======================  ================================  ===========  ====  ==================  =========  ======

======================  ================================  ===========  ====  ==================  =========  ======
Row                     Figure                            Limit        Unit  PC frequency (MHz)  Load (fF)  Kind
======================  ================================  ===========  ====  ==================  =========  ======
``notbuf_x4_ned``       ``energy_notbuf_x4.ned_pct``      ≤ 1.0        %     1, 10, 13.56, 100   300        gating
``notbuf_x4_nsd``       ``energy_notbuf_x4.nsd_pct``      ≤ 0.5        %     1, 10, 13.56, 100   300        gating
``notbuf_x4_eav``       ``energy_notbuf_x4.eav_fj``       ≤ 432        fJ    1, 10, 13.56, 100   300        gating
``notbuf_x4_swing``     ``energy_notbuf_x4.swing_pct``    ≥ 95         %     1, 10, 13.56, 100   300        gating
``notbuf_x4_coupling``  ``energy_notbuf_x4.low_peak_mv``  -100 to 100  mV    1                   300        gating
``notbuf_x4_fmax``      ``fmax_notbuf_x4.fmax_mhz``       ≥ 100        MHz   —                   300        gating
======================  ================================  ===========  ====  ==================  =========  ======

Two-input spread
~~~~~~~~~~~~~~~~

The spread is taken over the three two-input gates at 10 fF, at each
frequency and corner.

======================  =========================  =====  ====  ==================  =========  =======
Row                     Figure                     Limit  Unit  PC frequency (MHz)  Load (fF)  Kind
======================  =========================  =====  ====  ==================  =========  =======
``spread_2in``          ``spread_2in.spread_pct``  ≤ 2.0  %     1, 10, 13.56, 100   10         gating
``spread_2in_stretch``  ``spread_2in.spread_pct``  ≤ 0.1  %     1, 10, 13.56, 100   10         stretch
======================  =========================  =====  ====  ==================  =========  =======

EE-SPFAL peers
~~~~~~~~~~~~~~

``lisca_eespfal_notbuf_x1`` and ``lisca_eespfal_andnand_x1`` are EE-SPFAL
gates on the same template, measured by the same benches at our NED and
coupling limits. All their rows are stretch rows, printed for comparison. The
seed paper describes EE-SPFAL in its section III but gives the schematic only
as a figure, so the peer netlists are our reading of that description.

===============================  =========================================  ===========  ====  ==================  =========  =======
Row                              Figure                                     Limit        Unit  PC frequency (MHz)  Load (fF)  Kind
===============================  =========================================  ===========  ====  ==================  =========  =======
``eespfal_notbuf_x1_ned``        ``energy_eespfal_notbuf_x1.ned_pct``       ≤ 1.0        %     1, 10, 13.56, 100   10         stretch
``eespfal_notbuf_x1_coupling``   ``energy_eespfal_notbuf_x1.low_peak_mv``   -100 to 100  mV    1                   10         stretch
``eespfal_andnand_x1_ned``       ``energy_eespfal_andnand_x1.ned_pct``      ≤ 1.0        %     1, 10, 13.56, 100   10         stretch
``eespfal_andnand_x1_coupling``  ``energy_eespfal_andnand_x1.low_peak_mv``  -100 to 100  mV    1                   10         stretch
===============================  =========================================  ===========  ====  ==================  =========  =======

Key-XOR block
~~~~~~~~~~~~~

``lisca_keyxor8`` is eight bit slices that compute Q = D ^ K, each an
XOR/XNOR on PC1 followed by NOT/BUF stages on PC2 and PC3. Its energy gates
at 13.56 MHz, and the other frequencies are printed as a stretch row.

=====================  ===============================  =====  =======  ==================  =========  =======
Row                    Figure                           Limit  Unit     PC frequency (MHz)  Load (fF)  Kind
=====================  ===============================  =====  =======  ==================  =========  =======
``keyxor8_function``   ``function_keyxor8.mismatches``  ≤ 0    outputs  13.56, 100          —          gating
``keyxor8_ned``        ``energy_keyxor8.ned_pct``       ≤ 1.0  %        13.56               —          gating
``keyxor8_nsd``        ``energy_keyxor8.nsd_pct``       ≤ 0.5  %        13.56               —          gating
``keyxor8_ned_sweep``  ``energy_keyxor8.ned_pct``       ≤ 1.0  %        1, 10, 100          —          stretch
=====================  ===============================  =====  =======  ==================  =========  =======

Rows of our own
---------------

``signoff/lisca.toml`` adds rows beside the locked ones. They bind like the
others, and none of them eases a locked row.

=================================  ====================================  =======  ====  ==================  =========  ============================
Row                                Figure                                Limit    Unit  PC frequency (MHz)  Load (fF)  Condition
=================================  ====================================  =======  ====  ==================  =========  ============================
``endcap_leak``                    ``endcap_leak.leak_na``               ≤ 1      nA    —                   —          VNW at the corner's supply
``tilearray_leak``                 ``tilearray_leak.leak_na``            ≤ 100    nA    —                   —          VNW at the corner's supply
``notbuf_x1_ned_mismatch``         ``energy_notbuf_x1.ned_pct``          ≤ 1.0    %     1, 13.56            10         each of 20 mismatch samples
``chain_notbuf_x1_ned``            ``chain_notbuf_x1.ned_pct``           ≤ 1.0    %     1, 10, 13.56, 100   10         three extracted stages
``chain_notbuf_x1_nsd``            ``chain_notbuf_x1.nsd_pct``           ≤ 0.5    %     1, 10, 13.56, 100   10         three extracted stages
``chain_notbuf_x1_de``             ``chain_notbuf_x1.de_pct``            -1 to 1  %     1, 13.56            10         mean and 3 sigma, 20 samples
``chain_notbuf_x1_ned_mismatch``   ``chain_notbuf_x1.ned_pct``           ≤ 1.0    %     1, 13.56            10         each of 20 mismatch samples
``andnand_x1_driver_ned``          ``driven_andnand_x1.driver_ned_pct``  ≤ 1.0    %     1, 10, 13.56, 100   10         NOT/BUF drivers on A and B
``andnand_x1_driver_nsd``          ``driven_andnand_x1.driver_nsd_pct``  ≤ 0.5    %     1, 10, 13.56, 100   10         NOT/BUF drivers on A and B
``xorxnor_x1_driver_ned``          ``driven_xorxnor_x1.driver_ned_pct``  ≤ 1.0    %     1, 10, 13.56, 100   10         NOT/BUF drivers on A and B
``xorxnor_x1_driver_nsd``          ``driven_xorxnor_x1.driver_nsd_pct``  ≤ 0.5    %     1, 10, 13.56, 100   10         NOT/BUF drivers on A and B
``xorxnor_x1_chain_ned``           ``driven_xorxnor_x1.ned_pct``         ≤ 1.0    %     1, 10, 13.56, 100   10         drivers and cell together
``xorxnor_x1_chain_nsd``           ``driven_xorxnor_x1.nsd_pct``         ≤ 0.5    %     1, 10, 13.56, 100   10         drivers and cell together
``xorxnor_x1_chain_de``            ``driven_xorxnor_x1.de_pct``          -1 to 1  %     1, 13.56            10         mean and 3 sigma, 20 samples
``xorxnor_x1_chain_ned_mismatch``  ``driven_xorxnor_x1.ned_pct``         ≤ 1.0    %     1, 13.56            10         each of 20 mismatch samples
``keyxor8_routed_ned``             ``energy_keyxor8_routed.ned_pct``     ≤ 1.0    %     13.56               —          routed block, extracted
``keyxor8_routed_nsd``             ``energy_keyxor8_routed.nsd_pct``     ≤ 0.5    %     13.56               —          routed block, extracted
=================================  ====================================  =======  ====  ==================  =========  ============================

The end-cap has no logic, so its bench stands in for the logic check. It
drives VNW from the corner's supply with GND at 0 V and reports the current
that flows into GND. Any short between the well tie and the substrate tie
shows as a large current. The extracted netlist holds no well diode, so an
intact end-cap reads 0 nA, and the row cannot judge the junction's own
leakage.

The tile array (``lisca_tilearray``) has no logic either. It places every
ordered pair of slices side by side and stacked in both orientations, so that
DRC and LVS judge every junction, and its bench does the same as the
end-cap's across all of them with every other pin floating. The bound of
100 nA is ours. In the sign-off run of commit 431949d the array drew
18.4 nA at the slow corner and 0.005 nA at the typical one, while any path
of 12 MOhm or less between VNW and GND would draw more than the bound.

The other rows come from the second review of the architecture.

Mismatch
   Every bench runs on nominal, matched devices, yet a NOT/BUF's high rail
   stops near the threshold of its own PMOS in recovery, and that residue is
   lost in idle. A threshold difference between P1 and P2 therefore makes
   the energy follow the data. ``notbuf_x1_ned_mismatch`` repeats the energy
   bench on 20 fixed-seed samples of the kit's mismatch models at the typical
   corner, and every sample must meet the NED limit.

Driven inputs
   The two-input gates are not mirror images, so the two rails of an input
   pair can carry different capacitance. Their own bench drives the inputs
   from ideal sources and cannot see it, but the NOT/BUF stage that drives
   the pair in a pipeline does. The driven bench puts extracted
   ``lisca_notbuf_x1`` cells on the phase before onto A, A_N, B and B_N and
   holds the drivers' own PC and CS energy to the NED and NSD limits. The
   balance report (``make balance``) lists C(A, X) - C(A_N, X) and
   C(B, X) - C(B_N, X) beside the output pair.

The XOR/XNOR in a pipeline
   Each bit of the key-XOR block starts with an XOR/XNOR behind the stage
   before it, so the same driven bench also judges the drivers and the cell
   together, the way an attacker sees their supply current. The
   ``xorxnor_x1_chain_*`` rows hold that total to the chain's limits,
   nominal at both corners and over 20 mismatch samples at the typical
   corner, as the NOT/BUF chain rows do.

Routed pairs
   OpenROAD routes the two rails of a pair as unrelated nets, so a longer Q
   wire would load the last NOT/BUF more when Q is 1 and give D ^ K away.
   In the routed block, every D, K and Q pair is routed as matched wires with
   matched neighbours, and the block's energy bench runs on the routed
   block's extracted netlist at the same NED and NSD limits.

Comparison with the seed paper
------------------------------

The paper on symmetric charge-sharing adiabatic logic reports its own logic
beside SPGAL (its reference [9]) and EE-SPFAL (its reference [10]) in a
180 nm process at 1.8 V, typical corner, with 10 fF loads and minimum-size
devices (W = 220 nm, L = 180 nm), at 1, 10 and 100 MHz (section V). Its
figures are for another process and supply and are not limits here. They are
set beside our limits for comparison only. The paper defines NED and NSD as
we do (its equations (1) and (2)).

The first table is Table I of that paper. The stored text of the paper is a
text extraction of its tables, and the values are read in the order in which
they appear: SPGAL, EE-SPFAL and the proposed logic at each frequency, each
with Eav, %NED and %NSD. Read this way, the two-input Eav values agree with
Table II except for one value, discussed below, and one that Table II gives
to fewer digits.

+----------+----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+
| Gate     | Figure   | 1 MHz                        | 10 MHz                       | 100 MHz                      | Lisca limit |
+          +          +--------+----------+----------+--------+----------+----------+--------+----------+----------+             +
|          |          | SPGAL  | EE-SPFAL | proposed | SPGAL  | EE-SPFAL | proposed | SPGAL  | EE-SPFAL | proposed |             |
+==========+==========+========+==========+==========+========+==========+==========+========+==========+==========+=============+
| NOT/BUF  | Eav (fJ) | 1.755  | 1.792    | 1.867    | 2.387  | 2.455    | 2.538    | 5.352  | 5.725    | 5.710    | ≤ 14.4      |
+          +----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+
|          | NED (%)  | 1.920  | 0.501    | 0.267    | 0.209  | 0.406    | 0.393    | 0.816  | 0.400    | 0.279    | ≤ 1.0       |
+          +----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+
|          | NSD (%)  | 0.725  | 0.255    | 0.104    | 0.114  | 0.147    | 0.176    | 0.365  | 0.174    | 0.122    | ≤ 0.5       |
+----------+----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+
| AND/NAND | Eav (fJ) | 5.740  | 5.772    | 5.869    | 6.053  | 6.170    | 6.459    | 9.602  | 9.787    | 10.690   | ≤ 14.4      |
+          +----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+
|          | NED (%)  | 9.800  | 6.756    | 0.458    | 7.969  | 6.320    | 0.139    | 7.672  | 6.168    | 0.186    | ≤ 1.0       |
+          +----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+
|          | NSD (%)  | 2.355  | 2.290    | 0.111    | 1.992  | 2.460    | 0.033    | 1.843  | 3.163    | 0.093    | ≤ 0.5       |
+----------+----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+
| OR/NOR   | Eav (fJ) | 4.784  | 5.028    | 5.868    | 5.116  | 5.506    | 6.458    | 8.027  | 8.648    | 10.692   | ≤ 14.4      |
+          +----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+
|          | NED (%)  | 9.457  | 7.961    | 0.509    | 7.094  | 5.938    | 0.123    | 6.668  | 3.913    | 0.187    | ≤ 1.0       |
+          +----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+
|          | NSD (%)  | 4.722  | 3.233    | 0.119    | 3.705  | 2.647    | 0.061    | 1.698  | 1.099    | 0.076    | ≤ 0.5       |
+----------+----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+
| XOR/XNOR | Eav (fJ) | 3.328  | 3.529    | 5.870    | 3.908  | 4.138    | 6.460    | 7.390  | 8.027    | 10.691   | ≤ 14.4      |
+          +----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+
|          | NED (%)  | 1.430  | 0.537    | 0.508    | 0.127  | 0.096    | 0.030    | 0.607  | 0.174    | 0.186    | ≤ 1.0       |
+          +----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+
|          | NSD (%)  | 0.310  | 0.146    | 0.137    | 0.057  | 0.024    | 0.007    | 0.148  | 0.062    | 0.050    | ≤ 0.5       |
+----------+----------+--------+----------+----------+--------+----------+----------+--------+----------+----------+-------------+

The second table is Table II of the same paper, the average energy of the
two-input gates. Eav,gate is the mean over the three gates and σ their
standard deviation. The numbers are copied as the stored text gives them.

=====  ========  =============  ===========  =============  =============  ======
MHz    Logic     AND/NAND (fJ)  OR/NOR (fJ)  XOR/XNOR (fJ)  Eav,gate (fJ)  σ (fJ)
=====  ========  =============  ===========  =============  =============  ======
1      SPGAL     5.740          4.275        3.328          4.617          1.214
1      EE-SPFAL  5.772          5.028        3.529          4.776          1.142
1      proposed  5.869          5.868        5.870          5.869          0.001
10     SPGAL     6.053          5.116        3.908          5.025          1.075
10     EE-SPFAL  6.170          5.506        4.138          5.271          1.036
10     proposed  6.459          6.458        6.460          6.459          0.001
100    SPGAL     9.602          8.027        7.390          8.339          1.138
100    EE-SPFAL  9.787          8.648        8.027          8.820          0.892
100    proposed  10.690         10.69        10.691         10.69          0.001
=====  ========  =============  ===========  =============  =============  ======

Two things matter when Table II is set beside our spread row. Table II gives
4.275 fJ for the SPGAL OR/NOR gate at 1 MHz where Table I gives 4.784 fJ, and
the mean and σ in that row of Table II agree with 4.784 fJ, not with 4.275 fJ.
Also, the σ column agrees, to within the last digit, with a divisor of n - 1
over the three gates, while the paper's equation (3) divides by n. Our spread
is σ over the mean in percent, so the paper's σ must be divided by Eav,gate
before it can be compared with our 2.0%.
