.. ------------------------------------------------------------------------------
.. sizing.rst   device widths of the DCVSL cells
.. ------------------------------------------------------------------------------

==============================
seven_carry DCVSL cell sizing
==============================

1 Design
========

XOR2_DCVSL_1 and the propagate stage of FA_HYB_1 are the DCVSL XOR/XNOR of "Energy-Efficient CMOS Full Adders", Section II.D and Fig. 3b. Two NMOS networks take their sources from the signal lines A, B and BN instead of VSS, and a cross-coupled PMOS load (MPP on P, MPN on PN) restores the high side. FA_HYB_1 is the hybrid full adder of Section III and Fig. 4 of the same paper. Its sum node SN is the transmission-function XNOR of P and CI, its carry node CN is driven by series PMOS and NMOS pairs on A and B and by a transmission gate that passes CIN when P = 1, and static inverters drive S and CO.

The DCVSL stage is ratioed. When the inputs change, the node that must fall is pulled down through one network NMOS into the driver of its source line, while the keeper on that node is still fully on, because the opposite node has not risen yet. The network together with the driver of its source line must win that fight at every corner. Every other device of the two cells sits in a static stage or a transmission gate and is not ratioed.

The widths are limited by the row template to 0.64 um for one NMOS finger and 1.06 um for one PMOS finger, at L = 0.13 um. The cross-coupled load PCell contacts every diffusion column, so its W can be no less than one contact with its Activ enclosure on both sides (0.30 um). A weaker keeper can only be had from a longer L.

2 Chosen widths
===============

The table below lists the devices of the DCVSL stage and of the input inverter that drives its BN line. Both cells use the same widths. The keeper-to-network width ratio is 0.30 / 0.64 = 0.47.

=========================  ============  ======  ======  ==========================================
Devices                    Role          W (um)  L (um)  Note
=========================  ============  ======  ======  ==========================================
MNP1, MNP2, MNN1, MNN2     network       0.64    0.13    widest NMOS finger
MPP, MPN                   keeper        0.30    0.13    narrowest contacted PMOS
MNB                        BN inverter   0.64    0.13    was 0.42, sinks the keeper current of P
MPB                        BN inverter   0.64    0.13    unchanged
=========================  ============  ======  ======  ==========================================

MNB is the only change to the provisional schematics, made in both ``cells/XOR2_DCVSL_1/XOR2_DCVSL_1.cdl`` and ``cells/FA_HYB_1/FA_HYB_1.cdl``. At A = B = 1, P falls through MNP1 into BN, whose pull-down was MNB at 0.42 um, while the other three vectors pull down into A or B, which INV_1 drives with 0.64 um. That vector had the least headroom of every fight, 1.64 at ss and ff (Section 7). With MNB at 0.64 um the four fights give the same level.

The other devices keep the widths of the provisional schematics. They are listed below for reference, and every L is 0.13 um.

=====================================  ================================  ===========  ===========
Devices (NMOS / PMOS)                  Role                              NMOS W (um)  PMOS W (um)
=====================================  ================================  ===========  ===========
MNX, MNXN / MPX, MPXN (XOR2_DCVSL_1)   output inverters                  0.64         1.06
MNS, MNO / MPS, MPO (FA_HYB_1)         output inverters                  0.64         1.06
MNC / MPC (FA_HYB_1)                   CIN inverter                      0.42         0.64
MNS1, MNS2 / MPS1, MPS2 (FA_HYB_1)     sum transmission gates            0.42         0.64
MNT / MPT (FA_HYB_1)                   carry transmission gate           0.42         0.64
MNA, MNBB / MPA, MPBB (FA_HYB_1)       carry series pairs                0.64         1.06
=====================================  ================================  ===========  ===========

3 Bench
=======

The bench is ``seven_carry/sizing.py``. It reads the schematics from the CDL files, takes the corners from ``signoff/seven_carry.limits.toml``, selects the kit's models with ``.lib cornerMOSlv.lib mos_<process>`` and runs every deck through ``seven_carry.spiceinit.run``, which writes the project's own spiceinit into the run folder (one thread, fixed seed). Each cell and corner gets its own folders, ``build/sizing/CELL/CORNER/fight`` and ``build/sizing/CELL/CORNER/transient``. Every input is driven by an INV_1 whose own input ramps in 20 ps, because A, B and CI feed network sources and transmission gates, and every output is loaded with two INV_1.

3.1 Keeper fight
----------------

For each input vector, the node that is low in that vector is solved at DC with the gate of its keeper tied to VSS, which is the state just after the inputs change and before the opposite node has risen. The result is the held level V\ :sub:`low`. The reference is the trip point V\ :sub:`M` of INV_1 (input tied to output) in the same run, since INV_1 has the widths of every output inverter of the two cells. Two figures are derived.

- The margin is (V\ :sub:`M` - V\ :sub:`low`) / VDD.
- The headroom is the factor by which the widths of both keepers can grow before V\ :sub:`low` reaches V\ :sub:`M`. The keepers are scaled by 1.1\ :sup:`k` for k = 0 to 24 (1 to 9.85) with ``alterparam`` and the crossing is interpolated in the logarithm of the scale.

The fight is won with margin when the headroom is at least 2 for every vector at tt, ss and ff. A keeper current of twice the simulated one, whatever its cause, then still leaves the falling node below the trip point of its output inverter.

3.2 Settling, logic and delay
-----------------------------

The transient run walks every ordered pair of input vectors exactly once (13 vectors for XOR2_DCVSL_1, 57 for FA_HYB_1), holding each for 2 ns. At 5 ps before the end of each vector, S, CO, X and XN must lie within 1% of VDD of the rail that the function gives, and P, PN, SN and CN within 5%. The expected levels are S = A ^ B ^ CI, CO = AB + CI(A ^ B), X = A ^ B and XN = !(A ^ B) from ``seven_carry/functions.py``, with P = A ^ B, PN = !P, SN = !S and CN = !CO. The delay of each output edge runs from the last of the switching input pins crossing VDD/2 to the output's last crossing of VDD/2 in the expected direction. Every node must make its last crossing within the first half of the 2 ns, and an expected edge that never comes fails the run.

4 Keeper fight results
======================

The table below gives, for each cell and corner, the fight with the least headroom. At tt, ss and ff every vector of a cell gives the same level, because every network NMOS now pulls into a 0.64 um driver NMOS. The rows of the skew corner sf (slow NMOS, fast PMOS), which is not a sign-off corner, are reported and not judged.

============  =============  ========  =====  ========  =========  ==============  ========
Cell          Corner         VDD (V)   T (C)  Low (mV)  Trip (mV)  Margin (% VDD)  Headroom
============  =============  ========  =====  ========  =========  ==============  ========
XOR2_DCVSL_1  tt             1.20      25     168       611        36.9            2.30
XOR2_DCVSL_1  ss             1.08      125    147       550        37.3            2.14
XOR2_DCVSL_1  ff             1.32      -40    232       674        33.5            2.12
XOR2_DCVSL_1  sf             1.08      125    233       587        32.8            1.71
XOR2_DCVSL_1  sf             1.32      -40    225       703        36.2            1.96
FA_HYB_1      tt             1.20      25     168       611        36.9            2.30
FA_HYB_1      ss             1.08      125    147       550        37.3            2.14
FA_HYB_1      ff             1.32      -40    232       674        33.5            2.12
FA_HYB_1      sf             1.08      125    233       587        32.8            1.71
FA_HYB_1      sf             1.32      -40    225       703        36.2            1.96
============  =============  ========  =====  ========  =========  ==============  ========

The least headroom at a sign-off corner is 2.12, at ff, so the fight is won with the required margin at tt, ss and ff. At sf and 1.08 V, 125 C it falls to 1.71. The network still wins there, with the held level 354 mV below the trip point.

5 Settled levels and logic
==========================

Every visit of every input vector settled to the expected rail at tt, ss and ff, so the logic of both cells is right at each corner. The table below gives the largest distance from the expected rail over all visits.

============  ======  ======  ==========================  ===============================
Cell          Corner  Visits  Outputs, worst (% VDD)      P, PN, SN, CN, worst (% VDD)
============  ======  ======  ==========================  ===============================
XOR2_DCVSL_1  tt      13      0.00                        0.00
XOR2_DCVSL_1  ss      13      0.00                        0.00
XOR2_DCVSL_1  ff      13      0.00                        0.00
FA_HYB_1      tt      57      0.00                        0.01 (CN)
FA_HYB_1      ss      57      0.00                        0.02 (CN)
FA_HYB_1      ff      57      0.00                        0.01 (CN)
============  ======  ======  ==========================  ===============================

The limits are 1% of VDD for the outputs and 5% for the inner nodes.

6 Delay
=======

The table below gives the slowest edge of each output at tt, with the two INV_1 loads of Section 3. The worst delay at tt is 269 ps for FA_HYB_1 (S rising) and 261 ps for XOR2_DCVSL_1 (X falling). Both come from an input change after which the rising DCVSL node is pulled up by its 0.30 um keeper alone.

============  ======  ====  ==========  ==============================
Cell          Output  Edge  Delay (ps)  Transition
============  ======  ====  ==========  ==============================
XOR2_DCVSL_1  X       rise  113         A=1 B=1 to A=0 B=1
XOR2_DCVSL_1  X       fall  261         A=0 B=1 to A=0 B=0
XOR2_DCVSL_1  XN      rise  146         A=0 B=1 to A=0 B=0
XOR2_DCVSL_1  XN      fall  229         A=1 B=1 to A=0 B=1
FA_HYB_1      S       rise  269         A=0 B=1 CI=1 to A=0 B=0 CI=1
FA_HYB_1      S       fall  211         A=0 B=1 CI=0 to A=0 B=0 CI=0
FA_HYB_1      CO      rise  259         A=0 B=0 CI=0 to A=0 B=1 CI=1
FA_HYB_1      CO      fall  231         A=1 B=1 CI=0 to A=0 B=1 CI=0
============  ======  ====  ==========  ==============================

The worst delays at the other corners are 432 ps (XOR2_DCVSL_1) and 445 ps (FA_HYB_1) at ss, and 175 ps and 178 ps at ff.

7 Alternatives
==============

The table below compares the provisional schematics and three other keepers with the chosen widths. Each row is one run of the bench with the options given, and the headroom is the least over all vectors and both cells.

==========================  ===================================  ====  ====  ====  =====  ===========  ===========  =======
Variant                     Options                              tt    ss    ff    sf     XOR2 (ps)    FA (ps)      Verdict
==========================  ===================================  ====  ====  ====  =====  ===========  ===========  =======
provisional (MNB 0.42 um)   ``--width MNB=0.42``                 1.76  1.64  1.64  1.29   258          266          fail
chosen                      none                                 2.30  2.14  2.12  1.71   261          269          pass
keeper L 0.16 um            ``--length MPP=0.16 --length         2.95  2.68  2.81  2.27   276          283          pass
                            MPN=0.16``
keeper W 0.15 um            ``--width MPP=0.15 --width           4.59  4.29  4.25  3.41   252          262          pass
                            MPN=0.15``
keeper W 0.40 um            ``--width MPP=0.40 --width           1.72  1.61  1.59  1.28   278          294          fail
                            MPN=0.40``
==========================  ===================================  ====  ====  ====  =====  ===========  ===========  =======

The columns tt, ss, ff and sf hold the least headroom (sf at 1.08 V and 125 C), and the two delay columns the worst delay at tt. Every variant other than the first keeps MNB at 0.64 um. Among the rows with MNB at 0.64 um and a keeper L of 0.13 um, the keeper width at which the fight reaches the trip point is the same, 0.69 um at tt (2.30 x 0.30 um, 4.59 x 0.15 um and 1.72 x 0.40 um), so the headroom scales with the keeper width as intended.

A keeper of 0.15 um would give the most headroom and the shortest delay, but the cross-coupled load PCell cannot contact it (Section 1). A longer keeper gate adds headroom at the cost of delay, and a wider keeper loses headroom and delay together. The chosen widths are the smallest change that meets the headroom of 2 at tt, ss and ff.

8 Second revision of XOR2_DCVSL_1
=================================

On the comparison bench of ``doc/results/kit_comparison.rst`` the first drawing of XOR2_DCVSL_1 has twice the worst delay of sg13g2_xor2_1 with sg13g2_xnor2_1 at 1.2 V and 52 times at 0.6 V. Its networks take A and BN as the gates of P and A and B as the gates of PN, so at A = 0, B = 1 neither NMOS on P conducts and at A = B = 0 neither NMOS on PN conducts. The node then rises through its 0.30 um keeper alone, and at 0.6 V the falling node stalls against the keeper of the node that has not risen.

The study below runs XOR2_DCVSL_1 as a schematic netlist on the comparison bench, driven by extracted sg13g2_inv_1 drivers with 10 fF on X and XN, beside the extracted kit pair, and runs the keeper fight of Section 3.1 at tt, ss and ff. Besides the drawn cell it tries two topologies in which every input state turns on exactly one NMOS on each of P and PN, so that no node rises through its keeper alone. Under "A selects", an A inverter is added, A and AN select P from BN and B, and they select PN from B and BN. Under "symmetric", A and AN select P from BN and B, while B and BN select PN from A and AN. Both add MNA and MPA, for 14 devices. The kit pair gave 143 ps worst delay and 34.4 fJ mean energy at 1.2 V and 1548 ps worst delay at 0.6 V in the same run.

The points are listed below. Changes are widths W or lengths L in um against the topology's own schematic (``A_SELECTS`` and ``SYMMETRIC`` in ``seven_carry/sizing.py``, the committed CDL for "drawn"). Ratios are to the kit pair, and the headroom columns are tt, ss and ff.

==========================================  =============  ===========  =====  =============  =====  ===========  =====  ================  =======
Point                                       Changes        Worst 1.2 V  Ratio  Energy 1.2 V   Ratio  Worst 0.6 V  Ratio  Headroom          Verdict
                                                           (ps)                (fJ)                  (ps)
==========================================  =============  ===========  =====  =============  =====  ===========  =====  ================  =======
drawn                                       none           261          1.83   35.3           1.03   45661        29.5   2.30 2.14 2.12    pass
drawn, keepers 0.45                         MPP, MPN W     278          1.94   39.1           1.14   655818       424    1.53 1.43 1.42    fail
drawn, buffer PMOS 0.64                     MPX, MPXN W    237          1.66   33.2           0.96   81632        52.7   2.30 2.14 2.12    pass
A selects                                   none           152          1.06   32.2           0.94   2054         1.33   2.30 2.14 2.12    pass
A selects, MPA 0.64                         MPA W          160          1.12   31.8           0.92   2125         1.37   2.30 2.14 2.12    pass
A selects, MNA 0.64                         MNA W          154          1.08   32.5           0.94   2080         1.34   2.30 2.14 2.12    pass
A selects, MNB 0.42                         MNB W          162          1.14   31.9           0.93   2262         1.46   1.76 1.64 1.64    fail
A selects, buffer PMOS 1.06                 MPX, MPXN W    167          1.17   34.0           0.99   2289         1.48   2.30 2.14 2.12    pass
A selects, buffer PMOS 0.50                 MPX, MPXN W    151          1.06   31.6           0.92   1978         1.28   2.30 2.14 2.12    pass
A selects, buffer NMOS 0.90                 MNX, MNXN W    149          1.04   33.6           0.98   2056         1.33   2.30 2.14 2.12    pass
A selects, keepers 0.40                     MPP, MPN W     149          1.04   33.0           0.96   1967         1.27   1.72 1.61 1.59    fail
A selects, keeper L 0.16                    MPP, MPN L     162          1.14   32.3           0.94   2104         1.36   2.95 2.68 2.81    pass
A selects, networks 0.90                    MNP*, MNN* W   157          1.10   34.1           0.99   2141         1.38   2.73 2.54 2.51    pass
A selects, networks 1.28, keepers 0.40      MNP*, MNN*,    162          1.13   37.6           1.09   2180         1.41   2.33 2.17 2.15    pass
                                            MPP, MPN W
symmetric                                   none           159          1.11   32.8           0.96   2103         1.36   2.30 2.14 2.12    pass
symmetric, inverters 0.42                   MNA, MNB W     173          1.21   32.3           0.94   2390         1.54   1.76 1.64 1.64    fail
==========================================  =============  ===========  =====  =============  =====  ===========  =====  ================  =======

The chosen point is "A selects" as written in ``A_SELECTS``: MNA 0.42 and MPA 1.06 um, MNB and MPB 0.64 um, networks 0.64 um, keepers 0.30 by 0.13 um and output buffers 0.64 and 0.64 um. On schematic netlists it reaches 1.06 of the pair's worst delay, 0.94 of its mean energy and 1.33 of its worst delay at 0.6 V, with the headroom of the drawn cell at every corner. The buffers' PMOS are narrowed to 0.64 um because the node that rises through an NMOS reaches only VDD less a threshold before its keeper turns on, and a lower trip point of the buffer meets it earlier. Wider keepers gain a few ps but break the headroom of 2, and a longer keeper, wider networks or a weaker BN inverter cost delay. The symmetric topology is 7 ps slower and needs the wider input inverters for its headroom.

The chosen point is not drawn yet, so the committed cell keeps the first drawing's schematic and layout, and the rows ``compare:XOR2_DCVSL_1:*`` of ``signoff/pending`` hold its figures. Scripts outside the repository placed the 14 devices for the grid router of ``seven_carry/islands.py`` (then ``seven_carry/cellgen.py``, the placer and router of FA_HYB_1), in the "A selects" topology at 14 and 15 sites (three placements, seeds 2 to 15) and in the symmetric topology at 14 to 16 sites (four placements, seeds 2 to 8), each run with 150 passes. No run gave a legal wiring. The selects of the networks alternate along the NMOS activ, and the router left conflicts on their poly in every run, so the cell needs a placement drawn for its crossings rather than a larger search.

9 Limits of these figures
=========================

The figures come from the schematic netlists, so they hold no wiring capacitance. The fight levels do not depend on capacitance, but the delays will grow once the cells are extracted. The headroom assumes a driver with an NMOS of at least 0.64 um on A and B, as INV_1 and every output inverter of the two cells have. A weaker driver sinks less keeper current and lowers the headroom. No mismatch samples were run here. The swing rows planned for sign-off are to run 30 of them at tt.

10 Commands
===========

Every figure above comes from one of the runs below, each made from the worktree root after ``make``. The first gives Sections 4 to 6, the next four give the rows of Section 7, and the last gives Section 8 after ``make compare`` has extracted the kit's cells.

.. code-block:: sh

   build/venv/bin/python -m seven_carry.sizing --jobs 2 --extra-corner sf:1.08:125 --extra-corner sf:1.32:-40
   build/venv/bin/python -m seven_carry.sizing --jobs 2 --extra-corner sf:1.08:125 --extra-corner sf:1.32:-40 --width MNB=0.42 -o build/sizing-drawn
   build/venv/bin/python -m seven_carry.sizing --jobs 2 --extra-corner sf:1.08:125 --extra-corner sf:1.32:-40 --length MPP=0.16 --length MPN=0.16 -o build/sizing-l016
   build/venv/bin/python -m seven_carry.sizing --jobs 2 --extra-corner sf:1.08:125 --extra-corner sf:1.32:-40 --width MPP=0.15 --width MPN=0.15 -o build/sizing-w015
   build/venv/bin/python -m seven_carry.sizing --jobs 2 --extra-corner sf:1.08:125 --extra-corner sf:1.32:-40 --width MPP=0.40 --width MPN=0.40 -o build/sizing-w040
   build/venv/bin/python -m seven_carry.sizing --study --jobs 7

Each run but the last prints its tables, the reason for every failed check, and ``sizing: pass`` or ``sizing: fail`` as its last line, and exits with 1 on a fail. The last prints the table of Section 8, whose verdict column applies the headroom rule, and exits with 0 once every point has run.
