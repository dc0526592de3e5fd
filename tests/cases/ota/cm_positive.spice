* Stand-in written for ota_loop.test: cmfb.spice with its sense reversed, a positive common-mode loop
.subckt cmfb OUTP OUTN CMC CMREF VCM PH1 PH1B PH2 PH2B VDD VSS

* Sense
GSP     CMC     VSS     OUTP    VCM     1u
GSN     CMC     VSS     OUTN    VCM     1u

* Output
EREF    REF     VSS     CMREF   VSS     1
RH      CMC     REF     1meg
CH      CMC     VSS     15.8p

* Clock pins
RPH1    PH1     VSS     1g
RPH1B   PH1B    VSS     1g
RPH2    PH2     VSS     1g
RPH2B   PH2B    VSS     1g
.ends cmfb
