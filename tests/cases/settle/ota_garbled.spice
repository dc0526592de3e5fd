* ----------------------------------------------------------------------------
* ota_garbled.spice : OTA stand-in placing an undefined subcircuit
* ----------------------------------------------------------------------------

* The transconductor sits in a subcircuit that no file defines
.subckt ota INP INN OUTP OUTN CMC VCMI IBIAS RST VDD VSS

* Probe
XPAIR   VDD     VSS     probe_pair

* Transconductor
XCORE   INP     INN     OUTP    OUTN    VSS     transconductor

* Bias and control pins
VREF    REF     VSS     0.3
RVCMI   REF     VCMI    10
RBIAS   VDD     IBIAS   50k
RCMC    CMC     VSS     1g
RRST    RST     VSS     1g
.ends ota
