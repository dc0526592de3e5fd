enamel-kit datasheet
====================

1. Primitives
-------------

Each primitive is drawn by a Magic Tcl generator inside its own closed guard ring, and each size used by a block is a named variant with its own xschem schematic and symbol. All devices are nfet_01v8_lvt or pfet_01v8_lvt with L of at least 0.35 um.

The outline of every cell is the box from the origin to its far corner, a whole number of 0.46 um steps each way, and every layer lies inside it, implants and wells included. Each generator sets it as the abutment box, which Magic writes on the boundary layer 235/4, and ``make layouts`` fails when cells/outline.py finds a layer outside it. The variants drawn so far are listed below with the area of that outline, which the outline check and sign-off report alike (``make signoff`` at commit afa06e6).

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
   * - tgate_wn2_wp2_l0p35_f1
     - CMFB and reset switch
     - 44.0
     - A B EN ENB VDD VSS
   * - ccpair_p_w48_l0p35_f8_abba
     - OTA input pair
     - 194.7
     - DA DB GA GB S VDD
   * - ccpair_n_w32_l1_f8_abba
     - comparator input pair
     - 242.7
     - DA DB GA GB S VSS

The widths are totals per device (tgate) or per side of the pair (ccpair), and f is the number of fingers.

A pair is drawn as two rows of fingers. The lower row is the upper one turned by 180 degrees about the cell centre with A and B exchanged, so side B, with every strap, bus and join, is the exact image of side A. Each row holds an ABBA group of each device, so both devices have their centroid at the centre of the cell in both directions. The source bus runs between the rows, the drain buses run above and below them, and the gate and drain joins of side A run on the left and those of side B on the right. Each row ends in a dummy finger with its gate tied to the rail, four in all. The pattern abba therefore needs f to be a multiple of 8 and abab a multiple of 4.

The figures in this section come from the characterisation decks in benches/char, run from build/char with ngspice-45 (for example ``ngspice -b ../../benches/char/tgate_ron.sp``) on 2026-12-23 against the schematic devices with drawn junction areas. They size the primitives only. The blocks that use them are judged by their own benches.

The conditions of the decks are the following.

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

1.1 Transmission-gate switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input sampling switch must charge Cs1 with a time constant of at most 10 ns everywhere, so that a phase of about 94 ns settles to better than 80 dB. It was sized on 1 pF, the first estimate of Cs1, which leaves margin now that the sizing report sets Cs1 at 0.8 pF. Mid-rail is the weak point, because at the crossing neither device has much gate drive there. The table gives the largest on-resistance over inputs from 0.3 V to 0.9 V (tgate_ron.sp, a 1 mV DC step across each gate).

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
     - 0.71
     - 0.77
     - 20.4
     - 0.75
     - 0.59
     - 247
   * - 64 / 128, 16
     - 0.32
     - 0.35
     - 9.99
     - 0.34
     - 0.58
     - 464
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
   * - 2 / 2, 1
     - 17.5
     - 19.6
     - 412
     - 17.3
     - 0.575
     - 12.3

At the crossing the resistance rises by a factor of about 29 over tt, so the 40 um to 90 um per device first estimated is not enough. Equal widths of 96 um reach 10.1 kOhm, just over the 10 kOhm that 10 ns on 1 pF allows, and 112 um per device is the chosen size at 8.64 kOhm. A wider nfet does not help, since for the same total width 64 / 128 and 96 / 96 are equal at the crossing.

As a second measure, the same deck steps each chosen switch by 1 mV into its load and times the rise to 63 % from the middle of the input edge. The step equals that of the DC measure and is small against the thermal voltage of 20 mV at -40 C, so the switch stays linear. A run with half the step moved no figure by more than 0.3 %. The table gives the time constants at the crossing against the DC resistance times the load.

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
   * - tgate_wn2_wp2_l0p35_f1
     - 100 fF
     - 0.6
     - 33.6
     - 32.7

The difference is the switch's own capacitance on its output side. At tt the DC resistance times the load plus half the terminal capacitance gives 0.375 ns against 0.379 ns measured for the input switch on 1 pF, and 1.820 ns against 1.824 ns for the small switch. On the 1 pF of the first estimate the input switch settles with 9.67 ns at 0.6 V, only 3 % under the 10 ns target, so its margin rests on Cs1 of 0.8 pF, where the worst input at the crossing settles with 8.45 ns, 15 % under the target.

The small switch serves the CMFB capacitors (units near 80 fF) and the reset paths. Its 17.1 kOhm at 0.6 V and tt matters for the reset case of section 2 of the design review: any current that an OTA pushes into it during reset appears as a voltage on Cf2.

1.2 OTA input pair
~~~~~~~~~~~~~~~~~~

OTA 1 runs 8 uA in each input device, and the settling term of the noise budget needs a gm of at least 88 uS at ss_hot. The input common mode VCMI is about 0.3 V, so the source of the pair sits at VCMI plus VSG, and whatever remains below VDD is the headroom of the tail source. The table gives one pfet at 8 uA with its drain at 0.4 V and its body at VDD (pfet_gm.sp). Noise is input-referred and integrated from 10 Hz to 20 kHz, flicker included.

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
     - 119.2
     - 14.9
     - 0.592
     - 0.25
     - 8.71
   * - 48 / 0.35
     - 126.2
     - 15.8
     - 0.573
     - 0.27
     - 7.14
   * - 32 / 0.5
     - 116.9
     - 14.6
     - 0.683
     - 0.16
     - 7.39
   * - 64 / 0.5
     - 127.8
     - 16.0
     - 0.653
     - 0.19
     - 5.39
   * - 32 / 1
     - 104.8
     - 13.1
     - 0.754
     - 0.09
     - 5.49

Every size meets the gm target, and 88 uS from the first estimate is conservative. The longer devices lose the headroom that the tail source needs at the crossing (1.14 V - 0.3 V - VSG), so the pair is 48 / 0.35 um per side in eight fingers. Its gm is 126 uS at ss_hot, 135 uS at tt and 153 uS at the crossing, and its input capacitance is 35 fF per device at ss_hot.

The noise of one device is 7.14 uV rms, so the pair adds 10.1 uV rms referred to the OTA input, against the 67 uV rms that a 70 dB SNDR at -6 dBFS allows for all noise in band. It is almost all flicker noise. As a hand check, a pure 1/f density of 83.5 nV/sqrt(Hz) at 1 kHz (the deck's spot figure at ss_hot) integrates from 10 Hz to 20 kHz to 83.5 nV x sqrt(1000 x ln 2000) = 7.3 uV rms, against 7.14 uV rms simulated. The loads and the rest of the OTA add to this, which the OTA's own noise run must show.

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
     - 2.92
     - 2.85
     - -0.13
     - 8.3
   * - 16 / 1, 4
     - 1.93
     - 1.89
     - -0.12
     - 7.7
   * - 24 / 1, 8
     - 1.49
     - 1.52
     - 0.07
     - 7.3
   * - 32 / 1, 8
     - 1.40
     - 1.21
     - -0.05
     - 7.9
   * - 16 / 0.5, 4
     - 2.76
     - 2.53
     - -0.04
     - 7.8
   * - 24 / 0.5, 8
     - 2.15
     - 2.18
     - 0.16
     - 7.5

The product sigma x sqrt(WL) stays between 7.3 and 8.3 mV um, so the deck follows area scaling as a hand calculation expects. From the 8 / 1 pair it predicts 1.46 mV for 32 / 1, against 1.40 mV drawn from the samples. The comparator pair is 32 / 1 um per side in eight fingers, with a pair sigma of 1.40 mV at tt and 1.21 mV at ss_hot, or 4.2 mV at 3 sigma before the latch adds its share. An earlier run set the seed with ``set rndseed``, which does not reach the draws of the kit's mismatch models in ngspice-45, so its figures changed from run to run. The deck now seeds with ``setseed``, and two runs give the same figures.

Fingers of 1 um by 1 um cannot be simulated with mismatch. In the tt_mm corner their draws give a negative Dsub and Pclm, and ngspice stops on the BSIM4 parameter check. No variant uses that size.

1.4 Symmetry of the matched pairs after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A difference between the two sides of a pair after extraction is a systematic offset that no mismatch run shows. In the comparator's StrongARM latch the input pair discharges its two drain nodes, and a difference of capacitance dC between them moves the decision by about (dC/C)(I/gm) at the input. With I/gm of at most 75 mV, a limit of 1 % of the node capacitance keeps this under 0.75 mV, which is about half the pair sigma of section 1.3 and under a tenth of the narrowest code decision of 10 mV. Every matched net is therefore held to 1 %: its total capacitance, its coupling to every other net against the coupling of its partner to the partner of that net (DA to GA against DB to GB, DA to GB against DB to GA), each in percent of the larger total of the two, and the junction area and perimeter of its devices.

``make symmetry`` extracts each pair with ``signoff extract`` and runs cells/symmetry.tcl on the netlist, and ``make signoff`` fails when a figure is over the limit. The table gives the figures of the run at commit afa06e6. Every coupling of side A equals that of side B to the printed digit, so every difference is 0.00 %.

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

