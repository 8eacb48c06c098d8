# The sequencer's next state depends on about a dozen register and port bits,
# but the adders and comparators that Yosys infers for it reach ABC as carry
# chains. Mapped as they were, they took 1.9 ns at the slow corner, where about
# 1.3 ns is left after clock to output, setup and uncertainty. Collapsed and
# rebalanced first, the same logic maps to about 1.1 ns.
synth -flatten -top $::env(DESIGN_NAME) -run :fine
techmap
opt -fast
abc -script "+strash;collapse;strash;dch,-f;balance"
opt_clean
