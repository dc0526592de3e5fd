* ----------------------------------------------------------------------------
* cmfb.spice : idle stand-in of the CMFB
* ----------------------------------------------------------------------------

* The OTA stand-in holds its own outputs at 0.6 V, so this one only ties
* CMC down; the bench joins CMC to the OTA's pin through a 0 V source.
.subckt cmfb OUTP OUTN CMC CMREF VCM PH1 PH1B PH2 PH2B VDD VSS
RCMC    CMC     VSS     1g
.ends cmfb
