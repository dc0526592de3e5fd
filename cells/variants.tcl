# ----------------------------------------------------------------------------
# variants.tcl : every sized primitive of the library
# ----------------------------------------------------------------------------

# Input sampling switch, Cf1 output-plate reset switch, CMFB switch, small
# switch
enamel::variant tgate  {wn 112 wp 112 l 0.35 f 14}
enamel::variant tgate  {wn 128 wp 128 l 0.35 f 16}
enamel::variant tgate  {wn 12  wp 12  l 0.35 f 3}
enamel::variant tgate  {wn 2   wp 2   l 0.35 f 1}

# OTA input pair, comparator input pair (also the OTA's second-stage footer),
# and the OTA's second-stage header
enamel::variant ccpair {type p w 48   l 0.7  f 8  pattern abba}
enamel::variant ccpair {type n w 32   l 1    f 8  pattern abba}
enamel::variant ccpair {type p w 48   l 0.35 f 8  pattern abba}

# OTA first-stage loads, diode-connected and cross-coupled
enamel::variant ccpair {type n w 8    l 2    f 8  pattern abba}
enamel::variant ccpair {type n w 7.6  l 2    f 8  pattern abba}

# OTA second stage and its loads
enamel::variant ccpair {type n w 72   l 2    f 16 pattern abba}
enamel::variant ccpair {type p w 256  l 2    f 32 pattern abba}

# OTA bias: plain copies of IBIAS, the VCMI follower and the VCMI replica
enamel::variant ccpair {type p w 16   l 2    f 4  pattern abab}
enamel::variant ccpair {type p w 8    l 0.5  f 4  pattern abab}
enamel::variant ccpair {type p w 4    l 2    f 4  pattern abab}

# Clock generator, SR latch and DAC logic
enamel::variant logic  {gate inv   wn 1 wp 2 l 0.35 f 1}
enamel::variant logic  {gate inv   wn 4 wp 8 l 0.35 f 4}
enamel::variant logic  {gate nand2 wn 2 wp 2 l 0.35 f 1}
enamel::variant logic  {gate nor2  wn 1 wp 4 l 0.35 f 1}

# OTA tail and VCMI replica tail from IBIAS, then the OTA's n bias mirror
enamel::variant mirror {type p w 80 l 2 wc 80 lc 0.5 r {1.6 0.2} f 20 b 20}
enamel::variant mirror {type n w 16 l 2 wc 16 lc 0.5 r {0.5 0.5} f 8  b 6}

# First bias mirror sizes, used by no block, kept with their
# characterisation as the smaller tail and a 1:1 sink
enamel::variant mirror {type p w 40 l 2 wc 40 lc 0.5 r 1.6       f 10 b 8}
enamel::variant mirror {type n w 16 l 2 wc 32 lc 0.5 r 1         f 8  b 6}

# First integrator (Cs1, Cf1), second integrator (Cf2, Cu2, Cx2, Cd2), the
# OTA's Miller capacitors and the CMFB's sense (cm) and refresh (cr)
# capacitors, all of 80 fF units
enamel::variant mimarray {u 6.175 groups {cs1p 10 cs1n 10 cf1p 25 cf1n 25}}
enamel::variant mimarray {u 6.175 groups {cf2p 10 cf2n 10 cu2p 5 cu2n 5 cx2p 2 cx2n 2 cd2p 2 cd2n 2}}
enamel::variant mimarray {u 6.175 groups {ccp 18 ccn 18}}
enamel::variant mimarray {u 6.175 groups {cmp 2 cmn 2 crp 1 crn 1}}
