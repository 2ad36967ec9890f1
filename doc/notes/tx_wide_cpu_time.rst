Whole-circuit transient over its CPU budget
===========================================

The first tx_wide run at tt took about 18 minutes of one core for 5.65 us, against a budget of 8 minutes. The step count is set by the carrier's 40 ps edges, at about 105 accepted points a carrier period. After every breakpoint of the carrier sources ngspice restarts at a tenth of the previous step and doubles from there, and eight breakpoints fall in each carrier period. Device bypass and a looser reltol were rejected in the first cut because they lifted the numerical floor of the image bin.

The levers below were measured on 3 us of tx_wide at tt with ngspice's own statistics (``rusage all``), three decks side by side as separate processes, with about ten other simulations on the machine.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU for 3 us (s)
     - Accepted points
     - Newton iterations
   * - first cut (386 MOSFETs, KLU)
     - 1181
     - 142,374
     - 496,994
   * - one switch a side in the capacitor bank (322 MOSFETs, KLU)
     - 1128
     - 140,918
     - 494,106

The 64 fewer transistors saved only 4.5%. A third deck with the longest step raised from 100 ps to 400 ps had simulated 2% more time than the second at equal CPU when it was stopped, so the step limit is no lever either. Matrix load, the evaluation of the device models, takes 83% of the time, at about 3.1 Newton iterations a point.

Three more changes count against the budget. tx_wide now carries both symbols in one run of 12.1 tone periods (7.45 us), which replaces two runs of 9.2 periods. KLU is no longer used, because it found no operating point at ss_cold (about 6% slower, as measured on the first cut). The extracted core has its fingers merged into one device each with m and mult (layout/merge_fingers.py), because Magic writes every finger as its own transistor and the shaper would otherwise carry 464 transistors in place of 146.

A reference run at reltol 1e-4, side by side with the default tolerance on the schematic at tt, printed the same figures to 0.12 dB (sideband 68.80 and 68.92 dBc in the record before the swap, 45.49 and 45.49 dBc in a record that then started 0.05 tone periods after it) and the same half-integer floor (-62.83 dBc), so that floor is settling of the circuit and not numerical error. The three agreement draws were not run against the reference.

The target of half the first cut's CPU per simulated microsecond is not met: the ratio is 0.955. The remaining levers are fewer transistors that run at the carrier step without taking part in the carrier path (the 86 of the input buffers, a quarter of the total), and a carrier source that ngspice can pass without cutting the step at each edge.

A carrier held static until shortly before READY
------------------------------------------------

Before READY the records are not read, yet the carrier runs from the first nanosecond and sets the step there too. A trial deck held LO0 high and the other phases low, as in the static state, until a whole carrier period after ``lo_from`` tone periods from the first BBI edge, and then started the carrier. It was run at tt, nominal and with ripple, four decks side by side with two runs each (eight simulations on eight cores). It is not in the tree.

.. list-table::
   :header-rows: 1

   * - Carrier from
     - Wall time (min)
     - Accepted points
     - sideband_dbc, DATA = 0 / 1
     - floor_dbc
   * - the start (the sign-off deck)
     - more than 79; stopped unfinished
     - 355,988
     - 58.67 / 66.39
     - -56.96
   * - 5.5 periods (1.5 before READY)
     - 70
     - 230,910
     - 59.52 / 66.38
     - -57.30
   * - 6 periods (1 before READY)
     - 66
     - 219,155
     - 61.88 / 66.37
     - -57.31

Amplitude (22.31 mV), spur3 (-33.70 dBc) and power (0.717 mW) agreed to the last digit printed, and the ripple spur of the ripple runs (-35.71 and -35.80 dBc, against -35.64) within 0.2 dB. The sideband of the first record moved by up to 3 dB, at an image about 60 dB below the tone that lies 1.7 to 4.6 dB below the floor of its own run, so the image bin there is as much settling as sideband. The reference was stopped unfinished at 79 minutes, and its figures and points are from the same deck in a later ``signoff sim`` of the same commit at tt (150 minutes of wall time with ten runs side by side), so the saving in wall time is known only as at least 11% (5.5 periods) and 16% (6 periods), against the 35 to 40% fewer points. The trial kept the 100 ps longest step, so before the carrier started it still spent about 6,150 points a tone period.

The held carrier with a longer step
-----------------------------------

tx_wide now holds the carrier static until the carrier period that starts one tone period before READY (``lo_from`` = 6 in the deck) and lets the step grow to 1 ns. The carrier's breakpoints keep the step short once it runs, so the longer limit only acts before it starts. Five copies of the tt deck were run side by side on eight cores as separate processes: the sign-off deck as it was, this one, and three whose carrier came from behavioural sources (tanh of a cosine, 40 ps 10 to 90%, no breakpoints).

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU (min)
     - Accepted points
     - Newton iterations
     - sideband_dbc, DATA = 0 / 1
   * - carrier from the start, 100 ps
     - more than 63; stopped unfinished
     - 355,988 (earlier run)
     -
     - 58.67 / 66.39 (earlier run)
   * - carrier from 6 periods, 1 ns
     - 43.9
     - 184,842 (4,469 before the carrier)
     - 657,333
     - 62.22 / 66.41

Amplitude read 22.29 mV (22.31), spur3 -33.66 dBc (-33.70), power 0.712 mW (0.717) and the floor -57.32 dBc (-56.96), with the sign-off deck's figures from the earlier run in brackets. Once the carrier runs it costs about 116 points a carrier period, and a quarter of them fall in the first 75 ps after each edge, where every breakpoint restarts the step at a tenth of its last value. The two behavioural decks that held the carrier as this one does (longest step 1 ns and 100 ps) rejected 55,592 and 51,507 steps and took 48.7 and 52.5 min of CPU. The third, with its carrier from the start, was stopped unfinished. Its decks produced no tone at the output, so the expression was wrong and their cost is only a guide. It was not pursued.

The deck in the tree differs from the trial in the first carrier period: LO90 now rises as LO0 falls, where the trial left every phase low for three quarters of a period. The figures of the sign-off runs of this deck are in the datasheet.

Where the time goes now
-----------------------

In the held deck 97.6% of the points fall after the carrier starts, over 6.1 tone periods: one before READY, two for each record, one for the ringing after the swap and a short tail. The clean-clone CI run of commit 80e2ccd took about 42 min of wall time a run with eight side by side, so its seventeen whole-circuit runs fill three waves on eight cores. The records are two tone periods long because the ripple spur at fm/2 and the floor need half-integer bins. Nominal runs with one-period records would run the carrier for about 4 periods, a third less, but would lose the floor figure that the model's agreement is read against. That change was not made or measured.
