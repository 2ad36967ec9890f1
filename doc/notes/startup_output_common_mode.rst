Output common mode in the startup bench
=======================================

The startup bench holds the carrier with LO0 high, so OUTP and OUTN carry the baseband tone itself rather than the
modulated carrier. At ff_hot in the narrow range that tone reached about 250 mV peak differential on commit
a938bf1, after the 4 pF coupler and the nfet halves of the mux raised the Gm drain current. The summer diodes are
square-law, so the output common mode then carried a term at twice the tone, swinging between 1.194 and 1.209 V.
READY fell on the crest of that term, and against its 1% band (12 mV) the troughs stayed outside to the end of the
run. The bench read 5.84 tone periods at ff_hot in the narrow range, although the common mode had been steady since
the clamp opened (the same swing in every tone period from the third onward, traced from a rerun of the bench's
own deck). On commit e1a4cfc the term was smaller and the same node read 0.03 periods.

The output common mode is now judged by its mean over the tone period ending at each point, against the same mean
at READY and with the same 1% band. Every other node is still compared instantaneously with its value at READY.
A slow drift of the output common mode still shows, because a tone-period mean follows it.

With that change the startup bench reads 1.14, 1.23 and 1.05 tone periods in the wide range and 0.50, 0.52 and
0.11 in the narrow range at tt, ss_cold and ff_hot (signoff sim runs of the change on commit a938bf1). In the
narrow range the first tone-period window still holds the fall from the power-down level, so the output common
mode cannot read less than half a period there; the narrow figures of 0.12 to 0.14 before were set by the same node
compared instantaneously.
