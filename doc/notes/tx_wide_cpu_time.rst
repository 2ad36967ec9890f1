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

Baseline of 23 December 2026
----------------------------

The tx_wide deck of commit 7984e0c (written by ``signoff sim`` at tt, ripple 0) was run twice by hand side by side, once on the default solver and once with ``.options klu``, each with ``rusage all``. The machine carried three to six other simulations at the time.

.. list-table::
   :header-rows: 1

   * - Solver
     - CPU (s)
     - Accepted points
     - Rejected points
     - Newton iterations
     - Load / factor / solve (s)
   * - default (Sparse 1.3)
     - 932 (15.5 min)
     - 184,877
     - 19,104
     - 657,706
     - 434 / 354 / 53
   * - KLU
     - 2,693 (44.9 min), stopped at 6.65 us
     - 198,912
     - 33,548
     - 3,300,759
     - 1,733 / 610 / 102

The default solver's 15.5 CPU-minutes is today's CPU against which the target of 0.6 is judged. The same deck took 43.9 CPU-minutes with four other copies beside it a day earlier, so a run's CPU on this machine moves by a factor of about three with the load beside it, and every comparison must be made side by side.

KLU found the operating point only by true gmin stepping, spent 16,728 points on the first 0.6 us of power-down where the default solver spent 747, and stopped with a time step too small at 6.65 us, in the second record. It printed no figures. Its first record, cut from the same raw file, agreed with the default solver's within 0.11 dB (sideband 62.05 against 61.94 dBc, spur3 -33.90 against -33.90 dBc, floor -59.10 against -59.16 dBc, carrier -30.12 against -30.07 dBc, amplitude 22.54 against 22.50 mV), with power 2.2% higher (0.728 against 0.712 mW). The second record was not reached, so the whole run's figures were not compared.

Over the first 30 ns with ENABLE low, KLU took 905 points and 41,499 Newton iterations at ss_cold (singular matrix at a drain of the extracted core, dynamic gmin stepping failed, true gmin stepping completed) and 803 points and 40,604 iterations at ff_hot (dynamic gmin stepping completed). The default solver at ss_cold took 85 points and 1,599 iterations over the same 30 ns, after true gmin stepping as well. KLU therefore has no place in the present deck at any corner.

The second record's start
-------------------------

The second record starts ``settle`` tone periods after sel swaps, a parameter of the pin drivers that the two-symbol decks' stop time follows (``tend``). The measurement's ``SETTLE`` must hold the same value, and a test compares them. Both stay at 1.0 until the settling is measured on the circuit with the swap after the Gm stage. ``python3 -m mudtone_meas settling --raw tx_wide.raw`` prints the sideband and carrier of a one-period window against its start after the swap. Every tx_wide run prints the same two figures for the first tone period of the second record (``sideband_first_dbc``, ``carrier_first_dbc``).

On the default-solver run above (commit 7984e0c, tt) the window read:

.. list-table::
   :header-rows: 1

   * - Start after the swap (tone periods)
     - 0
     - 0.25
     - 0.5
     - 1.0
     - 1.5
     - 2.0
   * - sideband_dbc
     - 35.0
     - 42.1
     - 43.6
     - 55.8
     - 70.9
     - 61.0
   * - carrier_dbc
     - -31.8
     - -29.1
     - -29.2
     - -30.7
     - -30.0
     - -30.2

The kick of the swap before the coupler is still visible a tone period later. ``signoff sim`` of commit 89c8054 at tt, with the stop time from ``tend``, printed the same figures as the deck before it, with ``sideband_first_dbc`` = 55.80 and ``carrier_first_dbc`` = -30.65. Its ripple run (20 mV) read 45.03 dBc and -27.58 dBc there, because the products of the fm/2 ripple fall between the bins of a one-period window and leak into the image bin, so the first-period figures mean little in ripple runs.

The sign-off against its targets
--------------------------------

CI runs seventeen whole-circuit transients: three corners, three ripple runs, eight mismatch draws and three ``model_agreement`` runs. The rest of CI took about 45 CPU-minutes in the run of 80e2ccd (its 793 CPU-minutes less seventeen runs of about 44), an estimate that was not measured apart. The targets are .ci/run within 30 minutes on 8 cores, its CPU total over two within 120 minutes, and tx_wide at 0.6 of today's CPU or less, side by side.

.. list-table::
   :header-rows: 1

   * - tx_wide CPU a run (min)
     - 17 runs (CPU-min)
     - CPU total over two (min)
     - 17 runs spread over 8 cores (min)
   * - 15.5 (today, default solver)
     - 264
     - 155
     - 33
   * - 13.0 (second record a few carrier periods after the swap)
     - 221
     - 133
     - 28
   * - 9.3 (0.6 of today)
     - 158
     - 102
     - 20

The last column assumes perfect packing at today's speed. With nine runs side by side on eight cores each run costs more CPU (1.6 times as much with seven runs beside it as with two, measured on the first cut), and seventeen runs take two waves, so the 30-minute target needs a run of about 9 CPU-minutes measured alone, which is the 0.6 target. The second record a few carrier periods after the swap runs the carrier 5.1 tone periods in place of 6.1, worth about 0.84 of the CPU, because 97.6% of the points fall after the carrier starts. KLU must supply the rest, about 0.71, against 0.69 measured on 400 ns of the deck with the carrier running and against the failure above. Neither lever has been measured on the merged circuit.

If KLU does not hold at every corner once the power-down state is defined, the targets cannot be reached with the present netlist, and the next lever is the device count at the carrier step. The input buffers (86 MOSFETs) and the capacitor-bank switches (72) hold still once the range is set but are loaded at every one of the 185,000 points, and device loading is 47% of a run. After that comes the carrier's eight breakpoints a period, each of which restarts the step at a tenth of its last value.

The merged circuit
------------------

With the swap after the Gm stages and the power-down state defined (commit e6623b2), tx_wide was run at tt with
both solvers, the KLU copy starting about seven minutes after the default one, with six to seven other runs on the
machine.

.. list-table::
   :header-rows: 1

   * - Solver
     - Wall time (min)
     - Points written
     - sideband_dbc, DATA = 0 / 1
     - sideband_first_dbc
   * - default
     - 26.0
     - 192,132
     - 44.63 / 45.28
     - 45.25
   * - KLU
     - 32.8
     - 208,509
     - 44.61 / 45.52
     - 45.74

KLU found the operating point by dynamic gmin stepping at tt, but took more points and more time, and moved the
first period after the swap by 0.49 dB. At ss_cold its operating point still needs true gmin stepping. Every
whole-circuit deck stays on the default solver.

The one-period windows of the same runs, taken against their start after the swap, read within 1 dB of their
settled sideband from four carrier periods on at tt, ss_cold and ff_hot (45.9, 46.6 and 48.8 dBc at four carrier
periods). The second record now starts sixteen carrier periods after the swap (``settle`` = 0.0625), which takes
0.94 tone periods of carrier off every two-symbol run.

The clean-clone .ci/run of commit e1a4cfc took 55.9 minutes of wall time and 423.0 CPU-minutes (user 419.9, sys
3.0) on 8 cores. Its seventeen whole-circuit runs took two waves of 22 to 26 minutes with nine side by side. The run of
commit 495c9af, whose only change is the model's carrier, took 59.7 minutes and 449.5 CPU-minutes. Both the
30-minute aim and the two-core estimate (about 212 and 225 minutes) are missed. Neither tx_wide's CPU against the deck
of commit 7984e0c side by side nor a whole run alone was measured on this netlist. The levers that remain are the
device count at the carrier step and the carrier's breakpoints, as above.

Side by side on 2026-12-23, with four to six other runs on the eight cores, ``signoff sim`` of tx_wide at tt (its
plain run and its ripple run, one after the other) took 1,111 and 1,001 s on the deck and netlist of commit
7984e0c (184,877 and 176,151 points, 2,112 s of CPU in all) and 1,158 and 1,281 s on those of commit cd171ee
(163,385 and 163,186 points, 2,440 s). The present deck takes 1.04 and 1.16 times as long, against the target of
0.6. Starting the second record sixteen carrier periods after the swap removed about 12% of the points, and the
devices added since (the power-down keep-alive and steer sinks, the current-domain multiplexers and the supply-up
timer) cost more per point than that saved.
