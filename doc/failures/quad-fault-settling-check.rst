Planted tap fault stopped by the quad bench's settling check
============================================================

The planted fault tests/faults/phase-tap-swap.patch swaps the taps of ph1 and the divider clock c1 in pll_top. On a patched copy at tt, before the bench gained its check on the spread of each seed's spacings over the measured cycles (at most 2 ps, to catch a ring that has not settled), the quad bench printed a spacing error of 49.03 ps. In the clean-clone sign-off run of commit 27064f0 the same fault made the bench stop on that check at tt (the spacings moved by 2.742 ps over the measured cycles) and at one more corner, so it printed no figure and sign-off saw no quadrature item turn from pass to fail.

The fault was taken out of sign-off (commit e45c90d) and stands in the open list. The bench must tell a ring that has not settled from a tap on the wrong node, which moves the node loads and with them the spacings from cycle to cycle, before the fault can be registered again.
