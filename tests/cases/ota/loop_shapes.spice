* Stand-in written for ota_loop.test: a loop shape set by .param values
* Differential gain shape_gm times Z times P, where Z is shape_r0 across
* shape_c0 in series with a tank (shape_rt, shape_lt, shape_ct) and P is
* the pole of shape_rp and shape_cp. Inputs are 0.1p, as in ota.spice.
* Each output is a source behind 1 Ohm, and their common mode is VDD/2
* less (CMC - IBIAS). The bench holds CMC at IBIAS plus the output common
* mode less VCM, so the outputs settle at VDD/2.
.subckt ota INP INN OUTP OUTN CMC VCMI IBIAS RST VDD VSS

* Inputs
CINP    INP     VSS     0.1p
CINN    INN     VSS     0.1p

* Gain and impedance
GA      VSS     A       INP     INN     {shape_gm}
R0      A       T       {shape_r0}
C0      A       T       {shape_c0}
RT      T       VSS     {shape_rt}
LT      T       VSS     {shape_lt}
CT      T       VSS     {shape_ct}

* Pole
EB      B       VSS     A       VSS     1
RP      B       C       {shape_rp}
CP      C       VSS     {shape_cp}

* Outputs and control pin
CCMC    CMC     VSS     0.1p
EMID    MID     VSS     VDD     VSS     0.5
ECM     CM      MID     CMC     IBIAS   -1
EOP     OP      CM      C       VSS     0.5
EON     ON      CM      C       VSS     -0.5
ROP     OP      OUTP    1
RON     ON      OUTN    1

* Bias and reset
EVCMI   VCMI    VSS     VDD     VSS     0.25
RBIAS   VDD     IBIAS   50k
RRST    RST     VSS     1g
.ends ota
