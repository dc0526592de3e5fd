Loop model
==========

The behavioural model in model/model.tcl holds the second-order loop in the two forms of the modulator: the recursion of "Metrological modelling of sigma-delta ADC" (section 2.2, Fig. 4) and the delaying form with input feed-forward that the transistor circuit uses. With exact arithmetic the two give the same decisions for every DC input, because the delaying form's second state is g times the paper's u2 at every clock. Code transition levels are found exactly. Each state is held as a + b x with rational coefficients, and a decision splits the input interval where its state crosses zero, so an edge such as 2/3 or 5/6 comes out as that fraction. A floating-point loop of the delaying form runs long sine inputs, with finite OTA gain, comparator offset and state clipping as options that are off by default.

Every figure below was printed on 2026-12-23 by the command named with it. ``make model`` runs all of them.

1. Published code tables
------------------------

``tclsh model/tables.tcl`` prints the transfer functions of the first- and second-order modulators for K = 4 with equal capacitors, in the column order of Tables 1 and 2 of the paper. The tables follow from these definitions, which were found by checking every printed row. The code bin width is the distance between two transition levels. Q is the mean width of the interior bins, the two end bins left out (0.1875 in Table 1 and 0.18 in Table 2). The differential nonlinearity is Q minus the width, so a narrow bin has a positive value. The output code adds the weights 0.4, 0.3, 0.2 and 0.1 for a 1 and subtracts them for a 0, and the integral nonlinearity is the output code minus the middle of the bin. The end bins run into overload and are printed without width or DNL.

Table 1 is reproduced in every column. Table 2 is reproduced in every transition level, code, bin width and output code, and differs from the printed values in the seven cells below. tests/model.test compares every cell with the published tables, copied by command into tests/fixtures, prints each of these seven differences and fails on any other.

.. list-table::
   :header-rows: 1
   :widths: 24 10 12 12 42

   * - Row of Table 2
     - Column
     - Printed
     - Model
     - Reason
   * - -5/6 < V_X < -2/3
     - DNL
     - 0.014
     - 0.0133
     - 0.18 - 0.166, with the width cut to three decimals
   * - -1/6 < V_X < 0
     - DNL
     - 0.014
     - 0.0133
     - the same
   * - 0 < V_X < 1/6
     - DNL
     - 0.014
     - 0.0133
     - the same
   * - 2/3 < V_X < 5/6
     - DNL
     - 0.014
     - 0.0133
     - the same
   * - -2/3 < V_X < -0.3
     - DNL
     - -0.186
     - -0.1867
     - 0.18 - 0.366, with the width cut to three decimals
   * - 0.3 < V_X < 2/3
     - DNL
     - -0.186
     - -0.1867
     - the same
   * - -0.3 < V_X < -1/6
     - INL
     - 0.33
     - 0.0333
     - a misplaced decimal point, since the mirror bin is printed -0.033

A first feedback of +1 or -1 instead of the DAC-none first cycle gives other tables, which the tests confirm, so the modulator must start its first integration with the DAC at VCM.

2. Codes for the transistor DC-input test
-----------------------------------------

``tclsh model/codes.tcl --output benches/sdm_codes/codes_k4.txt`` writes the twelve bins of the second-order table for the design's capacitor set (a1 = 2/5, g = 1/5) with the centre of each bin as the DC input and the expected code, for the sdm_codes bench to read. The generator takes any order, K and capacitor ratios (--cs1, --cu2, --cx2 and --cd2 relative to their feedback capacitors), so a mismatched capacitor set gives its own bins.

The file also gives, for each bin centre, the smallest input the comparator sees over its K decisions, with VREFP - VREFN = 0.6 V. The smallest values are listed below, which is review finding R3 in figures.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Bin
     - Code
     - DC input (mV)
     - least comparator input (mV)
   * - -1/6 < V_X < 0
     - 0110
     - -50
     - 10
   * - 0 < V_X < 1/6
     - 1001
     - 50
     - 10
   * - -0.9 < V_X < -5/6
     - 0001
     - -520
     - 24
   * - 5/6 < V_X < 0.9
     - 1110
     - 520
     - 24

Every other bin leaves at least 28 mV. The comparator offset must therefore stay under 10 mV at every corner, against a 3 sigma of 4.2 mV at tt from the input pair alone (datasheet section 1.3).

3. DOUT latency and the release of RST
--------------------------------------

model::dout gives DOUT after each rising CLK edge once RST has fallen. Decision b[k] is latched at the start of phase 1 of clock k + 1 and leaves the DOUT register one edge later, so the first DOUT after RST is the decision on the reset state, which is discarded, and a code of K bits needs K + 2 rising edges. The tests read the table code from exactly K + 2 edges at every bin centre (review finding R4) and find no code in K + 1.

When RST falls while CLK is high and nothing holds it, the phase 2 that follows integrates at once, and the first latch already sees u2[1]. The code read after discarding the first decision is then shifted by one (0011 instead of 1001 at x = 1/12). Holding the internal reset to the first rising CLK edge after RST falls gives the same DOUT in both cases, which is the rule for the clock generator of design review case S3.

4. State ranges
---------------

``tclsh model/run.tcl`` runs the delaying form with a -6 dBFS sine over 65,536 clocks at two tone frequencies and two phases. The largest peaks are |u1| = 2.241 and |u2| = 4.213 reference units, at 19.6 kHz. With a1 = 0.4 and g = 1/5 they use 77 % and 72 % of the OTA output window of 0.25 V to 0.95 V per side, which confirms the capacitor ratios of review finding R2. The sizing script takes these peaks as its inputs.

5. In-band SNDR of the loop
---------------------------

The same command writes the model's bitstream at -6 dBFS and passes it through benches/fft.py for each record length below, at eight record starts from clock 64. The table gives the least and the most SNDR over the eight starts, next to Eq. 1 of "Comparison of sigma-delta converter circuit architectures in digital CMOS technology" (section 2) at M = 128, lowered by the 6 dB of the tone.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 18 18 18

   * - N
     - Bin
     - Window
     - least (dB)
     - most (dB)
     - Eq. 1 (dB)
   * - 2048
     - 1
     - rectangular
     - 39.70
     - 81.60
     - 94.22
   * - 2048
     - 3
     - rectangular
     - 88.61
     - 88.61
     - 94.22
   * - 2048
     - 3
     - Hann
     - 87.72
     - 87.76
     - 94.22
   * - 16,384
     - 9
     - rectangular
     - 85.55
     - 85.55
     - 94.22
   * - 16,384
     - 9
     - Hann
     - 84.82
     - 84.82
     - 94.22
   * - 65,536
     - 33
     - rectangular
     - 54.20
     - 84.64
     - 94.22
   * - 65,536
     - 33
     - Hann
     - 85.09
     - 85.09
     - 94.22

The loop gives about 85 dB of in-band quantisation SNDR, 9 dB under Eq. 1, which restates review finding R10 with this model's figures. The sizing script uses 85.1 dB.

The rectangular window is not safe for a bitstream. Its quantisation error does not repeat in N clocks, so the states at the two ends of the record differ, and that step puts a flat floor into every bin. Depending on where the record starts, the same bitstream then reads 30 dB to 42 dB low (39.70 dB at N = 2048 and 54.20 dB at N = 65,536 above). When the loop happens to settle into a pattern that repeats in N clocks, as for bin 3 at N = 2048, every start reads the same. A Hann window reads every start within 0.05 dB. benches/fft.py keeps the rectangular window as its default, as specified, and takes --window hann, with each tone read over its bin and both neighbours. The choice for the sdm_fft bench stays open on the pending list, since with a Hann window N = 2048 leaves only bins 1 and 8 for noise once the tone and its harmonics are set aside, and a tone on bin 3 puts its third harmonic out of band (design review case S2).

6. Third harmonic and the band
------------------------------

Design review case S2 is shown with the same model. The input passes x - 0.016 x^3 ahead of the ideal loop, which gives the -6 dBFS tone a third harmonic of -60 dBc, and ``tclsh model/run.tcl`` reads the bitstream with a Hann window from clock 64.

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 22 18 18

   * - N
     - Bin
     - Tone (kHz)
     - Third harmonic
     - sndr_db
     - thd_db
   * - 2048
     - 3
     - 7.50
     - bin 9, out of band
     - 67.70
     - -89.75
   * - 4096
     - 3
     - 3.75
     - bin 9, in band
     - 59.88
     - -59.90
   * - 16,384
     - 9
     - 2.81
     - bin 27, in band
     - 60.00
     - -60.02

With the harmonic in band the SNDR reads the 60 dB that the distortion allows, in the short and the long record alike. With the tone on bin 3 of a 2048-point record the harmonic falls out of band, and only the skirt of its window lobe on bin 8 is counted, so the reading depends on the window rather than on the distortion. The sdm_fft tone must therefore keep its second and third harmonics in band in both forms, which is the rule of case S2.

7. Code yield with offsets
--------------------------

``tclsh model/yield.tcl`` runs the code test of section 2 with the input offsets of both OTAs and of the comparator. Each OTA offset steps onto its output when the OTA comes out of reset and adds its charge on every sampling capacitor of its integrator once a clock, so an offset of OTA 2 reaches the comparator as (1 + 0.9 k) times itself after k clocks (Cu2 + Cx2 + Cd2 = 0.9 Cf2), and an offset of OTA 1 reaches it through Cu2. The comparator offset moves each decision's threshold. With the earlier decisions unchanged each comparator input is linear in an offset, so the least offset that breaks a code follows exactly from the offset-free inputs and their sensitivities. A Monte Carlo over 10,000 dies with normal offsets from a fixed seed then gives the fraction of dies with every code right. The table gives the run of ``make model`` with the measured sigmas of datasheet section 2.11 (3.11 mV for each OTA and 1.40 mV for the comparator pair).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Offset alone
     - breaks a code at (mV)
     - bin and clock
     - dies with every code right
   * - OTA 1
     - 11.43
     - 1 and 10, clock 3
     - 99.97 %
   * - OTA 2
     - 5.26
     - 5 and 6, clock 1
     - 91.07 %
   * - comparator
     - 10.00
     - 5 and 6, clock 1
     - 100 %

With all three offsets 88.34 % of dies give every code right. The breaking values agree with the charge model of review finding T3 (5.3 mV, 11.4 mV and 10 mV), and the comparator's equals the least decision of the code table in section 2. tests/yield.test checks an offset just past and just under each breaking value in the simulation, the (1 + 0.9 k) growth by hand, zero sigmas, both orders of unequal OTA sigmas and garbled inputs.
