# ----------------------------------------------------------------------------
# variants.tcl : every sized primitive the blocks use
# ----------------------------------------------------------------------------

# Switches
enamel::variant tgate  {wn 48 wp 48 l 0.35 f 8}
enamel::variant tgate  {wn 1  wp 1  l 0.35 f 1}

# Pairs
enamel::variant ccpair {type p w 32 l 0.5 f 8 pattern abba}
enamel::variant ccpair {type n w 8  l 1   f 4 pattern abba}
