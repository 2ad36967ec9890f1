Chain bench aborted at ss_cold on the mux probe
================================================

The ss_cold run of the chain bench stopped with "timestep too small" on the well of the on-resistance probe mux. The probe was loaded by an ideal 1 uA sink, which pulled its output far below ground while VCM and the switch were still off before en rose. The sink was replaced by a 1 Mohm resistor to ground, and the on-resistance is taken from the measured drop and current.
