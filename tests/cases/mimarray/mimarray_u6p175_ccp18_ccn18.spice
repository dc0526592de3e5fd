* Stand-in written for mimarray.test: the OTA Miller array as ideal capacitors
* Values in fF. Top and bottom plates have unequal capacitances to VSS, and
* the two top plates are coupled.
.subckt mimarray_u6p175_ccp18_ccn18
+ CCP_T CCP_B CCN_T CCN_B VSS

* Groups
CCCP    CCP_T   CCP_B   1441.8f
CCCN    CCN_T   CCN_B   1439.4f

* Top plates
CTCCP   CCP_T   VSS     3.1f
CTCCN   CCN_T   VSS     3.3f

* Bottom plates
CBCCP   CCP_B   VSS     40f
CBCCN   CCN_B   VSS     41.5f

* Couplings between groups
CK1     CCP_T   CCN_T   0.4f
.ends
