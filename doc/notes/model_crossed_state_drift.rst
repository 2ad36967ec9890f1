Model crossed state taken against the wrong reference
=====================================================

The first fit took the crossed multiplexer state as the ratio of the Q fundamental in the crossed record to that in the straight record of the static-carrier run. On the first mismatch draw at tt the model then read 39.8 dBc for a one, while the baseband image rejection of the same run gave 39.1 dB for the crossed state. Both paths move by about 0.1 degrees between the two records of the run (the I path alone moved 0.104 degrees and 0.04% in gain), which changes no sideband but entered the Q path alone through that ratio. The crossed state is now fitted from the Q/I ratio of each record, and the model reads 39.06 dBc for a one against 39.10 dB from the baseband run.
