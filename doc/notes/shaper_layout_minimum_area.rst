Minimum area of short tracks and spines
=======================================

A port that reaches only one routing channel (the supply and bias pins of a single row) got a met3 track and a met4 spine no longer than its via, about 0.2 um2, and failed m3.6 and m4.4a (0.24 um2) in both decks. Every track is now at least 1 um long and every spine at least 0.8 um, centred on the connection.
