* ----------------------------------------------------------------------------
* mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2.spice : ideal second-integrator capacitors
* ----------------------------------------------------------------------------

.subckt mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2
+ CF2P_T CF2P_B CF2N_T CF2N_B CU2P_T CU2P_B CU2N_T CU2N_B
+ CX2P_T CX2P_B CX2N_T CX2N_B CD2P_T CD2P_B CD2N_T CD2N_B
+ VSS

* Groups, 80 fF a unit
CCF2P   CF2P_T  CF2P_B  800f
CCF2N   CF2N_T  CF2N_B  800f
CCU2P   CU2P_T  CU2P_B  400f
CCU2N   CU2N_T  CU2N_B  400f
CCX2P   CX2P_T  CX2P_B  160f
CCX2N   CX2N_T  CX2N_B  160f
CCD2P   CD2P_T  CD2P_B  160f
CCD2N   CD2N_T  CD2N_B  160f
.ends
