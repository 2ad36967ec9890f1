Local interconnect around diffusion contacts
============================================

The first shaper GDS failed li.5 in both decks, about 1,500 times in KLayout and 6,300 in Magic. Every source, drain and gate contact had a local-interconnect strip exactly as wide as the contact (0.17 um), so the contact was covered by 0.08 um only along the strip. The rule asks for 0.08 um on two adjacent edges. The strips and gate pads were widened to 0.33 um, which encloses each contact by 0.08 um on every side and still leaves 0.2 um to the next strip at the shortest gate (l = 0.35 um).
