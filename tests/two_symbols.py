"""Timing of the synthetic two-symbol records that the transmitter and settling tests build."""

FM = 1.625e6
FC = 256 * FM
READY = 4.0e-6
SWAP = READY + 2.01 / FM
STOP = SWAP + 3.2 / FM
SEL = "v(xdut.sel)"
