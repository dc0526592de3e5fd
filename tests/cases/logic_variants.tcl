# ----------------------------------------------------------------------------
# logic_variants.tcl : the logic variants that the blocks use
# ----------------------------------------------------------------------------

enamel::variant logic {gate inv   wn 1 wp 2 l 0.35 f 1}
enamel::variant logic {gate inv   wn 4 wp 8 l 0.35 f 4}
enamel::variant logic {gate nand2 wn 2 wp 2 l 0.35 f 1}
enamel::variant logic {gate nor2  wn 1 wp 4 l 0.35 f 1}
