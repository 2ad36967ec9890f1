Switch drive at ff_hot
======================

The switch drive VDDD - V(out) - VT is 0.17 V at ff_hot, below the 0.2 V target, while tt gives 0.23 V and ss_cold 0.29 V. The summer VSG moves by about 0.13 V either way over the corners, but the switch threshold moves by only 0.07 V, so the margin shrinks at ff_hot and grows at ss_cold. A smaller summer device would restore the margin at ff_hot but push the ss_cold VSG past its 0.85 V share of the headroom, so the first cut keeps w=6. The amplitude at ff_hot is 19.4 mV with a 114 mV switch drop, so the shortfall costs no output in the block bench.
