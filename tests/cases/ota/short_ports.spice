* Stand-in written for ota_loop.test: the macromodel one port short, VSS missing from its ports
* Per side: gm1 125 uS into 200k and C1 0.2p, gm2 450 uS into R2 88k and
* CL 0.2p, Miller Cc 0.6p, inputs 0.1p. The first-stage load is a 52.5 uS
* diode less a 47.5 uS cross-coupled pair, so it is 10k in common mode.
* R2 runs to VDD/2 with added square and cube terms, so the small-signal
* output conductance rises away from mid-rail. CMC pulls 200 uS times
* (CMC - IBIAS - 20 mV) out of each output, and VCMI is VDD/4.
.subckt ota INP INN OUTP OUTN CMC VCMI IBIAS RST VDD

* Inputs
CINP    INP     VSS     0.1p
CINN    INN     VSS     0.1p

* First stage
G1P     N1P     VSS     INP     INN     62.5u
G1N     N1N     VSS     INN     INP     62.5u
GDP     N1P     VSS     N1P     VSS     52.5u
GDN     N1N     VSS     N1N     VSS     52.5u
GXP     N1P     VSS     N1N     VSS     47.5u
GXN     N1N     VSS     N1P     VSS     47.5u
C1P     N1P     VSS     0.2p
C1N     N1N     VSS     0.2p

* Miller capacitors
CCP     N1P     OUTP    0.6p
CCN     N1N     OUTN    0.6p

* Second stage
G2P     OUTP    VSS     N1P     VSS     450u
G2N     OUTN    VSS     N1N     VSS     450u
EMID    MID     VSS     VDD     VSS     0.5
R2P     OUTP    MID     88k
R2N     OUTN    MID     88k
BSWP    OUTP    MID     I = v(OUTP, MID) * v(OUTP, MID)
+       * (0.421 + 1.918 * v(OUTP, MID)) / 88k
BSWN    OUTN    MID     I = v(OUTN, MID) * v(OUTN, MID)
+       * (0.421 + 1.918 * v(OUTN, MID)) / 88k
CLP     OUTP    VSS     0.2p
CLN     OUTN    VSS     0.2p

* Common-mode control
VREF    REF     IBIAS   dc 20m
GCP     OUTP    VSS     CMC     REF     200u
GCN     OUTN    VSS     CMC     REF     200u
CCMC    CMC     VSS     0.1p

* Bias, supply and reset
EVCMI   VCMI    VSS     VDD     VSS     0.25
RBIAS   VDD     IBIAS   50k
IQ      VDD     VSS     150u
RRST    RST     VSS     1g
.ends ota
