.subckt shaper VDDA VSS bbi bbib bbq bbqb run runb rng VCM ish_i ish_q isq_i isq_q vi2p vi2n vq2p
+ vq2n

* I and Q paths, loops closed
xpath_i VDDA VSS bbi bbib run runb rng VCM ish_i isq_i vi1p vi1n vi2p vi2n vi2p vi2n vi1p vi1n vi2p vi2n
+ shaper_path
xpath_q VDDA VSS bbq bbqb run runb rng VCM ish_q isq_q vq1p vq1n vq2p vq2n vq2p vq2n vq1p vq1n vq2p vq2n
+ shaper_path
.ends shaper
