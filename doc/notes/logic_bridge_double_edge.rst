Logic input bridge counted each clock edge twice
================================================

In the first start-up run the clamp opened one tone period after ENABLE instead of three. The analog-to-digital bridges in front of the logic had an unknown band between 0.7 V and 0.9 V, and a fine time step put clk_bb inside it for a few femtoseconds on some edges. Verilog takes both 0 to x and x to 1 as rising edges, so the synchronisers and the period counter advanced twice on those edges. The bridges now switch at VDDD/2 with no unknown band.
