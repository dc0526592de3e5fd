# ----------------------------------------------------------------------------
# bad_length.tcl : a good variant, then an L under the least allowed
# ----------------------------------------------------------------------------

enamel::variant tgate {wn 2 wp 2 l 0.35 f 1}
enamel::variant tgate {wn 2 wp 2 l 0.3 f 1}
