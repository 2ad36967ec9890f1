Nested includes in the model decks
==================================

In the clean-clone CI run of commit 1a840dc, model_agreement and model_yield gave no value. Their decks in
benches/model include ``../pins.spice``, and once the carrier lines moved into ``supplies.spice``, which
``pins.spice`` includes, the deck assembler in ``mudtone_model/deck.py`` copied that inner
``.include supplies.spice`` unchanged into the run folder, where ngspice could not find it ("Could not find
include file supplies.spice"). The assembler read only the deck's own includes.

It now reads includes at every depth and resolves each beside the file that names it, and a test builds a deck
under ``benches/model`` that includes ``../pins.spice``, which includes ``supplies.spice``. In the CI run of
commit ec7ce43 model_agreement read 1.21, 2.81 and 1.64 dB and model_yield 100%.
