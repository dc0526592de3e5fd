# ----------------------------------------------------------------------------
# mirror_variants.tcl : the mirror variants that the bias tree uses
# ----------------------------------------------------------------------------

enamel::variant mirror {type p w 40 l 2 wc 40 lc 0.5 r 1.6 f 10 b 8}
enamel::variant mirror {type n w 16 l 2 wc 32 lc 0.5 r 1   f 8  b 6}
