# ----------------------------------------------------------------------------
# bad_missing.tcl : a good variant, then a pair with no finger count
# ----------------------------------------------------------------------------

enamel::variant tgate  {wn 2 wp 2 l 0.35 f 1}
enamel::variant ccpair {type n w 8 l 1 pattern abba}
