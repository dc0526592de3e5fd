* ----------------------------------------------------------------------------
* ota.spice : single-pole transconductor stand-in of the OTA
* ----------------------------------------------------------------------------

* OUTP takes settle_imax tanh(settle_gm (INP - INN) / settle_imax) and OUTN
* its negative, so a large settle_imax leaves it linear; the test sets both
* as .param values. RST is only loaded: the outputs keep driving through a
* reset, where the real OTA turns its output branches off.
.subckt ota INP INN OUTP OUTN CMC VCMI IBIAS RST VDD VSS

* Probe of the bench's gm read
XPAIR   VDD     VSS     probe_pair

* Inputs
CINP    INP     VSS     100f
CINN    INN     VSS     100f

* Transconductor
BOP     VSS     OUTP    I = settle_imax * tanh(settle_gm * v(INP, INN) / settle_imax)
BON     VSS     OUTN    I = -settle_imax * tanh(settle_gm * v(INP, INN) / settle_imax)

* Outputs
VMID    MID     VSS     0.6
ROP     OUTP    MID     1g
RON     OUTN    MID     1g
COP     OUTP    VSS     150f
CON     OUTN    VSS     150f

* Bias and control pins
VREF    REF     VSS     0.3
RVCMI   REF     VCMI    10
RBIAS   VDD     IBIAS   50k
RCMC    CMC     VSS     1g
RRST    RST     VSS     1g
.ends ota
