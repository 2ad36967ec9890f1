I and Q coupling in the shaper core
===================================

The I and Q paths share one capacitor array and one set of device rows, so every I node has Q neighbours. Coupling that reaches both polarities of a Q pair equally is harmless. What moves the paths out of quadrature is the differential part, C(ip, qp) + C(in, qn) - C(ip, qn) - C(in, qp) for every pair of I and Q signal nodes (v1, v2 and the bank plates na, nb), and any capacitance that an I net has and its Q twin lacks, which shifts one path's f0. The layout keeps both small with the rules below.

Capacitor array
---------------

The columns of each bank side run I Q Q I, so the I and Q units of a side share one centroid. Where an I column meets a Q column, both hold units of the same bank side, whose plates carry the same polarity. Such a pair is parted by a 3.45 um gap instead of 1.8 um, and the gap holds a VSS wall of met3 and met4. The met3 wall keeps 1.34 um from both capm edges (capm.11 in Magic) and 1.2 um from the bottom-plate tabs (capm.2b in KLayout), which a 1.8 um gap cannot give. Every other gap holds a met4 wall only, so that each column has grounded metal on both sides. Each wall is tied to the VSS shield track of both array channels.

Routing channels
----------------

On each layer of a channel one path's nets take the tracks nearest the pins, the shared nets and a VSS shield the next, and the other path's nets the last, in mirror order, so that each net and its twin have the same neighbours. The path that comes first alternates from channel to channel, because the near and far ends of a channel see different things (the row's own contacts on one side, the next row's tap rail on the other). Every track runs on to its twin's spine and also covers its twin's pins, so I and Q tracks have the same length. The spine field right of the array holds the I spines, then the shared ones (VSS among them), then the Q spines in mirror order.

Device rows
-----------

The gate capacitors and weak diodes fill the space left in the rows and may break across rows. They break only between the fingers of a twin pair, so an I device and its Q twin always share a row. One I gate capacitor that was left alone in a row gave vi1n a 315 um track that vq1n did not have, and 50 fF more than vq1n.

Results
-------

The figures below are for the extracted core at tt with no mismatch. The wide range was run with ``signoff sim signoff/mudtone.toml shaper_narrow --corner tt --samples 0 --at range=1``, the narrow range with the same command without ``--at``, and f0 with ``signoff sim signoff/mudtone.toml loops --corner tt``. Capacitances are summed from the merged extracted netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Phase error, wide (deg)
     - 1.65
     - 0.08
   * - Gain error, wide (%)
     - -0.50
     - -0.16
   * - Image rejection, wide (dB)
     - 36.7
     - 59.5
   * - Image rejection, narrow (dB)
     - 59.1
     - 61.0
   * - f0 of the two paths, wide (MHz)
     - 1.354, 1.363
     - 1.335, 1.336
   * - Differential coupling v1 to v1 (fF)
     - 7.9
     - 4.1
   * - Differential coupling v2 to v2 (fF)
     - 7.7
     - 3.5
   * - Differential coupling of the bank plates, first and second bank (fF)
     - 12.5, 12.2
     - 1.2, 0.8
   * - Sum over the 16 pairs of signal nodes (fF)
     - 49.2
     - 18.8
   * - Total of vi1n and vq1n (fF)
     - 650, 600
     - 683, 686
   * - Total of ish_i and ish_q (fF)
     - 229, 250
     - 235, 235
   * - Total of isq_i and isq_q (fF)
     - 52, 76
     - 58, 72
   * - Total of pbias in I and Q (fF)
     - 216, 231
     - 224, 206
   * - Core area (um2)
     - 68,883
     - 72,231

The biquad and CMFB phase margins are unchanged (38.2 and 48.2 deg). The walls and the longer tracks add capacitance to ground at every integrator node, which lowers f0 by 1.6% in both paths (f0/fm 0.822 in the wide range). The bias nets pbias and isq and the OTA common-mode nodes still differ between the paths by up to 18 fF. They carry DC only, so they do not enter the quadrature with the carrier static.
