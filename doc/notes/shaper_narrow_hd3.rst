Shaper third harmonic over the target in the narrow range
=========================================================

In the narrow range HD3 at V2 was -29.9 dBc against -31.6 dBc in the wide range, and it fell to -31.5 dBc at half the amplitude. Stronger inversion in the input pairs did not help, because the cause was the cascode branches, which carried 0.2 uA at a quarter of the bias while the two input pairs of the second OTA swing about 0.3 uA peak, so the cascodes nearly cut off at the signal peaks. The branch current was raised to 2.4 uA wide (PMOS sources m=14, wider cascodes), which costs 13 uA and gives -31.2 dBc narrow and -31.6 dBc wide at tt.
