* Stand-in written for ota_loop.test: the second integrator array as ideal capacitors
* 80 fF a unit, 0.4 fF a unit from each top plate and 4 fF a unit from
* each bottom plate to VSS.
.subckt mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2
+ CF2P_T CF2P_B CF2N_T CF2N_B CU2P_T CU2P_B CU2N_T CU2N_B
+ CX2P_T CX2P_B CX2N_T CX2N_B CD2P_T CD2P_B CD2N_T CD2N_B
+ VSS

* Groups
CCF2P   CF2P_T  CF2P_B  800f
CCF2N   CF2N_T  CF2N_B  800f
CCU2P   CU2P_T  CU2P_B  400f
CCU2N   CU2N_T  CU2N_B  400f
CCX2P   CX2P_T  CX2P_B  160f
CCX2N   CX2N_T  CX2N_B  160f
CCD2P   CD2P_T  CD2P_B  160f
CCD2N   CD2N_T  CD2N_B  160f

* Top plates
CTCF2P  CF2P_T  VSS     4f
CTCF2N  CF2N_T  VSS     4f
CTCU2P  CU2P_T  VSS     2f
CTCU2N  CU2N_T  VSS     2f
CTCX2P  CX2P_T  VSS     0.8f
CTCX2N  CX2N_T  VSS     0.8f
CTCD2P  CD2P_T  VSS     0.8f
CTCD2N  CD2N_T  VSS     0.8f

* Bottom plates
CBCF2P  CF2P_B  VSS     40f
CBCF2N  CF2N_B  VSS     40f
CBCU2P  CU2P_B  VSS     20f
CBCU2N  CU2N_B  VSS     20f
CBCX2P  CX2P_B  VSS     8f
CBCX2N  CX2N_B  VSS     8f
CBCD2P  CD2P_B  VSS     8f
CBCD2N  CD2N_B  VSS     8f
.ends
