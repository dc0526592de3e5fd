# ----------------------------------------------------------------------------
# variants.tcl : a two-group array and the CMFB array of the table
# ----------------------------------------------------------------------------

enamel::variant mimarray {u 6.175 groups {a 2 b 2}}
enamel::variant mimarray {u 6.175 groups {cmp 2 cmn 2 crp 1 crn 1}}
