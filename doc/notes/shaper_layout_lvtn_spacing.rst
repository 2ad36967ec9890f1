Low-threshold implant between neighbouring switches
===================================================

The low-threshold switches (the steer switches and the capacitor-bank switches) are placed as separate diffusion islands, 0.6 um apart. Each island first had its own lvtn rectangle, 0.2 um wider than the diffusion, so two neighbouring rectangles were only 0.2 um apart against the 0.38 um of lvtn.2. The layout script now draws one lvtn rectangle over each run of adjacent low-threshold islands. The run is found by comparing island edges within 1 nm, because an exact comparison of the accumulated coordinates missed one run after the rows were repacked.
