* Stand-in written for ota_loop.test: a continuous CMFB of gain 2 with a 10 kHz pole
* 2 uS times the output common mode less VCM flows into 1 MOhm to a copy
* of CMREF and 15.8p. The OTA's CMC pin adds 0.1p, which puts the pole at
* 10.0 kHz.
.subckt cmfb OUTP OUTN CMC CMREF VCM PH1 PH1B PH2 PH2B VDD VSS

* Sense
GSP     VSS     CMC     OUTP    VCM     1u
GSN     VSS     CMC     OUTN    VCM     1u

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
