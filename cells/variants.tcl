# ----------------------------------------------------------------------------
# variants.tcl : every sized primitive the blocks use
# ----------------------------------------------------------------------------

# Input sampling switch, then CMFB and reset switch
enamel::variant tgate  {wn 112 wp 112 l 0.35 f 14}
enamel::variant tgate  {wn 2   wp 2   l 0.35 f 1}

# OTA input pair, then comparator input pair
enamel::variant ccpair {type p w 48 l 0.35 f 8 pattern abba}
enamel::variant ccpair {type n w 32 l 1    f 8 pattern abba}
