Loops bench lost its bias nodes when the shaper was split into paths
====================================================================

After the shaper became two instances of the path subcircuit, the loops bench still fed its rebuilt copies of each path from xdut.ipbias, xdut.ipcas and xdut.incas, which no longer exist. ngspice created them as floating nodes, every operating point ended singular at xdut.ipcas and fell back to a transient one, no 0 dB crossing was found in any loop, and both stability rows went unmeasured. The bench now opens the loops of shaper_path itself. Each loop is opened in its own instance, with the other loops closed by tying the ports as the shaper does, and each I and Q pair of instances has its own bias block, because the ish and isq diodes are inside the path and a shared bias line would split their currents. Against the rebuilt copies, the margin of the first integrator's common-mode loop reads about 1 deg lower in the wide range (55.3 against 56.5 deg at tt), because the real path also loads V1 with the steer switches.
