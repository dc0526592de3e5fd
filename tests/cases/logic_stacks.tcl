# ----------------------------------------------------------------------------
# logic_stacks.tcl : stacks of two fingers, each with two X strips
# ----------------------------------------------------------------------------

enamel::variant logic {gate nand2 wn 4 wp 8 l 0.35 f 2}
enamel::variant logic {gate nor2  wn 4 wp 8 l 0.35 f 2}
