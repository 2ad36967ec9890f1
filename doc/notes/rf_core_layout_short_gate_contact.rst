Gate contacts on minimum-length devices
=======================================

The first build of the RF core layout script (the working tree just before commit 8e517c8) failed Magic's DRC
rules with 22 errors each of licon.1, licon.8 and licon.8a, all at the gate contacts of the multiplexer nmos
(l = 0.15 um). The finger rows shared with the shaper placed the 0.17 um gate contact on the gate poly itself,
which is narrower than the contact at that length. The shaper never met this, because its shortest gate is
0.35 um. The KLayout deck reported nothing.

The row drawer in layout/drawing.py now adds a poly pad of 0.27 by 0.37 um around the contact where the gate is
shorter than 0.27 um. The pad encloses the contact by 0.05 um across the gate and by 0.1 um along it. No shape of
the shaper changes, which was checked by comparing every shape of build/gds/shaper.gds before and after.
``signoff run signoff/rf_core.toml --only drc,lvs`` has been clean in both decks since commit 8e517c8.

The rows with l = 0.15 um devices (the multiplexer nmos and the summer) also get 0.75 um source and drain contacts
instead of 0.55 um, so that a drain stub clears the next gate pad by 0.14 um on met2.
