* Stand-in written for mimarray.test: the CMFB array as ideal capacitors
* Values in fF. Top and bottom plates have unequal capacitances to VSS, and
* some nets of different groups are coupled.
.subckt mimarray_u6p175_cmp2_cmn2_crp1_crn1
+ CMP_T CMP_B CMN_T CMN_B CRP_T CRP_B CRN_T CRN_B VSS

* Groups
CCMP    CMP_T   CMP_B   160.4f
CCMN    CMN_T   CMN_B   159.8f
CCRP    CRP_T   CRP_B   80f
CCRN    CRN_T   CRN_B   80.1f

* Top plates
CTCMP   CMP_T   VSS     0.6f
CTCMN   CMN_T   VSS     0.65f
CTCRP   CRP_T   VSS     0.32f
CTCRN   CRN_T   VSS     0.33f

* Bottom plates
CBCMP   CMP_B   VSS     6f
CBCMN   CMN_B   VSS     6.3f
CBCRP   CRP_B   VSS     3.4f
CBCRN   CRN_B   VSS     3.6f

* Couplings between groups
CK1     CMN_T   CRP_B   0.15f
.ends
