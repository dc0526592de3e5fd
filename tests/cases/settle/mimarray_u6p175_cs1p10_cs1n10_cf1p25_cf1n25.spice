* ----------------------------------------------------------------------------
* mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25.spice : ideal first-integrator capacitors
* ----------------------------------------------------------------------------

.subckt mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25
+ CS1P_T CS1P_B CS1N_T CS1N_B CF1P_T CF1P_B CF1N_T CF1N_B
+ VSS

* Groups, 80 fF a unit
CCS1P   CS1P_T  CS1P_B  800f
CCS1N   CS1N_T  CS1N_B  800f
CCF1P   CF1P_T  CF1P_B  2000f
CCF1N   CF1N_T  CF1N_B  2000f
.ends
