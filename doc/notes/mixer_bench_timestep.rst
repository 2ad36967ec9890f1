Mixer bench time step
=====================

With the default time step the mixer bench gave an image of 51 to 85 dBc with ideal drain currents, changing with device sizes that cannot affect it. The floor was numerical, set by the coarse internal steps from which the uniform grid is interpolated. A maximum step of 10 ps brings the image below 140 dBc and leaves the wanted tone unchanged within 0.05%, for about 7 s of analysis.
