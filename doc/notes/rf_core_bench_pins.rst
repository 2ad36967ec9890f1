RF core bench on the shared pin drivers
=======================================

The first RF core bench included pins.spice whole, for its supplies, carrier phases and reference current. signoff refused that deck before any run, because READY then carried only its 1 pF load, and the tone, data, range and enable drivers ended on nothing either. The supplies, carrier phases and reference current now stand in supplies.spice, which pins.spice includes in their old place, and the RF core bench includes only that file. The whole-circuit decks see the same lines in the same order.
