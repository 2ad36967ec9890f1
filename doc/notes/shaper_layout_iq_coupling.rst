I and Q coupling in the routing channels
========================================

The first clean extraction of the shaper core showed 35 to 65 fF between each I integrator node and the Q nodes, and 35 fF more on vq1n than on vi1n. The channel router gave tracks in order of their left ends, so I and Q tracks lay side by side over most of the core width, and the spines at the right edge were ordered by name, which put vi2n and vq2n next to each other over the full height.

On each layer of a channel the I nets now take the first tracks, the shared nets and a VSS shield the next, and the Q nets the last, in mirror order, so that each net and its twin see the same neighbours. The spine field holds the I spines, then the shared ones (VSS among them), then the Q spines in mirror order. The Q spines lie farther out, so every I track is drawn on to its twin's spine and both tracks have the same length. With these rules the coupling of each integrator node to the other path is 16 to 19 fF, and each I node and its Q twin differ by less than 1% in total capacitance (vi1p 611 fF, vq1p 612 fF).
