Modulator sizing
================

The oversampling ratio and the capacitors of the modulator are set from a noise budget built on the equations of "Comparison of sigma-delta converter circuit architectures in digital CMOS technology" (section 2, Eq. 1, and section 3.1, Eqs. 3 to 6). Every figure below was printed by ``make sizing`` (which runs ``tclsh sizing/sizing.tcl``) on 2026-12-23 with its default inputs. The script takes each input as an option (``tclsh sizing/sizing.tcl --help`` lists them), so a figure from a later bench replaces its estimate without any edit.

1. Chosen values
----------------

The sampling rate of 5.12 MHz and the 20 kHz band fix M = 128. At that ratio the script picks the least sampling capacitor that reaches the binding SNDR row of 70 dB plus a margin of 8 dB at the hot corner (358 K), in whole MIM units of 80 fF for which Cf1 = Cs1 / a1 is whole as well. The capacitors of the second integrator follow from a1 = 0.4 and g = 1/5 as the least whole set.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Capacitor, per half
     - Units
     - pF
     - Role
   * - Cs1
     - 10
     - 0.80
     - input sampling, first integrator
   * - Cf1
     - 25
     - 2.00
     - first integrator feedback, a1 = 0.4
   * - Cf2
     - 10
     - 0.80
     - second integrator feedback
   * - Cu2
     - 5
     - 0.40
     - samples u1
   * - Cx2
     - 2
     - 0.16
     - samples the input, then the DAC level
   * - Cd2
     - 2
     - 0.16
     - extra DAC branch

The 8 dB margin is left for distortion, parasitic capacitance, settling and the spread of the FFT. A margin of 9 dB cannot be met at M = 128 with these inputs, since the best Cs1 (0.96 pF) reaches 78.6 dB. The least octave of M at which the picked Cs1 meets the target is 128 itself.

2. Noise budget
---------------

The budget at the chosen values is given below as noise referred to the input, against the -6 dBFS tone (0.3 V differential peak, 0.212 V rms).

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Source
     - Basis
     - uV rms
     - SNR (dB)
   * - quantisation
     - loop model at M = 128, input
     - 11.79
     - 85.1
   * - kT/C of both phases
     - Eq. 4, doubled
     - 19.65
     - 80.7
   * - OTA 1 noise, flicker included
     - .noise of ota_loop at ss_hot, input
     - 11.80
     - 85.1
   * - second integrator
     - kT/C, first-order shaped
     - 0.93
     - 107.1
   * - settling, gm = 88 uS, I_SR = 16 uA
     - Eq. 5 per half, times 4
     - 0.87
     - 107.7
   * - jitter of 50 ps
     - Eq. 6
     - 0.19
     - 120.8
   * - total
     -
     - 25.8
     - 78.3

The single-ended equations are extended to the fully differential circuit as follows. Each half is the paper's circuit with half the differential swing. Errors that are equal and opposite in the two halves add in amplitude, so the settling term of one half, evaluated with a swing of 0.6 V peak to peak, is multiplied by 4. The kT/C noise of the two halves is uncorrelated and adds in power, so Eq. 4 is doubled. Quantisation and jitter are taken on the differential swing of 1.2 V peak to peak. Eq. 4 is used in its short form 4 kT / (M Cs), which holds the OTA's thermal noise.

The quantisation term is the loop model's figure at -6 dBFS and M = 128 (85.1 dB with a Hann window over 65,536 clocks, model report section 5), scaled with M as Eq. 3 (15 dB an octave) for other ratios. The OTA term is the input-referred noise of OTA 1 in the first integrator's phase-2 network, integrated from 10 Hz to 20 kHz at ss_hot with flicker noise included (datasheet section 2.10). It replaces the first estimate of 10.1 uV for the input pair alone, and it costs 0.2 dB of the total. The paper neglects 1/f noise (section 3.1), but this band reaches down to DC and OTA 1 has no chopping, so the term is kept. With 80 uV rms of flicker noise, the figure of design review case S4, ``tclsh sizing/sizing.tcl --flicker 80e-6`` finds no Cs1 that reaches the target, and the best is 68.2 dB at 0.96 pF, under the binding row.

A charge into the second integrator is first-order shaped on its way to the output, so its white kT/C noise keeps a share of pi^2 / (3 M^3) in band. Cx2 and Cd2 enter with the weight of the input, and Cu2, which samples u1 in volts, with a weight of 1 / a1.

3. OTA 1 and the settling term
------------------------------

The settling term is kept at least 10 dB under the noise that the target allows, that is at 88 dB or more. The figures below are the OTA needs that follow from it at Cs1 = 0.8 pF.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - least gm at I_SR = 16 uA
     - 69.7 uS
   * - gm / (2 pi Cs1) at that gm
     - 13.9 MHz
   * - gm / (2 pi Cs1) at gm = 88 uS
     - 17.5 MHz
   * - least I_SR at gm = 88 uS
     - 3.11 uA
   * - OTA 1 tail at gm = 88 uS, gm / ID = 15.8 per volt
     - 11.1 uA

Eq. 5 takes a whole clock period with a time constant of Cs / gm, so gm / (2 pi Cs1) is the rate it assumes. K_int of Eq. 5 is least at I_SR = Vh a1 gm / (1 + a1), where Vh = 0.6 V is the peak-to-peak swing of one half, that is at 15.1 uA for 88 uS, and grows again above it. A faster slew cannot slow the settling, so the printed K_int only holds below that current, and the script searches for the least slew current only up to it.

Review finding R9 asked for Eq. 5 at given OTA figures. The table below gives it at Cs1 = 0.8 pF for the failing case of the finding, for the first estimate of OTA 1, for the gm of the input pair at ss_hot from ota_settle with the 16 uA tail, and for the Miller OTA read as one pole (datasheet section 2.9). A Miller OTA settles with a time constant of about Cc / (beta gm1), so its gm in Eq. 5, whose time constant is Cs1 / gm, is beta gm1 Cs1 / Cc, 0.597 x 108 uS x 0.8 pF / 1.68 pF = 30.7 uS with the Miller array at high capacitance, and its slew current scales alike to 4.5 uA.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - gm (uS)
     - I_SR (uA)
     - settling SNR (dB)
   * - 62
     - 8
     - 79.8
   * - 88
     - 16
     - 107.7
   * - 108.0 (pair gm)
     - 16 (tail)
     - 128.8
   * - 30.7 (Miller, one pole)
     - 4.5
     - 46.9

The finding gave 57 dB and 83 dB for these two cases at Cs1 = 1 pF without showing how Eq. 5 was read for the differential circuit. ``make sizing`` prints both cases at 1 pF as well. There the script's reading, per half and times 4, gives 66.6 dB and 89.0 dB, and Eq. 5 taken once with the whole differential swing gives 61.1 dB and 86.9 dB. Every reading agrees with the finding that 62 uS and 8 uA fall short and that 88 uS and 16 uA clear the target. Read with the pair's own gm, Eq. 5 leaves the settling term 50 dB under every other term, and read as one pole of the Miller OTA it falls 23 dB under the binding row. The transient of ota_settle lies between the two. At ss_hot the integrator is 0.66 % to 0.74 % short of its step at the end of phase 2 (datasheet section 2.9), which is a gain error for the linear share of the settling and noise only for the rest. The budget keeps 88 uS and 16 uA until sdm_fft measures the settling in the loop, and the open case stands in signoff/pending (plan:case:settle_ss_hot).

4. Integrator swing
-------------------

Review finding R2 is checked against the OTA output window of 0.25 V to 0.95 V per side, with the largest state peaks that ``make model`` finds at -6 dBFS over 65,536 clocks (|u1| = 2.24 and |u2| = 4.21 reference units, model report section 4) as inputs.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 15 15 15 15

   * - Integrator
     - Peak
     - Gain
     - Low (V)
     - High (V)
     - Window used
     - Margin (mV)
   * - 1
     - 2.24
     - a1 = 0.4
     - 0.331
     - 0.869
     - 77 %
     - 81
   * - 2
     - 4.21
     - g = 0.2
     - 0.347
     - 0.853
     - 72 %
     - 97

5. The 80 dB stretch row
------------------------

The stretch row of 80 dB is out of reach with the 8 dB margin, because the quantisation term alone stands at 85.1 dB. Without margin it needs Cs1 = 1.6 pF. To keep the settling exponent of Eq. 5, gm and the slew current scale with Cs1, so the OTA 1 tail doubles from 11.1 uA to 22.3 uA, and the MIM area of Cs1 and Cf1 of both halves grows from 6,006 um2 to 12,012 um2 at the unit pitch of 85.8 um2. A higher order or a multi-bit quantiser would be needed to carry the margin as well.

6. The paper's own values
-------------------------

The first run evaluates Eqs. 1 and 3 to 6 with Table 1 of the paper (Vpp = 1 V, f0 = 25 kHz, gm = 5 mS, Cs = 1 pF, Cf = 4 pF, I_SR = 0.3 mA, 50 ps of jitter) for M from 16 to 8192. Table 1 gives no temperature, so 300 K is used. The printed equations and the paper's statements compare as follows.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Statement
     - Paper
     - Printed equations
   * - thermal noise dominant
     - 128 < M < 256 (Fig. 6)
     - largest term from M = 128 to 4096, equal to quantisation noise at M = 70.4
   * - settling noise dominant
     - above M = 256 (Fig. 6)
     - only at M = 8192, under -140 dB up to M = 4096
   * - total at or under -89 dB
     - M from 64 to 362 (section 4)
     - M from 53.3 to 9308
   * - SNR at M = 256
     - 101 dB, behavioural (Fig. 5)
     - Eq. 1 gives 115.3 dB at full scale

The lower edge agrees once M is read in octaves, since 64 is the first octave that meets -89 dB (the total is -92.0 dB there). The upper edge and the settling region do not agree. With Table 1 the exponent of Eq. 5, gm / (2 f0 M Cs), is 100,000 / M, so at M = 362 the settling term is near -1230 dB. The stated edge of 362 would need an exponent about 20 times smaller. No constant is changed to close the gap, and the design run relies on the form as printed. Table 1 also gives Cf = 4 pF as an integrator gain of 2, while Cs / Cf is 0.25 and section 2 speaks of stage gains of 0.5. The run keeps Cf = 4 pF as printed.

Eq. 1 and Eq. 3 agree with each other exactly, since Eq. 1 is Eq. 3 against a full-scale sine of Vpp / 2 amplitude. The 14.3 dB between Eq. 1 and the paper's behavioural 101 dB is a gap of the same kind as the 9.1 dB between Eq. 1 at M = 128 (94.2 dB at -6 dBFS) and the loop model figure of 85.1 dB, because Eq. 1 assumes an ideal noise transfer function with unit stage gains.
