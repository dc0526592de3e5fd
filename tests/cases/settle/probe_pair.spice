* ----------------------------------------------------------------------------
* probe_pair.spice : holder of the gm probe, as xpair
* ----------------------------------------------------------------------------

* The bench reads gm at xota.xpair.xa.msky130_fd_pr__pfet_01v8_lvt, so the
* OTA stand-in places this as XPAIR and it places the pfet as XA, a diode
* on 10 uA. Definitions nested inside the OTA's own do not answer to that
* path in ngspice-45, so each level has a file.
.subckt probe_pair VDD VSS
XA      D       D       VDD     VDD     probe_pfet
ID      D       VSS     10u
.ends probe_pair
