Design review
=============

1. Findings of the first review
-------------------------------

The plan of the modulator was reviewed once before any design work, in three passes: ordinary operation, limits and mode changes, and budgets. The twelve findings are kept below with the failing case, the fix taken into the plan and the test or run that must cover each. A finding stays open until that test or run exists in this repository and passes. The figures of the failing cases are those of the plan's review, worked with the kit's models and small numeric models, and were not run again here unless a run of this project is named.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 10 22 14 4

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - Switched-capacitor CMFB on the first-stage NMOS loads is positive feedback
     - A capacitive CMFB does not invert and the path from the NMOS load gates to the output does not invert either. The plan's review simulated dVocm/dVctl at +283 V/V to +292 V/V at the three corners, and the closed loop took both outputs to 1.2 V within 1 us.
     - blocks ota_gain, ota_pm and sndr
     - The CMFB acts on the gates of the second-stage PMOS loads, and the first stage sets its own common mode.
     - ota_loop reports the sign and phase margin of the common-mode loop at three corners
     - closed: ota_loop breaks the common-mode loop at the CMFB's control pin and prints +1 with 102 to 107 degrees of margin in all three networks at the three corners (signoff run at commit 81b13a2, datasheet section 2.4)
   * - R2
     - The first integrator used 96 % of the OTA output window at -6 dBFS
     - With a1 = 0.5 a peak of 2.24 reference units swings 0.263 V to 0.937 V per side against a window of 0.25 V to 0.95 V, and a window 17 mV narrower dropped the model's SNDR under 70 dB.
     - little margin on sndr
     - a1 = 0.4 and g = 1/5, so Cf1 = Cs1 / 0.4, which the sizing report sets at 2.0 pF
     - make model prints the state peaks (model report section 4, tests/run.test), make sizing prints both swing margins (sizing report section 4), and ota_loop reports the gain with the outputs held 0.6 V and 0.7 V apart
     - closed: 54.0 dB to 56.5 dB with the outputs 0.6 V apart (row ota_gain_swing) and 51.8 dB to 55.2 dB 0.7 V apart at the three corners (datasheet section 2.4); at ff 85 C 1.14 V the first reads 48.1 dB and stands as a listed case
   * - R3
     - The code test left the comparator 6.25 mV at its narrowest decision
     - With g = 1/8 the first decision in the bins next to zero is g x 0.6 V / 12. A comparator that only meets the 20 mV row (sigma 6.7 mV) exceeds that on 35 % of dies.
     - margin on dc_codes
     - g = 1/5 gives 10 mV, and the comparator input pair ccpair_n_w32_l1_f8_abba is sized for a 3 sigma offset well under it (datasheet section 1.3).
     - comp_offset at three corners, and the code-test yield over 40 mismatch samples outside CI. The code generator prints the least comparator input of every bin (10 mV next to zero, model report section 2).
     - least decision covered by make model, comp_offset and the yield open
   * - R4
     - Reset followed by four clocks reads stale bits
     - b[k] is latched in phase 1 of clock k + 1 and DOUT registers it one edge later, so four edges give the reset-state decision and two or three code bits. RST cleared neither the SR latch nor the DOUT register.
     - blocks dc_codes
     - RST clears the latch and the register, the first decision is discarded and K + 2 edges are read.
     - sdm_codes, and a model test of the DOUT latency (tests/codes.test, model report section 3)
     - model test covered, sdm_codes open
   * - R5
     - Shorting Cf for reset moves the OTA inputs to 0.6 V
     - The summing nodes follow the 0.6 V output common mode, the PMOS pair then needs a source above 1.2 V at ss and -40 C, and the common mode recovers only by 2/3 a clock through the code test.
     - blocks dc_codes at the crossing
     - RST ties the summing-node plate of each Cf to VCMI and its output plate to VCM.
     - sdm_codes at three corners and at the ss, -40 C crossing
     - open
   * - R6
     - A nulling transmission gate at mid-rail collapses the phase margin when cold
     - The plan's review found a gate held on at 0.59 V going from 10 kOhm at tt to 196 kOhm at ss and -40 C (357 kOhm at 1.14 V), which cuts Cc out and leaves 18 to 23 degrees.
     - blocks ota_pm at the crossing
     - plain Miller compensation with no nulling gate, the right-half-plane zero above 140 MHz
     - ota_loop at three corners and at the ss, -40 C, 1.14 V crossing
     - closed: plain Miller capacitors, 70.5 to 70.8 degrees in phase 2 at the three corners and 71.8 degrees at ss -40 C 1.14 V (datasheet sections 2.4 and 2.5)
   * - R7
     - The quarter-width tail faults are probably not caught
     - The first-stage gain falls only 1.8 dB at a quarter of the tail current, the phase margin rises, and a slew model gives 73 dB of SNDR at Cc = 0.34 pF.
     - fault coverage
     - Expected misses are listed with their figures. The design is not changed to catch them.
     - the two fault entries, with ota_settle figures of the patched copy
     - the gain entry is in signoff/enamel.toml and not caught: the patched copy keeps 54.9 dB to 55.5 dB (datasheet section 2.7), a listed miss; the SNDR entry and ota_settle of the patched copy wait for their benches
   * - R8
     - The CI time did not close
     - The plan's review timed a 153-transistor calibration deck at 143 timepoints a clock and 1.3 ms each. Ten long runs of 4,096 clocks came to 63 to 125 minutes on two cores, and trnoise at 1 ns multiplied the timepoints by 6.9.
     - blocks the 60-minute CI limit
     - short form of 2,048 clocks, SNDR faults on a tt-only row, one trnoise sample a clock away from the edges, a measured budget under 50 minutes
     - the CI time recorded in the README, and a 100-clock timing run of the extracted modulator
     - open
   * - R9
     - The settling term with the real gm costs 20 dB
     - Eq. 5 with gm = 62 uS (pfet lvt at 4 uA, ss_hot), Cs1 = 1 pF and an 8 uA slew current gives 57 dB.
     - margin on sndr
     - OTA 1 tail of 16 uA (gm about 88 uS). The gm of the OTA input pair ccpair_p_w48_l0p35_f8_abba at 8 uA and ss_hot is given in datasheet section 1.2.
     - the sizing script prints Eq. 5 with gm and slew current as inputs (sizing report section 3), with rows for the pair's gm from ota_settle and for the Miller OTA read as one pole
     - covered: with the pair's 108 uS at ss_hot Eq. 5 gives 128.8 dB, with the Miller reading 46.9 dB, and the transient of ota_settle leaves 0.66 % to 0.74 % of the step at ss_hot (datasheet section 2.9), which U5 keeps open
   * - R10
     - Quantisation noise was overstated
     - The loop model gives 84.9 dB in band at -6 dBFS (82.9 dB at N = 4096), not 88 dB.
     - minor
     - budget total restated as about 79 dB
     - make model prints the in-band SNDR against Eq. 1 (model report section 5), and make sizing takes it as an input
     - covered
   * - R11
     - MIM area about twice the estimate
     - In the plan's review, per-unit metal3 bottom plates, rule capm.11 (1.34 um) and metal3 routing gave a unit pitch of 7.8 um by 11 um, and the count came to about 230 units with dummies. As drawn (datasheet section 1.7), the pitch is 12.415 um by 10.955 um for the first integrator's four groups, 14.975 um by 13.595 um for the second integrator's eight and 13.695 um by 12.275 um for the OTA's six, because each channel holds a track or bus a group between VSS guards. The three arrays hold 238 units with two OTA arrays and take 39,464 um2, about twice the 20,000 um2 of architecture section 4.3.
     - margin on area
     - area restated as about 40,000 um2 of 80,000 um2, recounted from drawn units before the modulator layout; with the drawn arrays the recount comes to about 58,000 um2
     - the area row and a floor-plan count in the modulator layout
     - open
   * - R12
     - Input switches at mid-rail are weak when cold
     - A 2/0.35 gate at 0.6 V is 17 kOhm at tt and 210 kOhm at ss and -40 C, so a 10 ns time constant on 1 pF needs 40 um to 90 um per device.
     - margin at the crossing
     - The input sampling switch tgate_wn112_wp112_l0p35_f14 is sized at the ss, -40 C, 1.14 V crossing (datasheet section 1.1).
     - switch resistance run at the crossing (tgate_ron.sp), recorded in datasheet section 1.1
     - covered

2. Cases of the second review
-----------------------------

A second reading of the plan and the specification found the four cases below. Each holds for the plan as written. None of the parts they concern is built yet, so each rule is recorded here and the case stands in signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 20 36 26 14

   * - Id
     - Case
     - Why it holds
     - Rule for the part
     - Pending key
   * - S1
     - Reset leaves an offset-dependent charge on the integrators
     - During RST the OTA runs open loop against the reset switches. With 1 mV of offset, a first-stage gain near 30 and gm2 = 300 uS, each output drives 1 mV x 30 x 300 uS / 2 = 4.5 uA into its switch, so even 1 kOhm leaves 9 mV on Cf2 against a 10 mV narrowest decision. dc_codes runs without mismatch and would not see it. The small switch tgate_wn2_wp2_l0p35_f1 at 0.6 V and tt (datasheet section 1.1) would leave about 77 mV.
     - Both OTA output branches are off while RST is high, so that only VCM sets the output plates. sdm_codes runs on the schematic with OTA mismatch before the layout starts. ota_settle now applies the 3-sigma offset and misses 1 mV at some corners for causes of its own (datasheet section 2.12).
     - plan:case:reset_offset
   * - S2
     - The SNDR bench can leave the third harmonic out of band
     - At N = 2048 a bin is 2.5 kHz and the band ends at bin 8, so a tone in bin 3 or above puts its third harmonic out of band, and HD3 of -60 dBc would pass the 70 dB row. The loop model with a third harmonic of -60 dBc reads 60 dB when the harmonic is in band and a window-dependent 67.7 dB when it is not (model report section 6).
     - The sdm_fft tone sits where its second and third harmonics fall in band in both the short and the full form, sndr_db counts them, and N is never below 2048.
     - plan:case:tone_hd3
   * - S3
     - Code and latency depend on the clock half in which RST falls
     - If RST falls while CLK is high, the next phase 2 integrates with the DAC at none and the first rising edge latches b[1] instead of the reset state, so the user discards a code bit. The loop model shows the shift (1001 read as 0011 at x = 1/12) and that the hold removes it (model report section 3).
     - The internal reset is held until the first rising CLK edge after RST falls, so that both cases start with a full phase 1. sdm_codes releases RST in each clock half.
     - plan:case:reset_phase
   * - S4
     - No budget or bench holds OTA flicker noise
     - The band reaches down to DC and OTA 1 has no chopping, yet sdm_fft injects only kT/C. 80 uV of input-referred flicker noise would leave about 68 dB while the bench reads near 79 dB. The sizing script now holds a flicker term, 10.1 uV for the input pair alone, and with 80 uV it finds no Cs1 better than 68.2 dB (sizing report section 2).
     - .noise of the OTA in its integrating network, flicker included, integrated to 20 kHz at three corners, with that power added to the sdm_fft noise source. ota_loop runs it (datasheet section 2.10), and sdm_fft waits.
     - plan:case:ota_flicker

3. Findings of the review of the plan's changes
-----------------------------------------------

The plan was changed for the four cases above, for the load cases of the OTA and for the sizing now in this project (Cs1 0.8 pF, Cf1 2.0 pF), and was reviewed again. The five findings below are the review's, with its figures. Each is covered once its test or run exists here and passes, and until then it stands in signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 22 14 12

   * - Id
     - Finding
     - Failing case
     - Covered by
     - Status
     - Pending key
   * - T1
     - No short form of 2048 clocks keeps both harmonics in band
     - With a Hann window DC takes bins 0 and 1 and every tone three bins, so the tone needs bin 3 or above while its third harmonic must end by bin 8. No bin does both.
     - fft.py takes any N from 2048 whose tone bin is coprime with N, with tests at N = 2560 and the tone at bin 3 (tests/fft.test). sdm_fft must then print the bins of the tone and both harmonics at N = 2560.
     - fft.py covered, sdm_fft open
     - plan:case:fft_short_form
   * - T2
     - CI time does not close at the measured cost a clock
     - At 0.24 s a clock for 153 transistors and about 0.48 s for 300, the long transients alone take 122 core-minutes, or 61 minutes on two cores before comp_offset, DRC, LVS and the tests.
     - the 100-clock timing run of the extracted modulator, which must show at most 0.35 s a clock, and the CI time recorded in the README
     - open
     - plan:case:ci_time
   * - T3
     - OTA offset breaks the code test on mismatched dies
     - An offset of OTA 2 reaches the comparator as (1 + 0.9k) times itself after k clocks. A charge model breaks a code at 5.3 mV of OTA 2 offset, 11.4 mV of OTA 1 offset or 10 mV of comparator offset, so a pfet pair sigma of 3.1 mV to 3.8 mV loses about one die in five.
     - the code-yield run over 40 mismatch samples outside CI, and the loop model's prediction from the measured sigmas, both printed in the datasheet
     - prediction covered: 88.3 % of dies with every code right from an OTA sigma of 3.11 mV and a comparator sigma of 1.40 mV, and the breaking offsets of the finding reproduced (datasheet section 2.11); the measured yield waits for sdm_codes
     - plan:run:code_yield
   * - T4
     - The flicker budget leaves out the first-stage NMOS loads
     - An nfet_01v8_lvt load at 8 uA adds 14 uV (8/2 um) to 26 uV (4/1 um) in band, referred to the input, which takes the budget from 78.5 dB to between 77.3 dB and 75.3 dB.
     - the OTA noise run at three corners, split into pair, loads and the rest, with its total in the sizing budget
     - covered: the loads carry about as much as the pair (datasheet section 2.10)
     - none
   * - T5
     - A small reset switch cannot discharge Cf in time while the OTA outputs are off
     - The small switch tgate_wn2_wp2_l0p35_f1, at its resistance at ss, -40 C and 1.14 V (datasheet section 1.1), discharges 2.0 pF with a time constant of 0.82 us, 26 clocks to reach 1 mV, so a RST of two clocks leaves 0.30 V on Cf1.
     - the OTA reset bench at three corners and the crossing, the least RST width in the datasheet, and sdm_codes at the crossing
     - open: the output-plate switch is drawn and in ota_settle, but at the crossing the summing-node switches leave 6.7 mV to 7.5 mV after one clock of reset (datasheet section 2.12)
     - plan:case:reset_switch

4. Sizing of the first primitives
---------------------------------

The first variants were sized with R3, R9 and R12 in mind, from the characterisation decks whose figures stand in section 1 of the datasheet. The input sampling switch needs 112 um per device rather than the 40 um to 90 um first estimated. The OTA input pair gives more gm than the 88 uS assumed, and its length is kept at 0.35 um for the headroom of the tail source at the crossing. The comparator pair needs 32 um by 1 um per side, four times the area first drawn, because the kit's mismatch models give 7.3 mV um to 8.3 mV um for sigma x sqrt(WL). Only the switch resistance run at the crossing closes a finding (R12). The other findings are covered only by the bench of the finished block.

5. Findings of the project's own runs
-------------------------------------

The runs of this project found the cases below, which no review had named. Each is recorded here and stands in signoff/pending until the part that it concerns is mended or built.

.. list-table::
   :header-rows: 1
   :widths: 4 20 36 26 14

   * - Id
     - Case
     - Why it holds
     - Rule for the part
     - Pending key
   * - F1
     - A rectangular window misreads the SNDR of a bitstream
     - The quantisation error of a bitstream does not repeat in N clocks, so the step between the two ends of the record puts a flat floor into every bin. The loop model's bitstream read 39.70 dB instead of up to 81.60 dB at N = 2048, depending only on where the record starts (model report section 5).
     - sdm_fft reads its record with a window that suppresses the step (Hann in benches/fft.py), with N large enough to keep the tone, its second and third harmonics and some noise bins apart in band.
     - own:case:fft_window
   * - F2
     - VCMI is too weak for the switches that return to it
     - VCMI is the replica node of the OTA with 1 uA of sink current. In ota_settle the reset switches dump the common-mode charge of Cf1 into it, and it rises to 0.64 V at tt, which takes the tail's headroom (datasheet section 2.12).
     - VCMI is buffered or decoupled so that the top-plate and reset switches cannot move it by more than a few millivolts.
     - own:case:vcmi_weak
   * - F3
     - The release of the reset kicks the common-mode control
     - When RST falls the header of the second-stage loads turns on and their common source jumps by about 0.34 V, which couples into CMC through the loads' gate capacitance, and the output common mode falls until the CMFB's refresh brings it back (datasheet section 2.12).
     - CMC is held at its refresh level until the header has turned on, or the output branches are turned off in a way that leaves the loads' source still.
     - own:case:release_cm
   * - F4
     - Schematic primitives flatter the OTA
     - Extracted primitives and the Cu2 input switch take phase 1 under 55 degrees at ff_cold, and 0.1 % settling beyond 93 ns (datasheet sections 2.4, 2.9).
     - OTA figures come from extracted primitives.
     - enamel:spec:ota_pm_ph1
