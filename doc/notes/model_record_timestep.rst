Model record step set by the carrier edges
==========================================

A first data record through the model drove its carrier pins from the 40 ps pulse sources of the pin drivers, through 200 ohm into a 0.2 pF pin capacitance, with a switch conductance 0.05 V wide. ngspice then took 120 to 150 points a carrier period whatever the step limit, because the pin RC and the sharp commutation of the drain currents set the truncation error, which would have made the 3.3 ms narrow-range record take hours. The record deck now makes the carrier phases and the tone as smooth functions of time, feeds the data to the logic from a digital source, and the model's switch conductance spans 0.2 V about mid-supply, so no breakpoint falls inside a symbol and the step stays at its limit. On 16 wide-range symbols the unwanted sideband read within 0.02 dB of a run at 64 steps a carrier period when run at 32, and within 0.5 dB at 16. The wide range runs at 32 and the narrow range at 16.
