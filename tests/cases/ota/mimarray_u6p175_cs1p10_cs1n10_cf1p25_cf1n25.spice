* Stand-in written for ota_loop.test: the first integrator array as ideal capacitors
* 80 fF a unit, 0.4 fF a unit from each top plate and 4 fF a unit from
* each bottom plate to VSS.
.subckt mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25
+ CS1P_T CS1P_B CS1N_T CS1N_B CF1P_T CF1P_B CF1N_T CF1N_B
+ VSS

* Groups
CCS1P   CS1P_T  CS1P_B  800f
CCS1N   CS1N_T  CS1N_B  800f
CCF1P   CF1P_T  CF1P_B  2000f
CCF1N   CF1N_T  CF1N_B  2000f

* Top plates
CTCS1P  CS1P_T  VSS     4f
CTCS1N  CS1N_T  VSS     4f
CTCF1P  CF1P_T  VSS     10f
CTCF1N  CF1N_T  VSS     10f

* Bottom plates
CBCS1P  CS1P_B  VSS     40f
CBCS1N  CS1N_B  VSS     40f
CBCF1P  CF1P_B  VSS     100f
CBCF1N  CF1N_B  VSS     100f
.ends
