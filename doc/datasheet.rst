enamel-kit datasheet
====================

1. Primitives
-------------

Each primitive is drawn by a Magic Tcl generator inside its own closed guard ring, and each size used by a block is a named variant with its own xschem schematic and symbol. All devices are nfet_01v8_lvt or pfet_01v8_lvt with L of at least 0.35 um.

The outline of every cell is the box from the origin to its far corner, a whole number of 0.46 um steps each way, and every layer lies inside it, implants and wells included. Each generator sets it as the abutment box, which Magic writes on the boundary layer 235/4, and ``make layouts`` fails when cells/outline.py finds a layer outside it. Every variant of cells/variants.tcl is listed below with the area of that outline.

.. list-table::
   :header-rows: 1
   :widths: 34 30 16 20

   * - Variant
     - Use
     - Area (um2)
     - Ports
   * - tgate_wn112_wp112_l0p35_f14
     - input sampling switch
     - 286.1
     - A B EN ENB VDD VSS
   * - tgate_wn128_wp128_l0p35_f16
     - Cf1 output-plate reset switch
     - 313.6
     - A B EN ENB VDD VSS
   * - tgate_wn12_wp12_l0p35_f3
     - CMFB switch
     - 75.5
     - A B EN ENB VDD VSS
   * - tgate_wn2_wp2_l0p35_f1
     - small switch
     - 44.0
     - A B EN ENB VDD VSS
   * - ccpair_p_w48_l0p7_f8_abba
     - OTA input pair
     - 262.4
     - DA DB GA GB S VDD
   * - ccpair_n_w32_l1_f8_abba
     - comparator input pair, OTA second-stage footer
     - 242.7
     - DA DB GA GB S VSS
   * - ccpair_p_w48_l0p35_f8_abba
     - OTA second-stage header
     - 194.7
     - DA DB GA GB S VDD
   * - ccpair_n_w8_l2_f8_abba
     - OTA first-stage loads, diode-connected
     - 224.7
     - DA DB GA GB S VSS
   * - ccpair_n_w7p6_l2_f8_abba
     - OTA first-stage loads, cross-coupled
     - 224.7
     - DA DB GA GB S VSS
   * - ccpair_n_w72_l2_f16_abba
     - OTA second stage
     - 691.3
     - DA DB GA GB S VSS
   * - ccpair_p_w256_l2_f32_abba
     - OTA second-stage loads
     - 1818.1
     - DA DB GA GB S VDD
   * - ccpair_p_w16_l2_f4_abab
     - OTA bias, plain copies of IBIAS
     - 255.8
     - DA DB GA GB S VDD
   * - ccpair_p_w8_l0p5_f4_abab
     - OTA bias, VCMI follower
     - 93.1
     - DA DB GA GB S VDD
   * - ccpair_p_w4_l2_f4_abab
     - OTA bias, VCMI replica
     - 148.5
     - DA DB GA GB S VDD
   * - logic_inv_wn1_wp2_l0p35_f1
     - clock generator, SR latch and DAC logic, OTA reset inverter
     - 42.3
     - A Y VDD VSS
   * - logic_inv_wn4_wp8_l0p35_f4
     - switch driver
     - 63.5
     - A Y VDD VSS
   * - logic_nand2_wn2_wp2_l0p35_f1
     - SR latch, non-overlap and DAC select
     - 52.9
     - A B Y VDD VSS
   * - logic_nor2_wn1_wp4_l0p35_f1
     - non-overlap and DAC select
     - 52.9
     - A B Y VDD VSS
   * - mirror_p_w80_l2_wc80_lc0p5_r1p6x0p2_f20_b20
     - OTA tail (OUT1) and VCMI replica tail (OUT2) from IBIAS
     - 2200.6
     - IN BIAS OUT1 OUT2 VDD
   * - mirror_n_w16_l2_wc16_lc0p5_r0p5x0p5_f8_b6
     - OTA n bias mirror
     - 491.6
     - IN BIAS OUT1 OUT2 VSS
   * - mirror_p_w40_l2_wc40_lc0p5_r1p6_f10_b8
     - earlier OTA tail from IBIAS, in no block
     - 983.9
     - IN BIAS OUT1 VDD
   * - mirror_n_w16_l2_wc32_lc0p5_r1_f8_b6
     - earlier 1:1 sink of the bias tree, in no block
     - 756.9
     - IN BIAS OUT1 VSS
   * - mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25
     - first integrator, Cs1 and Cf1
     - 14809
     - CS1P_T CS1P_B CS1N_T CS1N_B CF1P_T CF1P_B CF1N_T CF1N_B VSS
   * - mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2
     - second integrator, Cf2, Cu2, Cx2 and Cd2
     - 14377
     - GROUP_T GROUP_B for each group in the order of the name, then VSS
   * - mimarray_u6p175_ccp18_ccn18
     - OTA Miller capacitors
     - 6978.6
     - CCP_T CCP_B CCN_T CCN_B VSS
   * - mimarray_u6p175_cmp2_cmn2_crp1_crn1
     - CMFB sense (cm) and refresh (cr) capacitors
     - 2788.0
     - CMP_T CMP_B CMN_T CMN_B CRP_T CRP_B CRN_T CRN_B VSS

The widths are totals per device (tgate, logic), per side of the pair (ccpair) or of the reference branch (mirror), and f is the number of fingers. A mirror has one output for each entry of r, whose ratios are joined by x in the name. The MIM arrays are named by the side u of the unit MIM and the unit count of each group. The areas are the lines ``outline: NAME: ...`` of the outline check of ``make layouts`` on the working tree at commit 81b13a2. The GDS was up to date with the generators, so the check was run alone with the Makefile's klayout command. Every area that the earlier runs gave (``make signoff`` at commits afa06e6, dc57dd8 and ce60d68, and ``make layouts`` at commit 76f2d4a) is repeated to the printed digit. The two earlier mirrors are kept for the figures of section 1.5, although no block uses them now.

A pair is drawn as two rows of fingers. The lower row is the upper one turned by 180 degrees about the cell centre with A and B exchanged, so side B, with every strap, bus and join, is the exact image of side A. Each row holds an ABBA group of each device, so both devices have their centroid at the centre of the cell in both directions. The source bus runs between the rows, the drain buses run above and below them, and the gate and drain joins of side A run on the left and those of side B on the right. Each row ends in a dummy finger with its gate tied to the rail, four in all. The pattern abba therefore needs f to be a multiple of 8 and abab a multiple of 4.

The figures in this section come from the characterisation decks in benches/char, run from build/char with ngspice-45 (for example ``ngspice -b ../../benches/char/tgate_ron.sp``) on 2026-12-23 against the schematic devices with drawn junction areas. They size the primitives only. The blocks that use them are judged by their own benches.

The conditions of the decks are the following. The logic deck runs ff_hot_low, the fastest corner of the crossings, in place of the slow crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Name
     - Models
     - Temperature (C)
     - VDD (V)
   * - tt
     - tt
     - 27
     - 1.2
   * - ss_hot
     - ss
     - 85
     - 1.2
   * - crossing
     - ss
     - -40
     - 1.14
   * - ff_cold
     - ff
     - -40
     - 1.2
   * - ff_hot_low
     - ff
     - 85
     - 1.14

1.1 Transmission-gate switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input sampling switch must charge Cs1 with a time constant of at most 10 ns everywhere, so that a phase of about 94 ns settles to better than 80 dB. It was sized on 1 pF, the first estimate of Cs1, which leaves margin now that the sizing report sets Cs1 at 0.8 pF. The same switch ties the output plate of Cf1 to VCM during reset. The CMFB switch (tgate_wn12_wp12_l0p35_f3) must settle the OTA's refresh capacitors with at least five time constants in a phase of 93 ns at the crossing, which allows 18.6 ns. Mid-rail is the weak point, because at the crossing neither device has much gate drive there.

The figures of both tables come from one run, ``ngspice -b ../../benches/char/tgate_ron.sp`` from build/char on the working tree at commit 76f2d4a with uncommitted changes, which repeats the earlier figures of both tables to the printed digit. The table gives the largest on-resistance over inputs from 0.3 V to 0.9 V (tgate_ron.sp, a 1 mV DC step across each gate).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Wn / Wp (um), fingers
     - tt (kOhm)
     - ss_hot (kOhm)
     - crossing (kOhm)
     - ff_cold (kOhm)
     - input at crossing peak (V)
     - terminal C at tt (fF)
   * - 48 / 48, 8
     - 0.72
     - 0.78
     - 20.0
     - 0.75
     - 0.59
     - 249
   * - 64 / 128, 16
     - 0.33
     - 0.36
     - 10.5
     - 0.35
     - 0.575
     - 463
   * - 96 / 96, 12
     - 0.35
     - 0.38
     - 10.1
     - 0.38
     - 0.59
     - 492
   * - 112 / 112, 14
     - 0.30
     - 0.33
     - 8.64
     - 0.32
     - 0.59
     - 573
   * - 128 / 128, 16
     - 0.27
     - 0.29
     - 7.56
     - 0.28
     - 0.59
     - 654
   * - 12 / 12, 3
     - 2.91
     - 3.16
     - 71.5
     - 3.01
     - 0.585
     - 65.9
   * - 2 / 2, 1
     - 17.5
     - 19.6
     - 412
     - 17.3
     - 0.575
     - 12.3

At the crossing the resistance rises by a factor of about 29 over tt, so the 40 um to 90 um per device first estimated is not enough. Equal widths of 96 um reach 10.1 kOhm, just over the 10 kOhm that 10 ns on 1 pF allows, and 112 um per device is the chosen size at 8.64 kOhm. A wider pfet does not help either. At the same total width, 96 / 96 is about 4 % lower at the crossing than 64 / 128 (10.1 kOhm against 10.5 kOhm), so the widths are kept equal.

As a second measure, the same deck steps each chosen switch by 1 mV into its load and times the rise to 63 % from the middle of the input edge. The step equals that of the DC measure and is small against the thermal voltage of 20 mV at -40 C, so the switch stays linear. The CMFB pair is timed on the voltage across its capacitor, with one switch at each plate and the far switch held at the starting level, and its R x C is the sum of both resistances times the capacitor. The deck has no MIM model, so the refresh capacitor is 93 fF, one unit with high MIM capacitance after extraction. The same deck with its transient step (edge) set to 0.5 mV, run in the same way, moved no time constant by more than 0.3 %. The table gives the time constants at the crossing against the DC resistance times the load.

.. list-table::
   :header-rows: 1
   :widths: 34 20 16 15 15

   * - Switch
     - load
     - step at (V)
     - time constant (ns)
     - R x C (ns)
   * - tgate_wn112_wp112_l0p35_f14
     - 1 pF
     - 0.6
     - 9.67
     - 8.28
   * - tgate_wn112_wp112_l0p35_f14
     - Cs1 = 0.8 pF
     - 0.59
     - 8.45
     - 6.91
   * - tgate_wn112_wp112_l0p35_f14
     - Cf1 = 2.0 pF
     - 0.6
     - 17.9
     - 16.6
   * - tgate_wn12_wp12_l0p35_f3, two in series
     - 93 fF
     - 0.6
     - 13.2
     - 12.0
   * - tgate_wn12_wp12_l0p35_f3, two in series
     - 93 fF
     - 0.585
     - 14.8
     - 13.3
   * - tgate_wn2_wp2_l0p35_f1
     - 100 fF
     - 0.6
     - 33.6
     - 32.7

The difference is the switch's own capacitance on its output side. At tt the DC resistance times the load plus half the terminal capacitance gives 0.375 ns against 0.379 ns measured for the input switch on 1 pF, 0.667 ns against 0.670 ns for it on 2.0 pF, and 1.820 ns against 1.824 ns for the small switch. In the CMFB pair each plate carries half the terminal capacitance of its own switch, so the time constant is twice the resistance times the capacitor plus a quarter of the terminal capacitance, 0.618 ns against 0.620 ns measured at 0.6 V and tt. On the 1 pF of the first estimate the input switch settles with 9.67 ns at 0.6 V, only 3 % under the 10 ns target, so its margin rests on Cs1 of 0.8 pF, where the worst input at the crossing settles with 8.45 ns, 15 % under the target.

The CMFB moves each refresh capacitor between VCM and CMREF in phase 2 and between the OTA output and CMC in phase 1, through a switch at each plate, and all four nodes sit near mid-rail. At the crossing the CMFB switch peaks at 71.5 kOhm at 0.585 V, and the pair settles there with 14.8 ns. That is 6.3 time constants in 93 ns, and 21 % under the 18.6 ns allowed. The figure covers any level of the four nodes from 0.3 V to 0.9 V, because both plates sit where the resistance peaks and the capacitor has the unit's high capacitance.

While RST is high the OTA's output branches are off, so the output-plate switch alone discharges Cf1 towards VCM. It must do so with a time constant of at most 20 ns at the crossing (section 3 of the design review, finding T5, and architecture section 3.2). The input switch gives 17.9 ns on 2.0 pF at 0.6 V, which is 10 % under the limit. An initial error of 0.6 V falls to 1 mV in ln(600) = 6.40 time constants, so RST must stay high for at least 115 ns at the crossing, less than one clock period at 5.12 MHz. This width is conservative, because the resistance is lower away from mid-rail, where the discharge starts. Note that the kit's ss models carry typical MIM capacitance. With high capacitance Cf1 grows to about 2.33 pF (25 units of 93 fF), and a hand estimate from the figures above adds 8.28 kOhm x 0.33 pF = 2.7 ns, which would put the time constant at about 20.6 ns, 3 % over the limit. With its own capacitance scaled by width, the next size, 128 / 128 um in 16 fingers (7.24 kOhm at 0.6 V), would give about 18.2 ns there. The output-plate reset switch of Cf1 is therefore chosen as 128 / 128 um in 16 fingers, so that the limit holds with high capacitance as well, and with it RST must stay high for about 6.40 x 18.2 ns = 117 ns. It is the variant tgate_wn128_wp128_l0p35_f16, which ota_settle uses (section 2.12). There the summing-node switches in series with it turned out to set the discharge at the crossing.

The small switch is too slow for the CMFB at the crossing, where it gives 33.6 ns on 100 fF alone. Its 17.1 kOhm at 0.6 V and tt matters for the reset case of section 2 of the design review: any current that an OTA pushes into it during reset appears as a voltage on Cf2.

1.2 OTA input pair
~~~~~~~~~~~~~~~~~~

OTA 1 runs 8 uA in each input device, and the settling term of the noise budget needs a gm of at least 88 uS at ss_hot. The source of the pair sits at the input common mode VCMI plus VSG, and whatever remains below VDD is the headroom of the tail source. The table gives one pfet at 8 uA with its gate at 0.3 V, its drain at 0.4 V and its body at VDD (pfet_gm.sp). The row marked "body on source" has the body on the source instead, as the OTA ties the n-well of its pair to the tail node. Noise is input-referred and integrated from 10 Hz to 20 kHz, flicker included. The headroom column assumes VCMI at 0.3 V.

The figures come from ``ngspice -b ../../benches/char/pfet_gm.sp`` from build/char on the working tree at commit 81b13a2 with uncommitted changes, in which the deck gained the length of 0.7 um and the row with the body on the source. That run repeats every earlier row to the printed digit.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 19 19

   * - W / L (um)
     - gm at ss_hot (uS)
     - gm/ID at ss_hot (1/V)
     - VSG at crossing (V)
     - tail headroom at crossing (V)
     - noise at ss_hot (uV rms)
   * - 32 / 0.35
     - 116.9
     - 14.6
     - 0.576
     - 0.26
     - 8.35
   * - 48 / 0.35
     - 125.9
     - 15.7
     - 0.571
     - 0.27
     - 7.09
   * - 32 / 0.5
     - 114.3
     - 14.3
     - 0.669
     - 0.17
     - 7.03
   * - 64 / 0.5
     - 127.8
     - 16.0
     - 0.653
     - 0.19
     - 5.39
   * - 48 / 0.7
     - 118.0
     - 14.8
     - 0.702
     - 0.14
     - 5.28
   * - 48 / 0.7, body on source
     - 114.8
     - 14.4
     - 0.670
     - 0.17
     - 5.09
   * - 32 / 1
     - 104.4
     - 13.0
     - 0.742
     - 0.10
     - 5.14

Every size in the table meets the gm target, and 88 uS from the first estimate is conservative. With VCMI fixed at 0.3 V the longer devices lose the headroom that the tail source needs at the crossing (1.14 V - 0.3 V - VSG), and the pair was first sized at 48 / 0.35 um for that reason.

The OTA pair is now 48 / 0.7 um per side in eight fingers (ccpair_p_w48_l0p7_f8_abba). At 0.5 um the pair's output conductance limited the gain of the first stage (section 2.3). VCMI now comes from a replica of the tail and a diode-connected pfet with its n-well on its source (section 2.1), so it follows the VSG of the pair over process, temperature and supply, and the tail keeps its headroom. The larger VSG of the longer device therefore costs no headroom. With its body on the source, as in the OTA, the device has a gm of 115 uS at ss_hot, 124 uS at tt and 145 uS at the crossing, and an input capacitance of 92 fF at ss_hot. Its VSG at the crossing is 32 mV lower than with the body at VDD.

The noise of one device of the OTA pair is 5.09 uV rms, so the pair adds 7.20 uV rms referred to the OTA input, against the 67 uV rms that a 70 dB SNDR at -6 dBFS allows for all noise in band. It is almost all flicker noise. As a hand check, a pure 1/f density of 58.4 nV/sqrt(Hz) at 1 kHz (the deck's spot figure at ss_hot) integrates from 10 Hz to 20 kHz to 58.4 nV x sqrt(1000 x ln 2000) = 5.10 uV rms, against 5.09 uV rms simulated. With the body at VDD the spot figure of 60.8 nV/sqrt(Hz) gives 5.30 uV rms against 5.28 uV rms, and that of 48 / 0.35 um, 82.8 nV/sqrt(Hz), gives 7.2 uV rms against 7.09 uV rms. The loads and the rest of the OTA add to this, which the OTA's own noise run must show. The sizing script keeps 10.1 uV rms, the figure of the 48 / 0.35 um pair in the run before the decks set wnflag (section 1.6), which moves its total by about 0.01 dB, until the OTA's noise run replaces the term. It is therefore conservative for the present pair.

1.3 Comparator input pair
~~~~~~~~~~~~~~~~~~~~~~~~~

The code test leaves the comparator 10 mV at its narrowest decision, so its input pair is sized for a 3 sigma offset well under that. The table gives the spread of the gate-voltage difference of two diode-connected nfets at 10 uA each, from 200 pairs in the _mm model corners with the seed fixed at 20261223 by ``setseed`` (nfet_offset.sp). With 200 pairs each sigma is known to about 5 %.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - W / L (um), fingers
     - sigma at tt (mV)
     - sigma at ss_hot (mV)
     - mean at tt (mV)
     - sigma x sqrt(WL) at tt (mV um)
   * - 8 / 1, 4
     - 2.91
     - 2.83
     - -0.13
     - 8.2
   * - 16 / 1, 4
     - 1.92
     - 1.88
     - -0.12
     - 7.7
   * - 24 / 1, 8
     - 1.49
     - 1.51
     - 0.07
     - 7.3
   * - 32 / 1, 8
     - 1.40
     - 1.20
     - -0.05
     - 7.9
   * - 16 / 0.5, 4
     - 2.78
     - 2.54
     - -0.04
     - 7.9
   * - 24 / 0.5, 8
     - 2.17
     - 2.19
     - 0.16
     - 7.5

The product sigma x sqrt(WL) stays between 7.3 and 8.2 mV um, so the deck follows area scaling as a hand calculation expects. From the 8 / 1 pair it predicts 1.46 mV for 32 / 1, against 1.40 mV drawn from the samples. The comparator pair is 32 / 1 um per side in eight fingers, with a pair sigma of 1.40 mV at tt and 1.20 mV at ss_hot, or 4.2 mV at 3 sigma before the latch adds its share. An earlier run set the seed with ``set rndseed``, which does not reach the draws of the kit's mismatch models in ngspice-45, so its figures changed from run to run. The deck now seeds with ``setseed``, and two runs give the same figures.

Fingers of 1 um by 1 um simulate with mismatch once wnflag is set (section 1.6). Without it, 4 um in four such fingers is binned by its total width, gets a negative Dsub and Pclm, and stops ngspice on the BSIM4 parameter check even at tt. No variant uses that size.

1.4 Symmetry of the matched pairs after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A difference between the two sides of a pair after extraction is a systematic offset that no mismatch run shows. In the comparator's StrongARM latch the input pair discharges its two drain nodes, and a difference of capacitance dC between them moves the decision by about (dC/C)(I/gm) at the input. With I/gm of at most 75 mV, a limit of 1 % of the node capacitance keeps this under 0.75 mV, which is about half the pair sigma of section 1.3 and under a tenth of the narrowest code decision of 10 mV. Every matched net is therefore held to 1 %: its total capacitance, its coupling to every other net against the coupling of its partner to the partner of that net (DA to GA against DB to GB, DA to GB against DB to GA), each in percent of the larger total of the two, and the junction area and perimeter of its devices.

``make symmetry`` extracts each pair with ``signoff extract`` and runs cells/symmetry.tcl on the netlist, and ``make signoff`` fails when a figure is over the limit. The table gives the figures of the run at commit afa06e6. Every coupling of side A equals that of side B to the printed digit, so every difference is 0.00 %. The run of .ci/run at commit 81b13a2 checked the ten ccpair variants of the OTA and the comparator the same way, and every figure of every one is again 0.00 %.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Variant
     - DA, DB total (fF)
     - GA, GB total (fF)
     - drain to own gate (fF)
     - drain to rail (fF)
     - largest difference (%)
   * - ccpair_n_w32_l1_f8_abba
     - 9.643
     - 9.816
     - 2.878
     - 2.671
     - 0.00
   * - ccpair_p_w48_l0p35_f8_abba
     - 12.712
     - 7.144
     - 2.533
     - 2.670
     - 0.00

The earlier one-row drawing of the comparator pair had DA at 0.73 fF to VSS against 2.03 fF for DB, which the check reads as 14.1 % of the drain total (tests/symmetry.test, case symmetry-8). The two rows cost area. The comparator pair grew from 213.6 um2 to 242.7 um2 and the OTA pair from 153.6 um2 to 194.7 um2, each the area of the box that holds every layer.


1.5 Cascode mirrors
~~~~~~~~~~~~~~~~~~~

The mirror is a wide-swing cascode. Each branch has a mirror device from the rail to its node X, gate IN, and a cascode from X to its output, gate BIAS. The reference branch is diode-connected at its output, so the reference current forced into IN sets every mirror gate, and the bias current forced into BIAS flows through a stack of b cascode fingers in series, gates and top drain at BIAS. At 1.2 V a plain cascode mirror, whose output needs a gate-source voltage and a saturation voltage above the rail, leaves too little swing for the OTA tail and the bias tree. The stack sets the cascode gate one mirror saturation voltage and a margin above the plain diode level instead, so an output needs only the two saturation voltages. The stack is drawn from the cascode's own fingers, so its gate voltage follows the cascode's threshold over the corners. Its bias current must come from the mirror of the other type in the bias tree, whose start-up is for the bias cell to prove.

The generator takes the type, the width and length of the mirror device (w, l) and of the cascode (wc, lc), each as the total of the reference branch in f fingers, the output ratios r and the stack length b. Each output has r f fingers of the same size, in units of two fingers sharing their drain X. The mirror row is a palindrome of units, so every branch has its centroid at the row centre, with a dummy finger at each end. Over each unit sits its cascode island, X, gate, output, gate, X, with a dummy island at each end and the stack beyond the right one. A ratio of exactly 1 makes the output the image of the reference, and the cell is then drawn in two halves, the lower being the upper turned by 180 degrees with the reference and that output exchanged, as in the pair. Otherwise the cell is one row. A ratio that is not a whole number of units, two branches that each need the middle unit, or a cascode less than 0.295 um shorter than the mirror device (its island must fit the unit) is refused.

The four variants are given below, with the currents for which they were sized. The p mirrors source their outputs and the n mirrors sink theirs. In the OTA the reference of the tail mirror is IBIAS, and its BIAS stack is sunk by OUT1 of the n bias mirror. The reference and the BIAS stack of the n bias mirror are fed by plain pfet copies of IBIAS (section 2.1).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Variant
     - reference (uA)
     - outputs (uA)
     - into BIAS (uA)
     - drawn as
   * - mirror_p_w40_l2_wc40_lc0p5_r1p6_f10_b8
     - 10 (IBIAS)
     - 16
     - 2
     - one row
   * - mirror_n_w16_l2_wc32_lc0p5_r1_f8_b6
     - 10
     - 10
     - 4 (two stacks)
     - two halves
   * - mirror_p_w80_l2_wc80_lc0p5_r1p6x0p2_f20_b20
     - 10 (IBIAS)
     - 16 (tail), 2 (VCMI replica)
     - 1
     - one row
   * - mirror_n_w16_l2_wc16_lc0p5_r0p5x0p5_f8_b6
     - 2
     - 1 (tail mirror's BIAS), 1 (VCMI replica)
     - 2
     - one row

The mirror devices are 2 um long for output resistance and matching, and as wide as the area allows for a low saturation voltage. The p mirror's 1.6 needs units of 5 and 8, so its reference has ten fingers of 4 um, and the 1:1 n mirror has eight fingers of 2 um. The OTA's tail mirror has twenty fingers of 4 um in its reference, at half the current density of the first p mirror, with 32 fingers for the tail and 4 for the replica. Its stack of twenty fingers is fed with 1 uA. The n bias mirror has eight fingers of 2 um at a fifth of the current density of the 1:1 n mirror, and four fingers in each output. The cascodes are 0.5 um long.

The X nodes of the n mirror are images of each other, which ``signoff extract`` and cells/symmetry.tcl show (``tclsh cells/symmetry.tcl --pairs "xr xout1 IN OUT1"`` on the extracted netlist, at commit dc57dd8). The X nodes total 18.186 fF and 18.171 fF (0.08 %), their couplings to BIAS differ by 0.20 % and to VSS by 0.09 %, and their junctions are equal. Their couplings to IN and OUT1 differ by 2.1 fF each way, because every mirror gate sits on IN, and IN totals 34.2 fF against 14.3 fF for OUT1 for the same reason. Neither difference comes from the drawing, and neither moves a DC copy. The other mirrors have no output of ratio 1, and so no image pair and no such figure.

The figures of the tables below come from one run of mirror.sp, ``make simnetlists``, then ``ngspice -b ../../benches/char/mirror.sp`` from build/char on the working tree at commit 81b13a2 with uncommitted changes, 53 minutes on one core. In that run the deck takes the two new variants and a second output. Every output is held at 0.6 V by a source, and an output is swept while the others stay there. The compliance is the unbroken output range around 0.6 V in which the copy stays within 1 % of its value there, and the headroom is its distance from the rail that feeds the output. The run repeats every earlier figure of the first two mirrors in these two tables to the printed digit. Where two values are given they are those of OUT1 and OUT2. The two outputs of each new mirror have the same 1 % range.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 16 12 14

   * - Variant
     - Condition
     - copy ratio
     - 1 % range (V)
     - headroom (V)
     - Rout (MOhm)
   * - mirror_p_w40_l2_wc40_lc0p5_r1p6_f10_b8
     - tt
     - 1.6006
     - 0 to 0.839
     - 0.361
     - 2.76
   * -
     - ss_hot
     - 1.6019
     - 0 to 0.831
     - 0.369
     - 3.11
   * -
     - crossing
     - 1.5923
     - 0.123 to 0.812
     - 0.328
     - 2.16
   * -
     - ff_cold
     - 1.5983
     - 0.104 to 0.840
     - 0.360
     - 2.29
   * - mirror_n_w16_l2_wc32_lc0p5_r1_f8_b6
     - tt
     - 1.0013
     - 0.288 to 1.060
     - 0.288
     - 3.91
   * -
     - ss_hot
     - 1.0014
     - 0.275 to 1.123
     - 0.275
     - 4.36
   * -
     - crossing
     - 0.9997
     - 0.297 to 1.028
     - 0.297
     - 3.67
   * -
     - ff_cold
     - 1.0010
     - 0.314 to 0.994
     - 0.314
     - 3.40
   * - mirror_p_w80_l2_wc80_lc0p5_r1p6x0p2_f20_b20
     - tt
     - 1.6017 / 0.2002
     - 0 to 0.868
     - 0.332
     - 5.25 / 42.0
   * -
     - ss_hot
     - 1.6027 / 0.1995
     - 0 to 0.851
     - 0.349
     - 5.67 / 45.5
   * -
     - crossing
     - 1.5968 / 0.1986
     - 0 to 0.845
     - 0.295
     - 3.94 / 31.7
   * -
     - ff_cold
     - 1.6002 / 0.2010
     - 0 to 0.889
     - 0.311
     - 4.48 / 35.7
   * - mirror_n_w16_l2_wc16_lc0p5_r0p5x0p5_f8_b6
     - tt
     - 0.5003 / 0.5003
     - 0.184 to 1.2
     - 0.184
     - 246 / 246
   * -
     - ss_hot
     - 0.4986 / 0.4986
     - 0.208 to 1.2
     - 0.208
     - 289 / 289
   * -
     - crossing
     - 0.4980 / 0.4980
     - 0.164 to 1.14
     - 0.164
     - 205 / 205
   * -
     - ff_cold
     - 0.5025 / 0.5025
     - 0.159 to 1.2
     - 0.159
     - 190 / 190

The bias level and the margin of the mirror devices over their saturation voltage at 0.6 V are given below. The output device of OUT2 is within 0.2 mV of that of OUT1 in both new mirrors, so the table gives OUT1.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 19 19

   * - Variant
     - Condition
     - V(BIAS) (V)
     - VDS - vdsat, reference (mV)
     - VDS - vdsat, output (mV)
   * - mirror_p_w40_l2_wc40_lc0p5_r1p6_f10_b8
     - tt
     - 0.477
     - 106
     - 106
   * -
     - ss_hot
     - 0.467
     - 113
     - 115
   * -
     - crossing
     - 0.238
     - 106
     - 97
   * -
     - ff_cold
     - 0.473
     - 95
     - 94
   * - mirror_n_w16_l2_wc32_lc0p5_r1_f8_b6
     - tt
     - 0.615
     - 5.9
     - 6.5
   * -
     - ss_hot
     - 0.620
     - 3.9
     - 4.6
   * -
     - crossing
     - 0.672
     - 11.5
     - 11.4
   * -
     - ff_cold
     - 0.619
     - 10.0
     - 10.4
   * - mirror_p_w80_l2_wc80_lc0p5_r1p6x0p2_f20_b20
     - tt
     - 0.434
     - 207
     - 212
   * -
     - ss_hot
     - 0.420
     - 220
     - 228
   * -
     - crossing
     - 0.201
     - 193
     - 185
   * -
     - ff_cold
     - 0.434
     - 187
     - 189
   * - mirror_n_w16_l2_wc16_lc0p5_r0p5x0p5_f8_b6
     - tt
     - 0.678
     - 130
     - 132
   * -
     - ss_hot
     - 0.693
     - 148
     - 150
   * -
     - crossing
     - 0.729
     - 119
     - 119
   * -
     - ff_cold
     - 0.670
     - 112
     - 114

At tt every copy ratio is within 0.13 % of its drawn width ratio, and every output resistance is within 10 % of the hand value (gm + gmbs) / (gds gds) of the output cascode and mirror device at their operating point. The hand values are 2.56 MOhm against 2.76 MOhm for the first p mirror, 3.55 MOhm against 3.91 MOhm for the 1:1 n mirror, 4.90 MOhm and 39.2 MOhm against 5.25 MOhm and 42.0 MOhm for the tail and the replica of the OTA's tail mirror, and 240 MOhm against 246 MOhm for each output of the n bias mirror. With ideal sources forcing the currents, a plain operating point at -40 C puts IN of the p mirror below -200 V in every process corner, so the deck raises every current from zero in a DC sweep and stops if IN, BIAS or an X node leaves the rails.

The 1:1 n mirror's devices sit only 4 mV to 12 mV above their saturation voltage at 0.6 V, which the stack of six leaves, while the first p mirror keeps about 0.1 V. At their lower current densities the two new mirrors keep 0.11 V to 0.23 V. The first p mirror needs 0.33 V to 0.37 V from VDD for a 1 % copy, more than the 0.27 V that a pair of 48 / 0.35 um leaves the tail at the crossing with VCMI at 0.3 V (section 1.2). The OTA's tail mirror needs 0.30 V to 0.35 V, and its VCMI replica keeps the tail under the 1 % point at every corner (section 2.5). The OTA's headroom bench places the tail's 1 % point 8 mV to 12 mV lower than this deck at the same conditions (0.858 V against 0.868 V at tt, section 2.5). The bench refers the copy to its current at 0.5 V, where the output resistance of 5.25 MOhm adds about 0.12 % to the 16 uA, and the deck refers it to 0.6 V.

In the OTA, OUT1 of the n bias mirror holds the tail mirror's BIAS, 0.201 V at the crossing, which is 37 mV above its 1 % range. OUT2 sits at VCMI, 0.09 V at the ss, -40 C, 1.14 V crossing (section 2.5), which is below the 1 % range of 0.164 V to 1.14 V, so at that corner the replica sink carries less than its nominal 1 uA.

The spread of the copy ratio is taken from 200 copies of each variant in the tt_mm corner with the seed fixed at 20261223 by ``setseed``, every device drawing its own mismatch. The Pelgrom estimate is gm/ID of the mirror device times sigma(dVT) = A / sqrt(2) x sqrt(1/(WL)ref + 1/(WL)out), where A is a pair figure sigma x sqrt(WL). For the n mirrors A is the 7.3 mV um to 8.2 mV um of section 1.3. The datasheet has no pfet figure, so the deck also draws 200 pairs of diode-connected pfets of 8 / 2 um in two fingers, the p mirrors' unit, at each p mirror's unit current. At 2 uA they give a sigma of 3.26 mV (mean 0.42 mV), or 13.0 mV um, and at 1 uA, the unit current of the OTA's tail mirror, 3.44 mV (mean 0.29 mV), or 13.7 mV um. Only the mirror devices count, because an error at a cascode reaches the output divided by the cascode's intrinsic gain. The table gives the figures of the same run.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 14 18

   * - Variant
     - mean ratio
     - sigma (%)
     - gm/ID (1/V)
     - Pelgrom estimate (%)
   * - mirror_p_w40_l2_wc40_lc0p5_r1p6_f10_b8
     - 1.6020
     - 1.23
     - 10.5
     - 1.38
   * - mirror_n_w16_l2_wc32_lc0p5_r1_f8_b6
     - 1.0021
     - 1.76
     - 14.4
     - 1.85 to 2.08
   * - mirror_p_w80_l2_wc80_lc0p5_r1p6x0p2_f20_b20, OUT1
     - 1.6011
     - 1.16
     - 13.0
     - 1.28
   * - mirror_p_w80_l2_wc80_lc0p5_r1p6x0p2_f20_b20, OUT2
     - 0.1996
     - 2.28
     - 13.0
     - 2.45
   * - mirror_n_w16_l2_wc16_lc0p5_r0p5x0p5_f8_b6, OUT1
     - 0.5020
     - 3.77
     - 22.0
     - 3.47 to 3.90
   * - mirror_n_w16_l2_wc16_lc0p5_r0p5x0p5_f8_b6, OUT2
     - 0.5002
     - 3.72
     - 22.0
     - 3.47 to 3.90

The Monte Carlo figures of the first two mirrors moved in this run, from a mean of 1.6017 and a sigma of 1.26 % for the p mirror and 1.0009 and 1.85 % for the n mirror. The pfet pairs at 1 uA now take their draws from the seeded sequence ahead of the copies, so the copies draw other samples. The moves are within the 5 % to which a sigma of 200 copies is known. Every spread lies within 11 % of its estimate, the p mirrors 7 % to 11 % under it.

1.6 Logic gates
~~~~~~~~~~~~~~~

A logic gate is drawn with its nfets in a substrate ring in the lower part of the cell and its pfets in an n-well ring above it. The rings and rows stand at the same heights in every variant, so every logic cell is 11.50 um tall and gates abut side by side, and ``logic::row`` draws several gates between one pair of rings. This height holds fingers up to 2.0 um for the nfets and 4.0 um for the pfets. Inputs A and B enter at the bottom edge and Y leaves at the top edge, on metal2, because the left and right edges are where gates abut. The series devices of a NAND2 or NOR2 share one internal node X, joined on metal2 across the fingers.

The table gives the figures of logic.sp (``make simnetlists``, then ``ngspice -b ../../benches/char/logic.sp`` from build/char, at commit dc57dd8), before extraction. The drawn cells, with their own wiring, are slower, the small inverter most. Each gate under test is driven by a copy of itself that drives three more copies, and it drives four copies of itself, so both its edges are fan-out-of-four edges. The other input of the NAND2 is held at VDD and that of the NOR2 at VSS, and delays are from input A, 50 % to 50 %. The threshold is the input at which the output of an unloaded gate equals its input. The energy is half the charge drawn through the supply pin of the gate under test over one cycle, times VDD, less its leakage over that time. It holds the gate's own drain charge, the input charge of its four loads with their Miller charge, and the crowbar charge, but not the charge that its driver puts into its input. Leakage is the mean supply current of a gate with its input low and with it high.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 10 8

   * - Variant
     - Condition
     - rise (ps)
     - fall (ps)
     - threshold (V)
     - energy (fJ)
     - E / VDD2 (fF)
     - leakage (nA)
   * - logic_inv_wn1_wp2_l0p35_f1
     - tt
     - 280
     - 290
     - 0.679
     - 21.4
     - 14.9
     - 2.95
   * -
     - ss_hot
     - 343
     - 357
     - 0.681
     - 21.4
     - 14.9
     - 5.27
   * -
     - ff_cold
     - 223
     - 226
     - 0.677
     - 21.2
     - 14.7
     - 0.629
   * -
     - ff_hot_low
     - 259
     - 350
     - 0.681
     - 21.8
     - 16.7
     - 231
   * - logic_inv_wn4_wp8_l0p35_f4
     - tt
     - 276
     - 285
     - 0.679
     - 84.1
     - 58.4
     - 11.8
   * -
     - ss_hot
     - 334
     - 348
     - 0.679
     - 84.2
     - 58.5
     - 23.4
   * -
     - ff_cold
     - 221
     - 224
     - 0.678
     - 83.2
     - 57.8
     - 2.13
   * -
     - ff_hot_low
     - 257
     - 348
     - 0.683
     - 85.4
     - 65.7
     - 861
   * - logic_nand2_wn2_wp2_l0p35_f1
     - tt
     - 369
     - 387
     - 0.648
     - 30.8
     - 21.4
     - 5.90
   * -
     - ss_hot
     - 452
     - 473
     - 0.649
     - 30.9
     - 21.4
     - 10.5
   * -
     - ff_cold
     - 290
     - 304
     - 0.647
     - 30.4
     - 21.1
     - 1.26
   * -
     - ff_hot_low
     - 343
     - 458
     - 0.652
     - 30.6
     - 23.5
     - 463
   * - logic_nor2_wn1_wp4_l0p35_f1
     - tt
     - 484
     - 509
     - 0.707
     - 41.2
     - 28.6
     - 2.46
   * -
     - ss_hot
     - 582
     - 638
     - 0.712
     - 41.4
     - 28.8
     - 5.40
   * -
     - ff_cold
     - 392
     - 388
     - 0.701
     - 40.4
     - 28.1
     - 0.365
   * -
     - ff_hot_low
     - 426
     - 638
     - 0.724
     - 42.8
     - 32.9
     - 281

A gate that switches once each way per clock draws twice its energy per clock, so the small inverter at fan-out four takes 43 fJ, or 0.18 uA at 5.12 MHz. The 30 uA of the current budget for the clock generator, the switch drivers and the DAC logic (architecture section 4.2, about 4.5 pF switched per clock) is therefore spent mostly on the gates of the switches, and little on the logic itself. Leakage is negligible at the three signed-off corners but reaches 0.23 uA to 0.86 uA a gate at ff_hot_low, so a hundred gates there would draw about as much as that budget line. The clock generator must count it at that crossing.

As a hand check, the fan-out-of-four delay of an inverter is estimated as C VDD / Ion, with Ion the drain current at VGS = VDS = VDD and C the input capacitance of four loads plus the gate's own drain junctions, both read by the deck at tt. The table compares it with the simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Variant
     - Ion nfet (uA)
     - Ion pfet (uA)
     - C (fF)
     - rise, hand (ps)
     - rise (ps)
     - fall, hand (ps)
     - fall (ps)
   * - logic_inv_wn1_wp2_l0p35_f1
     - 122.3
     - 120.7
     - 21.8
     - 217
     - 280
     - 214
     - 290
   * - logic_inv_wn4_wp8_l0p35_f4
     - 489.4
     - 482.7
     - 84.9
     - 211
     - 276
     - 208
     - 285

The estimate is 23 % to 27 % under the simulation. Part of the gap is the Miller charge that C leaves out (twice E / VDD2 is 29.8 fF against 21.8 fF), and the estimate also takes a step at the input, where the deck drives a fan-out-of-four edge. The pfet is drawn twice as wide as the nfet, so the two on-currents and the rise and fall delays are almost equal and the threshold sits near 0.68 V.

Every deck sets the ngspice option wnflag, so that each device is binned by its finger width, as the kit's models are made. Without it ngspice bins a device by its total width, and the four-finger inverter (4 um in four fingers) stops on the BSIM4 parameter check at tt. The figures of sections 1.1 to 1.3 were re-run with it at commit 2ab1ad6. They moved by at most 6.4 % (the noise of the 32 / 1 pfet), devices with fingers of 7 um or more and single fingers did not move, the mismatch draws stayed the same, and no size chosen there changed.

1.7 MIM capacitor arrays
~~~~~~~~~~~~~~~~~~~~~~~~

Every capacitor of the integrators, of the OTA's compensation and of the CMFB is built from one unit, a cap_mim_m3_1 of 6.175 um by 6.175 um. The kit's models give it 80.01 fF at tt (2.0 fF/um2 on the side grown by 0.15 um), 91.9 fF with the high capacitance of ss_hot and 69.1 fF with the low capacitance of ff_cold. The generator takes the unit side and the groups with their unit counts, and draws each unit with its own metal3 bottom plate, 0.14 um round the MIM. The top plate is reached through a square of MIM contacts of 1.6 um in the middle of the unit, under a metal4 cover of 1.72 um. A wider cover would add nothing physical, because the top plate lies between the cover and the bottom plate, but Magic extracts the metal4 over metal3 under it as a capacitance across the unit. With a cover over the whole MIM that came to 3.5 fF a unit, and with the small cover it is 1.04 fF.

Units are placed in pairs that lie opposite each other about the centre of the array, nearest pairs first. Each group of even count therefore has its centroid exactly at the centre. Two groups of odd count share the innermost pair, one unit each, so their centroids lie equally far on either side (a last odd group shares its pair with a dummy). The other pairs go one at a time to the group that lags most behind its share of the pairs, so that every group spreads from the centre to the edge. Spare pairs stay dummies on the outside, and a full ring of dummy units surrounds the array. Each dummy has both plates on VSS. The rows and columns are chosen for the fewest units drawn, dummies included, and then for the squarest array.

Bottom plates and top plates are routed apart, so that no plate of a group meets the other plate of the same group outside its units. Each unit drops a metal3 tab from its bottom plate to its group's metal1 bus below the row, and a metal4 stub from its cover to its group's metal3 track left of the column. Every unit of a group therefore has the same tab and stub. The tracks of a column run between two VSS guard tracks, every metal3 that is not a unit's own plate keeps the 1.34 um of rule capm.11 from the MIM, and one metal2 plane on VSS lies under all plates and over all buses. A bus reaches its tab through a hole in the plane, each track ends where its group's last unit in that column is, and each bus where its last unit in that row is. Bottom plates leave on metal2 at the left edge and top plates at the right edge, and the plane and the substrate ring are tied to VSS.

The placement maps below are written by the generator into the build log (``make layouts``, lines ``build: NAME: map``), here from the run on the working tree at commit 76f2d4a with uncommitted changes. The top row is printed first and D is a dummy.

First integrator, 70 units in 10 rows of 7, 108 units drawn:

.. code-block:: text

   A cs1p, B cs1n, C cf1p, E cf1n, D dummy
   D D D D D D D D D
   D E B E E C E C D
   D C A C A B E A D
   D C E B E E C B D
   D C C C A B A E D
   D E C E E C E C D
   D C E C C E C E D
   D E A B A C C C D
   D B C E E B E C D
   D A E B A C A C D
   D C E C E E B E D
   D D D D D D D D D

Second integrator, 38 units in 8 rows of 5 with one spare pair, 70 units drawn:

.. code-block:: text

   A cf2p, B cf2n, C cu2p, E cu2n, F cx2p, G cx2n, H cd2p, I cd2n, D dummy
   D D D D D D D
   D D A C E B D
   D B I G H A D
   D B A C E A D
   D F B E A B D
   D B A C B F D
   D A E C A B D
   D A H G I B D
   D B E C A D D
   D D D D D D D

OTA Miller capacitors, 36 units in 6 rows of 6, 64 units drawn:

.. code-block:: text

   A ccp, B ccn, D dummy
   D D D D D D D D
   D B B B A A A D
   D B B B A A A D
   D B B B A A A D
   D A A A B B B D
   D A A A B B B D
   D A A A B B B D
   D D D D D D D D

CMFB sense and refresh capacitors, 6 units in 3 rows of 2, 20 units drawn:

.. code-block:: text

   A cmp, B cmn, C crp, E crn, D dummy
   D D D D
   D B A D
   D C E D
   D A B D
   D D D D

Cs1, Cf2, Cc, Cm and every other group of even count have their centroid at the centre. Cf1p and Cf1n lie 0.02 of a row pitch below and above it, Cu2p and Cu2n 0.10 of a row pitch. The single units crp and crn share the middle row of the CMFB array, so they lie half a column pitch left and right of the centre. In the Miller array each pair has a mirror image about the vertical centre line at the same distance, and ccp, which is listed first, takes the first of each two. Each half of Cc therefore fills two opposite quadrants of 3 by 3 units, with its centroid still at the centre.

The Miller array holds 18 units a side for the OTA's compensation, 1.46 pF at tt after extraction (table below). The CMFB array holds 2 units a side for the sense capacitors and 1 unit a side for the refresh capacitors.

The unit pitch depends on the number of groups, because each channel holds a track or bus for each. The areas are those of the outline check of ``make layouts`` on the working tree at commit 76f2d4a with uncommitted changes, and the two integrator arrays have the same areas in ``make signoff`` at commit ce60d68.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 18 18

   * - Variant
     - Units
     - Drawn
     - Pitch (um)
     - Area (um2)
   * - mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25
     - 70
     - 108
     - 12.415 x 10.955
     - 14809
   * - mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2
     - 38
     - 70
     - 14.975 x 13.595
     - 14377
   * - mimarray_u6p175_ccp18_ccn18
     - 36
     - 64
     - 11.135 x 9.635
     - 6978.6
   * - mimarray_u6p175_cmp2_cmn2_crp1_crn1
     - 6
     - 20
     - 12.415 x 10.955
     - 2788.0

With one Miller array and one CMFB array for each of the two OTAs, the modulator holds 346 units (192 active, 154 dummies) on 48,719 um2, 61 % of the 80,000 um2 limit. The drawn pitch is 107 um2 to 204 um2 a unit, against 86 um2 at the 7.8 um by 11 um pitch of the first area estimate (section 1 of the design review, finding R11), because of the guard tracks, the channels of one track and one bus a group, and the keep-out of capm.11 on both sides of each channel. Architecture section 4.3 still counts the earlier arrays (238 units on 39,464 um2) and allows 32 active units an OTA for the compensation and CMFB capacitors, where the drawn arrays hold 42.

The bench benches/mim_caps.sp runs under ``signoff run`` on the extracted netlists at the three corners. It drives one plate net at a time with 1 V AC at 1 MHz, every other net at AC ground. The current into the group's other plate gives its capacitance, and what the driven plate sends anywhere else is its parasitic to ground (VSS, the shield and every other plate). The table gives the figures of ``signoff run signoff/enamel.toml --only spec`` on the working tree at commit 76f2d4a with uncommitted changes (build/signoff/enamel/spec/mim_caps/CORNER/run.log). Every integrator row is the same as in ``signoff run signoff/enamel.toml`` at commit ce60d68. The extraction gives the same parasitics at every corner, so they are given once.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Group
     - tt (fF)
     - ss_hot (fF)
     - ff_cold (fF)
     - top plate (fF)
     - bottom plate (fF)
   * - cs1p
     - 810.48
     - 929.49
     - 701.24
     - 138.7
     - 161.3
   * - cs1n
     - 810.48
     - 929.50
     - 701.24
     - 150.5
     - 220.2
   * - cf1p
     - 2026.26
     - 2323.79
     - 1753.15
     - 222.7
     - 384.5
   * - cf1n
     - 2026.25
     - 2323.79
     - 1753.15
     - 241.3
     - 369.1
   * - cf2p
     - 810.48
     - 929.49
     - 701.24
     - 113.7
     - 197.3
   * - cf2n
     - 810.48
     - 929.50
     - 701.24
     - 106.3
     - 207.3
   * - cu2p
     - 405.24
     - 464.75
     - 350.62
     - 41.3
     - 130.1
   * - cu2n
     - 405.24
     - 464.75
     - 350.62
     - 71.4
     - 127.4
   * - cx2p
     - 162.10
     - 185.90
     - 140.25
     - 44.0
     - 58.2
   * - cx2n
     - 162.10
     - 185.90
     - 140.25
     - 35.2
     - 66.6
   * - cd2p
     - 162.10
     - 185.90
     - 140.25
     - 47.9
     - 69.5
   * - cd2n
     - 162.10
     - 185.90
     - 140.25
     - 49.8
     - 63.5
   * - ccp
     - 1459.04
     - 1673.26
     - 1262.40
     - 103.5
     - 203.7
   * - ccn
     - 1459.07
     - 1673.29
     - 1262.43
     - 103.3
     - 206.2
   * - cmp
     - 162.10
     - 185.90
     - 140.25
     - 21.7
     - 32.8
   * - cmn
     - 162.10
     - 185.90
     - 140.25
     - 22.0
     - 34.1
   * - crp
     - 81.05
     - 92.95
     - 70.12
     - 14.0
     - 18.0
   * - crn
     - 81.05
     - 92.95
     - 70.12
     - 11.7
     - 19.7

A unit after extraction is 81.05 fF at tt, 92.95 fF at ss_hot and 70.13 fF at ff_cold. As a hand check, the kit's area and perimeter coefficients for cap_mim_m3_1 at typical capacitance (2.00 fF/um2 and 0.19 fF/um) give 2.00 x 6.175 x 6.175 + 0.19 x 4 x 6.175 = 80.95 fF. The difference from the simulated 81.05 fF is 0.1 %, and from the model's own 80.01 fF it is the 1.04 fF of the cover that Magic extracts.

The ratios are held by the project's own rows mim_a1p to mim_d2n of signoff/enamel.toml, each an error of at most 0.1 % against the drawn unit counts at every corner. The kit's MIM mismatch (a unit sigma of 0.074 %) gives a random sigma of 0.028 % for a1 and 0.058 % for Cx2/Cf2 and Cd2/Cf2, so the routing is held to an error of that order. The table gives the errors of the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Ratio
     - tt (%)
     - ss_hot (%)
     - ff_cold (%)
   * - a1 = Cs1/Cf1, p / n
     - -0.0030 / -0.0024
     - -0.0026 / -0.0021
     - -0.0034 / -0.0027
   * - Cu2/Cf2, p / n
     - 0.0010 / 0.0006
     - 0.0009 / 0.0006
     - 0.0012 / 0.0007
   * - Cx2/Cf2, p / n
     - 0.0015 / 0.0011
     - 0.0013 / 0.0010
     - 0.0018 / 0.0013
   * - Cd2/Cf2, p / n
     - 0.0019 / 0.0012
     - 0.0017 / 0.0011
     - 0.0022 / 0.0014

The routing leaves a1 at 0.39999 in both halves, 0.003 % under the drawn 0.4, which is a tenth of its random sigma and moves no figure of the loop. The two halves of Cs1, Cf1, Cf2 and Cc differ by at most 0.0026 % (Cc at ff_cold).

The first drawing ran every track and bus through every channel without guards, with the buses on metal2 beside the plates and under the tracks. Its errors reached 0.69 % for a1 and 1.63 % for Cd2/Cf2, and the halves of Cs1 differed by 0.52 %, because the outer tracks ran 1.2 um beside the plates of the next column and each group's top track crossed its own bottom bus once in every row (``signoff sim`` of mim_caps at tt, in the work leading to commit 73bd664). The guards, the buses under the plane and the trimmed tracks removed both causes. The parasitics still differ between the halves of a group by up to 42 % (cu2 top plates, 41 fF against 71 fF), because the tracks of the two halves end at different rows. A top-plate parasitic lowers the feedback factor of its integrator and a bottom-plate parasitic loads its switch, so the OTA's settling bench must use these figures.

LVS compares each group as one MIM whose area is the sum of its units. A schematic that gave one group of the earlier compensation array (mimarray_u6p175_ccp4_ccn4_cmp1_cmn1_crp1_crn1) a W of 6.0 um, or one unit fewer, failed LVS (areas 37.05 um2 against 38.13 um2, and 114.4 um2 against 152.5 um2), run by hand with ``signoff run --only lvs`` on the first drawing, with the netlist edited and then restored.

1.8 Guard-ring check
~~~~~~~~~~~~~~~~~~~~

Every primitive carries its own closed guard ring, a substrate ring on VSS round its nfets and MIM units and an n-well ring on VDD round its pfets. The sign-off tool does not check rings, so cells/rings.py does, in KLayout on the built GDS of every variant (``make rings``, also run by ``make signoff``). A tap under the p or n implant that closes into a loop, once gaps of up to 0.5 um are bridged, is taken as a ring. A cell fails when it has no ring, when the tap, local interconnect or metal1 of a ring does not close round the inside of the ring on its own (a gap of one 0.005 um step, or two sides that touch only at a corner), when an nfet gate or a MIM unit lies outside every p ring or a pfet gate outside every n ring, when an n ring's tap and its pfets are not in one n-well, or when a ring does not reach its supply pin. Ties are traced by KLayout's netlist extraction through contacts and metal only, never through a well, the substrate, a transistor channel or a MIM. A missing or unreadable GDS, a cell name that is not in the file and a missing supply label fail as well. The check prints one line a cell and a last line with the count of cells and failures, and exits with 1 on any failure.

On the thirteen variants at commit b9be918 every cell passes, for example the first integrator's array with a p ring on VSS round 108 MIM units and the transmission gate with 14 nfet gates in its p ring and 14 pfet gates in its n ring. tests/rings.test draws 38 small cells in KLayout (tests/cases/rings/cases.py), among them a gap of one step in each ring layer, a gap at a corner, a pin label on the wrong net and a ring reached only through a transistor or a MIM, and runs the check on each. As a second opinion, four of them were extracted in Magic (tests/rings.test, cases rings-48 and rings-49). The nfet's bulk is the VSS node for the good p ring and a node of its own for the ring whose VSS label sits on a metal1 island and for the ring with no contacts, exactly as the check reads them, and the pfet's bulk in the good n ring is VDD.

The fault guard_ring_open cuts one grid step of local interconnect and metal1 across the substrate ring of the transmission-gate family. ``signoff run`` applies it to a copy of the project and ``make rings`` there fails on all three tgate variants, for example with ``rings: tgate_wn2_wp2_l0p35_f1: p ring at 0.125 0.180 gap in li1 at 2.555 5.460, gap in met1 at 2.555 5.460``. The fault mim_spacing_cut moves the corner dummy of each MIM array to 0.8 um below the MIM above it, under the 0.84 um of rule capm.2a, which the DRC of ``signoff run`` finds.

2. OTA
------

Both integrators use one fully differential two-stage Miller OTA (cell ota) with a switched-capacitor common-mode feedback of its own (cell cmfb) beside it. Both cells are xschem schematics in blocks/ built from the primitive variants of section 1 only, so every device sits inside a primitive with its own ring. Neither is laid out yet, so the figures of this section are those of the schematics.

.. image:: ota.svg
   :alt: OTA schematic, primitive instances joined by net labels

.. image:: cmfb.svg
   :alt: CMFB schematic, primitive instances joined by net labels

2.1 Circuit
~~~~~~~~~~~

The first stage is a PMOS common-centroid pair whose n-well is tied to its common source, the tail node, into NMOS loads of a diode-connected pair and a cross-coupled pair of slightly smaller width. The cross-coupled pair cancels most of the diode conductance for the differential signal, while the common mode of the first stage still sees the diodes, so the first stage sets its own common mode without a loop. The second stage is an NMOS common source with PMOS current-source loads, whose gates are the control pin CMC. A plain Miller capacitor of 18 MIM units (1.46 pF at tt after extraction) runs from each first-stage output to the output that it drives, with no nulling device.

The tail is output OUT1 of a PMOS cascode mirror whose reference is the IBIAS pin, 1.6 times IBIAS (16 uA). Its output OUT2 (2 uA) is a replica of the tail for VCMI. A PMOS follower with its gate on the mirror's cascode bias takes half of that current, so the replica node REP sits one cascode gate-source voltage above the cascode gate, near the tail's own 1 % point. A diode-connected PMOS (8/2 um, n-well on its source like the pair) carries the other 1 uA from REP into an n-mirror sink, so VCMI sits that diode's source-gate voltage below REP. VCMI then follows the pair's source-gate voltage over process, temperature and supply, and the tail keeps its headroom (section 2.5). The reference and the cascode stack of the n mirror are fed by plain PMOS copies whose gates are on IBIAS itself, and the n mirror sinks the p mirror's cascode bias. The plain copies break the loop between the two cascode biases, so the bias tree has no state without current: from a supply ramp with no initial condition the tail reaches 15.94 uA at ff_cold and 15.90 uA at ss -40 C 1.14 V (ota_power_up, ``signoff sim signoff/crossings.toml ota_power_up --schematic`` at commit b32c16d).

While RST is high the output branches carry no current, so the OTA cannot push its offset into the integrator's reset switches (review finding R4 and second review case S1). A PMOS header on the common source of the second-stage loads opens with RST, and an NMOS footer on the common source of the second stage opens with RSTB from an inverter. The first stage and the bias stay on, so the first-stage outputs keep their operating point through the reset. In normal operation the header drops 4.7 mV to 6.2 mV and the footer 4.8 mV to 8.2 mV at the three corners, each on a node that is a virtual ground for the differential signal (ota_headroom, ``signoff sim signoff/crossings.toml ota_headroom --schematic``). The output-plate reset switch of Cf1 that must then discharge Cf1 alone is sized in section 1.1.

The CMFB holds two units (160 fF) from each output to CMC, the sense capacitors, and one unit a side, the refresh capacitors, which sit across the sense capacitors in phase 1 and are charged between VCM and CMREF in phase 2. The CMFB acts on the gates of the second-stage loads, where one inversion lies between the control pin and the outputs, so its loop is negative (review finding R1). CMREF is the IBIAS node. The second-stage loads have the length of the tail mirror's devices and nearly their current density (0.14 uA/um against 0.125 uA/um), so the refresh holds the load gates near the level at which they carry the second-stage current. The outputs' common mode then sits 36 mV to 44 mV under VCM at the three corners, because the loads run at a larger source-drain voltage and a little more current density than the mirror's reference. The refresh moves charge onto CMC only in phase 2, so both phases must run while RST is high, and after power-up the output common mode needs many clocks of both phases before the integrator can be used.

2.2 Ports
~~~~~~~~~

The OTA's ports are listed below in port order.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - INP, INN
     - in
     - inputs, at VCMI in every phase, OUTP follows INP
   * - OUTP, OUTN
     - out
     - outputs, common mode held near VCM by the CMFB
   * - CMC
     - in
     - gates of the second-stage loads, from the CMFB
   * - VCMI
     - out
     - input common mode for the summing-node switches, 0.09 V to 0.37 V (section 2.5)
   * - IBIAS
     - inout
     - 10 uA sunk from the cell, also the CMFB's reference CMREF
   * - RST
     - in
     - active high, output branches off
   * - VDD, VSS
     - inout
     - 1.2 V supply and ground

The CMFB's ports are listed below in port order. The switches are transmission gates, so each clock comes with its complement.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - OUTP, OUTN
     - in
     - the OTA's outputs
   * - CMC
     - out
     - to the OTA's CMC
   * - CMREF
     - in
     - the OTA's IBIAS node
   * - VCM
     - in
     - output common mode, 0.6 V
   * - PH1, PH1B
     - in
     - phase 1 and its complement, refresh capacitors across the sense capacitors
   * - PH2, PH2B
     - in
     - phase 2 and its complement, refresh capacitors to VCM and CMREF, running while RST is high
   * - VDD, VSS
     - inout
     - 1.2 V supply and ground

2.3 Devices
~~~~~~~~~~~

The primitive instances of the OTA are given below. Sizes are per side of a pair, and a pair whose two halves are joined is used as one device, as the table says. Currents are at tt, or over the three corners where a range is given.

.. list-table::
   :header-rows: 1
   :widths: 10 40 34 16

   * - Instance
     - Variant
     - Use
     - Current
   * - xtail
     - mirror_p_w80_l2_wc80_lc0p5_r1p6x0p2_f20_b20
     - tail (OUT1) and its replica (OUT2)
     - 16 uA, 2 uA
   * - xcopy
     - ccpair_p_w16_l2_f4_abab
     - plain copies of IBIAS for the n mirror
     - 2 uA a side
   * - xnbias
     - mirror_n_w16_l2_wc16_lc0p5_r0p5x0p5_f8_b6
     - sinks of the p cascode bias (OUT1) and of VCMI (OUT2)
     - 1 uA each
   * - xfol
     - ccpair_p_w8_l0p5_f4_abab
     - VCMI follower, both halves joined
     - 1 uA
   * - xrep
     - ccpair_p_w4_l2_f4_abab
     - VCMI diode, both halves joined, n-well on its source
     - 1 uA
   * - xpair
     - ccpair_p_w48_l0p7_f8_abba
     - input pair, n-well on the tail
     - 8 uA a side
   * - xdio
     - ccpair_n_w8_l2_f8_abba
     - diode-connected first-stage loads
     - 4.4 uA a side
   * - xcross
     - ccpair_n_w7p6_l2_f8_abba
     - cross-coupled first-stage loads
     - 3.6 uA a side
   * - xcs
     - ccpair_n_w72_l2_f16_abba
     - second stage
     - 37 uA to 42 uA a side
   * - xld
     - ccpair_p_w256_l2_f32_abba
     - second-stage loads, gates on CMC
     - 37 uA to 42 uA a side
   * - xcc
     - mimarray_u6p175_ccp18_ccn18
     - Miller capacitors, 18 units a side
     -
   * - xfoot
     - ccpair_n_w32_l1_f8_abba
     - second-stage footer, both halves joined
     - 73 uA to 84 uA
   * - xhead
     - ccpair_p_w48_l0p35_f8_abba
     - second-stage header, both halves joined
     - 73 uA to 84 uA
   * - xinv
     - logic_inv_wn1_wp2_l0p35_f1
     - RSTB for the footer
     -

The CMFB holds mimarray_u6p175_cmp2_cmn2_crp1_crn1 and eight switches tgate_wn12_wp12_l0p35_f3, whose refresh time constant at the ss, -40 C, 1.14 V crossing leaves 6.3 time constants in a 93 ns phase (section 1.1).

The sizes started from the plan's runs and were changed where the OTA's own design runs, made on a scratch copy and not kept, showed a need. The pair is 0.7 um long, because at 0.5 um its output conductance (11.7 uS at tt) was the largest conductance on the first-stage outputs and held the gain at the swing point of ff 85 C 1.14 V to 46.5 dB (``signoff sim signoff/crossings.toml ota_loop --schematic`` at commit 76f2d4a). The second stage carries 37 uA to 42 uA a side and the Miller capacitors are 18 units a side, because phase 1, where the feedback factor is near 1, lost about 7 degrees once the integrator arrays' own parasitics were in the loop, and 14 units with 30 uA a side then left it under 55 degrees. The second-stage loads are 256/2 um for the current density of CMREF. A 384/2 um load lost about 1.5 dB at the ff 85 C 1.14 V swing point, because it moved the output common mode up.

2.4 Loops at the corners
~~~~~~~~~~~~~~~~~~~~~~~~

ota_loop (benches/ota_loop.sch, netlisted to a deck by ``make netlists``) runs three networks in one deck, each with its own OTA and CMFB and with the integrators' MIM array cells as capacitors. The first is the first integrator in phase 2, with Cs1 from the summing nodes to AC ground and Cf1 in feedback, which is the specification's network. The second is the first integrator in phase 1, with Cf1 alone around the OTA and Cu2 as its load. The third is the second integrator in phase 2, with Cf2 in feedback, Cu2, Cx2 and Cd2 on the summing nodes and 0.15 pF of comparator input on each output. Each output also carries 50 fF of wiring. The differential loop of each network is broken at the outputs and its common-mode loop at the control pin between the CMFB and the OTA, each by Tian's probe, which keeps the operating point. The summing nodes take their DC through 1 TOhm from VCMI plus half the differential output. The control pin takes its DC through a 1e12 H inductor from the level that the refresh holds, because the off-state leakage of the CMFB switches, not a 1 POhm tie, sets its DC in a plain operating point. The DC gain is the loop gain at 10 Hz divided by the feedback factor of the same run. The common-mode loop is read at 10 kHz, because below a few hundred hertz the switch leakage takes over from the capacitors. The gain at the swing point holds the outputs 0.6 V apart (10 % past the largest differential output that the loop model reaches at -6 dBFS) with the common mode left to the CMFB, and the edge gain holds them 0.7 V apart.

The table gives the figures of ``signoff run signoff/enamel.toml`` at commit 81b13a2 (build/signoff/enamel/spec/ota_loop/CORNER/run.log), in a clean clone run by .ci/run. The OTA and CMFB are schematics there and the integrator arrays are their extracted netlists. The rows ota_gain and ota_pm of the specification and the project's own rows named in the first column hold these figures until the layout exists.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (row)
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - DC gain, dB (ota_gain)
     - 57.31
     - 56.30
     - 57.80
     - at least 50
   * - gain with outputs 0.6 V apart, dB (ota_gain_swing)
     - 55.55
     - 54.04
     - 56.50
     - at least 50
   * - gain with outputs 0.7 V apart, dB
     - 53.83
     - 51.85
     - 55.23
     -
   * - phase 2, feedback factor
     - 0.584
     - 0.597
     - 0.568
     -
   * - phase 2, unity-gain frequency, MHz
     - 7.32
     - 6.01
     - 9.58
     -
   * - phase 2, phase margin, deg (ota_pm)
     - 70.8
     - 70.8
     - 70.5
     - at least 55
   * - phase 1, feedback factor
     - 0.832
     - 0.849
     - 0.813
     -
   * - phase 1, unity-gain frequency, MHz
     - 10.20
     - 8.38
     - 13.32
     -
   * - phase 1, phase margin, deg (ota_pm_ph1)
     - 62.0
     - 62.2
     - 61.5
     - at least 55
   * - second integrator, feedback factor
     - 0.409
     - 0.420
     - 0.397
     -
   * - second integrator, unity-gain frequency, MHz
     - 5.23
     - 4.31
     - 6.83
     -
   * - second integrator, phase margin, deg (ota_pm_int2)
     - 78.1
     - 78.0
     - 78.0
     - at least 55
   * - common-mode loop sign, every network (ota_cm_sign and its two rows)
     - +1
     - +1
     - +1
     - +1
   * - common-mode loop gain at 10 kHz, phase 2 / phase 1, dB
     - 13.9 / 17.1
     - 15.3 / 18.5
     - 12.5 / 15.8
     -
   * - common-mode unity-gain frequency, phase 2 / phase 1, MHz
     - 0.75 / 1.05
     - 0.69 / 0.97
     - 0.86 / 1.23
     -
   * - common-mode phase margin, phase 2 / phase 1 / second integrator, deg (ota_cm_pm and its two rows)
     - 105.1 / 103.2 / 105.6
     - 103.8 / 102.6 / 104.2
     - 106.9 / 104.1 / 107.3
     - at least 55
   * - output common mode, V
     - 0.561
     - 0.564
     - 0.556
     -
   * - VCMI, V
     - 0.291
     - 0.282
     - 0.292
     -
   * - supply current of OTA and CMFB with IBIAS, uA
     - 109.8
     - 106.2
     - 116.5
     -

Phase 1 is the hardest case, as the plan expected, because its feedback factor is 0.81 to 0.85 while its load is nearly that of phase 2. The array parasitics lower every feedback factor against the drawn capacitances (0.69 in phase 2 with the schematic arrays), which costs loop bandwidth and adds phase margin. With the extracted views of the OTA's own primitives, and with the second integrator's input switch between each output and Cu2, the phase-1 margin falls under the 55-degree row at ff_cold, so ota_pm_ph1 is expected to fail once the OTA is laid out.

2.5 Crossings and headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating range is 1.14 V to 1.26 V and -40 C to 85 C. ota_loop was run once outside CI at the crossings of this range with ``signoff sim signoff/crossings.toml ota_loop --corner NAME`` at commit b32c16d (OTA and CMFB schematic, integrator arrays extracted). signoff/crossings.toml adds the corners ss_cold_low (ss, -40 C, 1.14 V), ff_hot_low (ff, 85 C, 1.14 V), ss_low_cap (ss, 27 C, low R and C) and ff_high_cap (ff, 27 C, high R and C) to the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_low_cap
     - ff_high_cap
   * - DC gain, dB
     - 56.75
     - 53.21
     - 57.26
     - 57.21
   * - gain with outputs 0.6 V apart, dB
     - 54.83
     - 48.11
     - 55.55
     - 55.43
   * - gain with outputs 0.7 V apart, dB
     - 52.87
     - 44.27
     - 53.81
     - 53.72
   * - phase margin, phase 2 / phase 1 / second integrator, deg
     - 71.8 / 63.7 / 78.7
     - 70.6 / 61.6 / 77.9
     - 69.7 / 60.5 / 77.5
     - 71.7 / 63.4 / 78.6
   * - common-mode phase margin, phase 2 / phase 1 / second integrator, deg
     - 104.9 / 102.8 / 105.4
     - 105.5 / 103.3 / 105.9
     - 106.1 / 103.7 / 106.6
     - 104.3 / 102.8 / 104.8
   * - supply current, uA
     - 120.9
     - 101.9
     - 112.4
     - 107.5

Every figure holds at the crossings but the gain at the swing point of ff 85 C 1.14 V, 48.1 dB against the 50 dB of ota_gain_swing, which stands as a listed case in signoff/pending. At 1.14 V a 0.6 V differential output leaves each output device about 0.27 V, and at 85 C the second-stage load at the high output runs at 0.26 V source-drain with 0.135 V of saturation voltage, so its output conductance triples. The DC gain there is 53.2 dB.

The headroom of the first stage is measured by ota_headroom, which holds a copy of the tail mirror on the OTA's own mirror and cascode gate voltages and sweeps its output to find the 1 % point, the highest voltage at which it still gives 99 % of its current at 0.5 V. The table gives its figures (``signoff sim signoff/crossings.toml ota_headroom --corner NAME --schematic`` at commit 1be3195). The tail must keep at least 50 mV under its 1 % point everywhere, and the pair's margin is its source-drain voltage less its saturation voltage.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - VCMI (V)
     - tail (V)
     - 1 % point (V)
     - tail margin (mV)
     - pair margin (mV)
   * - tt
     - 0.291
     - 0.756
     - 0.858
     - 102
     - 140
   * - ss_hot
     - 0.282
     - 0.728
     - 0.843
     - 114
     - 111
   * - ff_cold
     - 0.292
     - 0.799
     - 0.878
     - 79
     - 176
   * - ss_cold_low
     - 0.092
     - 0.778
     - 0.833
     - 55
     - 114
   * - ff_hot_low
     - 0.369
     - 0.645
     - 0.775
     - 130
     - 64

VCMI runs from 0.09 V to 0.37 V, close to the range the plan expected of a replica (0.05 V to 0.39 V). At ss -40 C 1.14 V the VCMI sink of the n bias mirror sits at 0.09 V, under its own 1 % point of 0.164 V (section 1.5), and carries about 5 % less than its 1 uA, which the figures above include. The replica's drop grows with temperature faster than the tail needs, so the hot crossing gives the tail more margin and the pair less, and the cold low-supply crossing is the narrowest for the tail at 55 mV. The input common-mode range of the OTA is therefore the VCMI of each condition, which the summing-node switches take from the VCMI pin.

2.6 Second simulation of the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/ota_lc_break.sp breaks the first integrator's loop at the OTA gates by a 1e12 H inductor and drives the gates through 1 F, with a second OTA biased alike as the gate load of the summing nodes. It agrees with the probe of ota_loop to 0.04 dB in DC gain and 0.05 degrees in phase margin at every corner and crossing (``signoff sim signoff/crossings.toml ota_lc_break --corner NAME`` at commit b32c16d, against the figures of sections 2.4 and 2.5).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - DC gain, L/C (dB)
     - DC gain, probe (dB)
     - phase margin, L/C (deg)
     - phase margin, probe (deg)
   * - tt
     - 57.30
     - 57.31
     - 70.79
     - 70.77
   * - ss_hot
     - 56.29
     - 56.30
     - 70.89
     - 70.85
   * - ff_cold
     - 57.80
     - 57.80
     - 70.55
     - 70.55
   * - ss_cold_low
     - 56.74
     - 56.75
     - 71.82
     - 71.80
   * - ff_hot_low
     - 53.21
     - 53.21
     - 70.60
     - 70.58

The bench's own decisions (the first falling crossing, a crossing past the sweep's end, a positive loop, the reading at 10 kHz) are tested on stand-ins in tests/ota_loop.test against exact figures of the stand-ins.

2.7 Quarter-width tail
~~~~~~~~~~~~~~~~~~~~~~

The fault ota_tail_quarter_gain draws the tail mirror's OUT1 device at a quarter of its width (tests/faults/ota_tail_quarter_gain.patch). On a patched copy the tail falls to about 4 uA, and with it the first-stage load currents and the second stage, whose current is set by the width ratio to the loads. The gains scale with the currents, so the DC gain falls only to 55.5 dB (tt), 54.9 dB (ss_hot) and 55.1 dB (ff_cold), while the phase-2 unity-gain frequency falls from 7.3 MHz to 2.6 MHz at tt and the supply current from 110 uA to 43 uA (``signoff sim signoff/enamel.toml ota_loop --corner NAME --schematic`` on a copy of commit 1112cbf with the patch applied). The fault is therefore not caught by ota_gain, as review finding R7 expected, and it stands in signoff/pending as a listed miss. Until the layout exists the row itself fails without the fault, so sign-off cannot judge the fault at all yet.

2.8 Supply current
~~~~~~~~~~~~~~~~~~

One OTA with its CMFB draws 106 uA to 116 uA at the three corners and up to 121 uA at ss -40 C 1.14 V (sections 2.4 and 2.5). Of this, 10 uA is IBIAS itself, 16 uA the tail, 7 uA the bias branches (plain copies, the p mirror's cascode bias and the VCMI replica) and the rest, 73 uA (ss_hot) to 84 uA (ff_cold), the second stage. The architecture's budget gives an OTA with its bias branches 89 uA at tt and 91 uA at ff_cold and counts IBIAS with the bias generation apart. Counted the same way this OTA needs 100 uA at tt and 106 uA at ff_cold, about 11 uA and 15 uA over its line, because the second stage carries more current for phase 1's margin. Two such OTAs, each with its own 10 uA reference, draw 220 uA at tt and 233 uA at ff_cold, which leaves 67 uA of the 300 uA idd row at ff_cold for the comparator, the clock generator (30 uA in the budget) and the bias that shares IBIAS between the two OTAs.

2.9 Settling
~~~~~~~~~~~~

ota_settle (benches/ota_settle.sch) runs the first integrator through transmission-gate primitives with bench clocks at 5.12 MHz, phases of 93 ns and 2.33 ns of non-overlap. The input and DAC switches are tgate_wn112_wp112_l0p35_f14, the top-plate switches tgate_wn12_wp12_l0p35_f3 as stand-ins for the single NMOS devices of the plan, and Cu2 of the second integrator's array samples the output in phase 1 through the input switch. Cs1, Cf1 and Cu2 are the extracted arrays. The OTA's own primitives are schematics in this run. With their extracted views the error at the end of phase 2 is several times larger at tt and ff_cold, and no corner settles to 0.1 % within 93 ns. The bench takes the largest step of the loop model, a1 (x - y) = 0.4 x 1.5 reference units, or 0.36 V differential, down and then back up (x = 0.5 with y = -1, then x = -0.5 with y = +1). Every phase of the settling run is four times as long, so each phase 2 reaches its final value. The error at the end of a normal phase is read against that value in the same run. The slew rate is taken from 20 % to 80 % of the step, because the switched plates first kick the output the other way. The settling times are the last instants at which the output is outside 0.1 % and 0.01 % of the step, and the time constant is the time between the 1 % and 0.1 % instants over ln 10. The table gives the figures of ``make signoff`` on the working tree of the commit that adds this section, just before it was committed (build/signoff/enamel/spec/ota_settle/CORNER/run.log).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - input pair gm at the operating point, uS
     - 114.2
     - 108.0
     - 125.7
   * - step, down / up, V
     - -0.356 / 0.362
     - -0.360 / 0.358
     - -0.356 / 0.362
   * - slew rate 20 % to 80 %, down / up, V/us differential
     - 8.01 / 8.07
     - 6.86 / 6.81
     - 9.33 / 9.42
   * - settling to 0.1 %, down / up, ns
     - 111.9 / 85.4
     - 105.9 / 108.5
     - 95.6 / 69.2
   * - settling to 0.01 %, down / up, ns
     - 243.4 / 252.5
     - 171.6 / 145.2
     - 264.5 / 268.5
   * - time constant, 1 % to 0.1 %, down / up, ns
     - 16.9 / 5.1
     - 7.2 / 8.0
     - 15.7 / 3.8
   * - error at the end of a 93 ns phase 2, down / up, uV
     - -430 / 170
     - 2392 / -2639
     - -407 / 53
   * - error at the end of a 93 ns phase 2, down / up, % of the step
     - 0.121 / 0.047
     - -0.665 / -0.737
     - 0.115 / 0.015

At tt and ff_cold the output has passed its final value by 0.01 % to 0.12 % of the step at the end of the phase, and the downward step returns inside 0.1 % only after 112 ns (tt) and 96 ns (ff_cold). At ss_hot with high capacitance it is 0.66 % to 0.74 % of the step short at the end of the phase and reaches 0.1 % only after 106 ns to 108 ns, so review finding U5 holds and stands in signoff/pending (plan:case:settle_ss_hot). The plan meets it by second-stage current, not by a smaller Cc. Settling to 0.01 % takes 145 ns to 269 ns at every corner, which points to a slow component beside the main pole that this bench does not separate.

The slew rate is far under the tail current over the Miller capacitance (16 uA / 1.46 pF, 11 V/us a side at tt), because the step of 0.18 V a side is mostly settled linearly and the 20 % to 80 % slope reads the loop's time constant as much as its current limit. A Miller OTA settles with a time constant of about Cc / (beta gm1), 1.46 pF / (0.584 x 114 uS) = 21.9 ns at tt, where Eq. 5 of the comparison paper (section 3.1) assumes one pole of Cs1 / gm, 7.0 ns with the pair's gm. Read as one pole, the OTA's gm is therefore beta gm1 Cs1 / Cc. The sizing script prints Eq. 5 for both readings at ss_hot (sizing report section 3). With the pair's gm of 108 uS and the 16 uA tail the settling term is 128.8 dB, and with the Miller reading (30.7 uS, 4.5 uA) it is 46.9 dB, far under the 70 dB row. Eq. 5 takes the settling error as noise uncorrelated with the signal. The linear share of the error measured here is a fixed fraction of each step, which acts as a small change of a1 rather than as noise, so the transient, not Eq. 5, is the figure that sdm_fft must confirm.

2.10 Noise
~~~~~~~~~~

ota_loop runs .noise of its first network, the first integrator in phase 2, with a 0 V source in series with the OTA's INP input, so that the input-referred total is the OTA's own. The summing-node ties are noiseless in the bench (noisy=0). The noise is integrated from 10 Hz to 20 kHz with flicker noise included. At frequencies far under the clock an OTA input voltage enters the integrator as an input voltage of the modulator, as an offset does, so the figures are also referred to the modulator input. Each group's share is read from the integrated contributions of its devices, referred to the input by the ratio of the output and input totals. The table gives the figures of the same sign-off run (build/signoff/enamel/spec/ota_loop/CORNER/run.log).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure (uV rms, 10 Hz to 20 kHz)
     - tt
     - ss_hot
     - ff_cold
   * - total, referred to the OTA input
     - 11.10
     - 11.82
     - 9.81
   * - input pair
     - 6.79
     - 7.04
     - 6.22
   * - input pair, flicker part
     - 6.51
     - 6.67
     - 6.02
   * - first-stage loads, diode-connected and cross-coupled
     - 8.77
     - 9.48
     - 7.57
   * - the rest
     - 0.50
     - 0.56
     - 0.46

The first-stage loads carry more noise than the input pair, as review finding T4 expected. Most of the pair's noise is flicker noise (6.51 uV of 6.79 uV at tt). The pair's flicker part at ss_hot, 6.67 uV, compares with the 7.20 uV of the pair alone in section 1.2 (5.09 uV a device times sqrt 2); the difference is the operating point, because the pair runs in its own network with its drain at the first-stage output and its body on the tail, where the deck of section 1.2 holds one device at fixed voltages. The total at ss_hot, 11.82 uV, replaces the first estimate of 10.1 uV in the sizing budget (sizing report section 2).

2.11 Offset and code yield
~~~~~~~~~~~~~~~~~~~~~~~~~~

ota_offset (benches/ota_offset.sch) holds the OTA in unity differential feedback at DC, with CMC at the level that the CMFB's refresh holds, and reads the input offset from the output difference. The own row ota_offset takes 40 mismatch samples at tt and limits 3 sigma to 10 mV, the offset that the reset rows of ota_settle apply. The same deck adds 5 mV in series with INP and reads the change, 4.991 to 4.995 mV, which checks the sense and the scale of the reading. The same sign-off run gives a mean of -0.59 mV, a sigma of 3.11 mV and 3 sigma of 8.73 (mean plus 3 sigma, the row's figure; -9.92 mV at the other end) mV.

The kit's mismatch model draws a threshold shift of A / sqrt(W L) for each device (A = 10.89 mV um for pfet_01v8_lvt and 5.456 mV um for nfet_01v8_lvt), and no other live term for these devices. A Pelgrom estimate from the sizes gives 2.66 mV for the 48/0.7 pair, 1.93 mV for the 8/2 diode loads and 1.98 mV for the 7.6/2 cross-coupled loads, each pair being sqrt 2 times one device. Referred to the input by gm_load / gm_pair (67 uS and 64 uS against 124 uS at tt), the loads add 1.04 mV and 1.02 mV, and the sum in power is 3.03 mV against the 3.11 mV of the 40 samples at tt (a sampled run of the same bench outside the sign-off run). A sigma from 40 samples is known to about 22 %.

The loop model predicts the code yield from these sigmas (``tclsh model/yield.tcl --sigma-ota1 3.11 --sigma-ota2 3.11 --sigma-comp 1.40``, 10,000 dies from a fixed seed). It applies each OTA's offset as a charge every clock and as a step when the OTA comes out of reset, so that an OTA 2 offset reaches the comparator as (1 + 0.9 k) times itself after k clocks. Each offset alone breaks a code at 11.43 mV (OTA 1), 5.26 mV (OTA 2) and 10.00 mV (comparator, the narrowest decision of the code table), as review finding T3 found. With the measured sigmas of both OTAs and the comparator pair's 1.40 mV of section 1.3, 88.3 % of dies give every code right, 91.1 % with the OTA 2 offset alone, so OTA 2 sets the yield. The binding dc_codes row is nominal and does not depend on this figure. The measured yield needs sdm_codes and stands in signoff/pending (plan:run:code_yield).

2.12 Reset
~~~~~~~~~~

ota_settle also resets the first integrator for one clock from a held differential state of 0.54 V, the largest state of the first integrator, with the OTA offset at -10 mV, 0 and +10 mV in series with INP. RST ties the output plates of Cf1 to VCM through the chosen output-plate switch tgate_wn128_wp128_l0p35_f16, and the summing-node plates to VCMI and to each other through tgate_wn12_wp12_l0p35_f3, while the OTA's output branches are off. The residual is the differential voltage across Cf1 at the end of the first phase 1 after RST falls, before the first integration. The table gives it with the voltage left at the end of the reset and the least reset width, the last time in the reset at which more than 1 mV was left (same runs as section 2.9, and ``signoff sim signoff/crossings.toml ota_settle --corner ss_cold_low`` on the same working tree for the crossing).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold_low
   * - residual, offset -10 mV, mV (ota_reset_neg)
     - -1.76
     - 0.13
     - -2.46
     - 20.55
   * - residual, no offset, mV
     - -0.97
     - 1.44
     - 0.62
     - 53.88
   * - residual, offset +10 mV, mV (ota_reset_pos)
     - 1.24
     - 1.97
     - 1.10
     - 70.35
   * - left at the end of the reset, offset -10 / 0 / +10 mV, mV
     - -0.29 / -0.30 / -0.39
     - 0.18 / 0.44 / 0.44
     - -0.33 / -0.33 / -0.40
     - 7.46 / 6.83 / 6.71
   * - least width, offset -10 / 0 / +10 mV, ns
     - 100 / 100 / 100
     - 2 / 99 / 99
     - 100 / 100 / 192
     - 194 / 194 / 194
   * - VCMI peak while RST is high, V
     - 0.639
     - 0.374
     - 0.644
     - 0.512
   * - lowest output common mode in the first phase 1, V
     - 0.542
     - 0.531
     - 0.545
     - 0.554

The rows ota_reset_neg and ota_reset_pos fail at some corners and at the crossing, and stand in signoff/pending with their figures. Three causes were seen in the waveforms of scratch runs of the same bench. First, VCMI is the replica node of the OTA with 1 uA of sink current, and the reset switches dump the common-mode charge of Cf1 into it, so it rises to 0.64 V at tt while RST is high. The pair's source then rises with it and the tail loses its headroom. Second, when RST falls the header of the second-stage loads turns on, their common source jumps by about 0.34 V and couples into CMC through the loads' gate capacitance, so the output common mode falls (to 0.542 V at tt within the first phase 1) and the CMFB needs many clocks to bring it back. Both move common-mode charge, which the unequal parasitics of the P and N halves of the arrays turn into a differential residual. Third, at the crossing the 12/12 summing-node switches are too weak to discharge Cf1 in one clock, and 6.7 mV to 7.5 mV is left at the end of the reset. The offset itself adds about Cpar / Cf1 times its value, 1 mV at 10 mV, because the summing nodes move to the offset once the OTA comes on. A stiffer VCMI, a release of CMC after the header and a stronger summing-node switch are needed, and no least RST width can be stated until they exist.
