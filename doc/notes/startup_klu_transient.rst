KLU slows the startup transient
===============================

The startup deck was first given ``option klu``, so that every start-up run would also find its power-down operating point with KLU. One tone period of the wide-range run at tt then took 299 s of CPU, against 16 s with the default solver on the same deck and machine (uncommitted first cut of commit 96012d9), and the three corner runs did not finish within the bench's 20 minutes. The startup and startup_ramp decks therefore keep the default solver. The KLU operating point is checked by a separate ``op`` run of the same netlist, whose figures are in the note on the power-down state. The cause of the slowdown was not examined. A whole-circuit deck moved to KLU should be timed against the default solver with the carrier held static as well as running.
