* ----------------------------------------------------------------------------
* tgate_wn128_wp128_l0p35_f16.spice : ideal switch closed by EN
* ----------------------------------------------------------------------------

.subckt tgate_wn128_wp128_l0p35_f16 A B EN ENB VDD VSS
* Closes above 0.7 V on EN and opens below 0.5 V
.model ideal sw vt=0.6 vh=0.1 ron=10 roff=1e12
SAB     A       B       EN      VSS     ideal
.ends
