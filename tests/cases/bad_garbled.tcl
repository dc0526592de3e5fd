# ----------------------------------------------------------------------------
# bad_garbled.tcl : a good variant, then a width that is no number
# ----------------------------------------------------------------------------

enamel::variant tgate  {wn 2 wp 2 l 0.35 f 1}
enamel::variant ccpair {type n w eight l 1 f 4 pattern abba}
