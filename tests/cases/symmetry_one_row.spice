* Drain and gate couplings of the earlier one-row ccpair_n_w32_l1_f8_abba,
* as a review of that layout found them after extraction, in fF
.subckt ccpair_n_w32_l1_f8_abba DA DB GA GB S VSS
C0 DA DB  3.16492f
C1 DA GA  2.44828f
C2 DA GB  0.28975f
C3 DA S   2.15536f
C4 DA VSS 0.73419f
C5 DB GA  0.26985f
C6 DB GB  1.87764f
C7 DB S   1.86907f
C8 DB VSS 2.03369f
C9 GA GB  0.8262f
.ends
