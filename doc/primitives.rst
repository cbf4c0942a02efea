===========================
angtrim layout primitives
===========================

1. Design
=========

Every primitive is drawn by angtrim from the rule numbers in the kit file, as rows of MOS fingers with local routing. A finger is one diffusion strip crossed by one or more gates in series, so a cascode sits in the same strip as the device that it cascodes and its inner node needs no contact. Terminals are contacted to route0 and run as vertical stubs to horizontal route1 tracks above and below the row, one track for each net on each side. A net with tracks on both sides (a diode-connected mirror input) is joined by a route2 jumper beyond the right end of the row. Each matched set has a dummy finger at both ends of its row, with gate, source and drain on the rail, and sits inside a closed tap ring with a route1 strap.

Resistors are rows of upright segments of equal length. Each segment is one straight body with a contact head at each end, and route0 stubs run from the heads to route1 tracks above and below the row. The segments of one resistor are joined in series by route1 straps on alternate sides of the row. Straps and end tracks of different nets share a track level wherever their spans stay a track space apart, and the rail owns the level next to the row on each side.

On sky130A the devices are the 5 V devices sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 and the resistor sky130_fd_pr__res_xhigh_po at its narrowest model width of 0.35 µm. Route0 to route3 are li1 and met1 to met3. Magic extracts a resistor's l as its body plus 80 nm of each head, so a segment is drawn 0.16 µm shorter than its model length, as in the kit's own resistor cell, and the extracted l equals the schematic's.

2. Primitives
=============

The primitives below are built on sky130A. The ihp-sg13g2 back-end is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Primitive
     - Placement
     - Parameters
   * - long-L device
     - one full-length gate per finger, one dummy at each end
     - type, W, L, fingers
   * - mirror
     - members in a one-row palindrome (every count doubled when two or more are odd), cascode in the same strip when a cascode gate is named
     - type, unit W and L, ratios, cascode gate
   * - ABBA pair
     - A B B A, repeated for more fingers, an even finger count
     - type, W, L, fingers
   * - binary trim array
     - base device and bits of 1, 2, 4 up to 2^(N-1) units about one centroid in an odd number of rows, each gate on its own net, one dummy at each end of every row
     - type, unit W and L, base units, bits, rows
   * - interdigitated resistor array
     - segments of all resistors in a one-row palindrome, series straps on route1, a dummy segment with both heads on the rail at each end, a p-tap ring
     - segment W and L, segment count per resistor
   * - guard ring
     - a closed p-tap ring for NMOS, an n-tap ring inside its own n-well for PMOS
     - type, enclosed box

In the trim array the middle row is a palindrome, and each pair of outer rows holds the same units with the lower row in the reverse order of the upper one, so every member other than bit 0 is split in halves that are point-symmetric about the centre of the array. Bit 0 has one unit and sits on the centre itself, so its centroid is the array's without a half-width device, and the base must hold an even count of units. Units move from the middle row to the outer rows, the largest bit first, until the rows are as long as each other as parity allows, and shorter rows are centred by whole finger pitches. Each net's tracks in the rows are joined by one route2 column beyond the right end of the rows. A mirror-symmetric resistor row puts at most one resistor's odd count in the middle, so two resistors with odd segment counts are given twice the segments at half the length.

A build stops with one error that names the block file and the key when a key is unknown or missing, a net role does not belong to the primitive, a length is not positive or off the 10 nm grid, or a diffusion lies farther than the kit's latch-up reach (15 µm on sky130A) from its ring. A trim array whose gate list does not hold one net a bit, a resistor array whose end pairs do not match its segment counts or put an end on the rail, a segment width other than the kit's resistor width, and a segment whose body falls below the kit's 0.5 µm also stop the build.

3. Test cells
=============

Each primitive has a test cell under its own guard ring. The test cells below are listed in the sky130A sign-off configuration, which runs DRC, LVS and extraction on each. The areas are the figures of `signoff run signoff/vthref_sky130.toml`.

.. list-table::
   :header-rows: 1
   :widths: 20 44 20 16

   * - Cell
     - Content
     - Ports
     - Area (µm²)
   * - long_l_test
     - NMOS, W = 2 µm, L = 20 µm, 2 fingers
     - vss s g d
     - 646.6
   * - mirror_test
     - NMOS 1:1:4 mirror with cascodes, unit W = 2 µm, L = 2 µm (2, 2 and 8 fingers)
     - vss vg vc d0 d1 d2
     - 643.1
   * - mirror_plain_test
     - NMOS 1:2 mirror with a diode-connected input, W = 2 µm, L = 4 µm
     - vss vin vout
     - 208.8
   * - abba_test
     - PMOS ABBA pair, W = 4 µm, L = 2 µm, 2 fingers each, with a substrate ring around the n-well
     - vdd vss tail ina inb da db
     - 293.3
   * - trim_array_test
     - NMOS 6-bit trim array with a base of 2 units, unit W = 1 µm, L = 10 µm, the unit, base and bit count of the PTAT generator's trim, in three rows of 21, 23 and 21 units with 6 dummies
     - vss d g t0 to t5
     - 5996.6
   * - resistor_array_test
     - res_xhigh_po segments of 0.35 µm by 50 µm, 34 for R_ext (1700 µm) and 42 for R27 (2100 µm), and 2 dummies
     - vss ea eb pa pb
     - 3978.6
   * - guard_ring_test
     - one NMOS in a p-tap ring and one PMOS in an n-tap ring, W = 2 µm, L = 1 µm
     - vss vdd gn dn gp dp
     - 127.2

4. Matching check
=================

The matching check (angtrim.checks.matching, run by `make match`) reads each built GDS with klayout.db, extracts its MOS devices, resistor segments and nets, and judges every matched set that the generator lists in the sidecar file CELL.match.json. The sidecar names the sets and the nets of their members and never gives geometry. A MOS member is named by its gate, source and drain nets. A resistor member is named by its two end nets, and its segments are found by following the series chain from one end to the other through unlabelled nodes, each of which must join exactly two segments. A resistor body is the poly under the kit's poly-resistor marker, and the poly beyond it forms the heads that carry the terminals. A set passes when every condition below holds.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Rule
   * - members
     - every member is found; a resistor chain that is open, branches, joins a labelled net or another device, or reuses a segment is reported with the place where the walk stopped
   * - nets
     - the rail and every member net each label exactly one extracted net
   * - centroid
     - the gate-area centroids (body-area centroids for resistors) of all members lie less than one grid step (5 nm) apart in x and in y
   * - dummies
     - every row of the set has a dummy at both ends, a transistor with gate, source and drain on the rail, or a segment with both heads on the rail
   * - spacing
     - from dummy to dummy, no gap between the gates or bodies of neighbouring devices in a row is wider than 1.5 µm (dummy_reach in the kit file)
   * - ring
     - a closed tap ring of the set's tap type encloses the members and their dummies, is tied to the set's rail, and lies wholly inside the n-well for PMOS and wholly outside it for NMOS and resistors

An unreadable GDS or sidecar, a repeated set or member name, a resistor member without two distinct end nets, a net that no label gives, a device that matches two members, a resistor body that does not touch exactly two heads, or a warning of the device extraction stops the check with exit code 2, and a failed condition gives exit code 1. An ABAB resistor row fails on the centroid, because its two members lie one segment pitch apart. A closed ring with a tap bar between two rows of one set has two holes and fails today, which is a listed miss.

The check was run on every built test cell by `make match` (MATCHING PASS). The resistor set of resistor_array_test finds 34 and 42 segments, both centroids at (32.130, 24.920) µm, and a widest gap of 0.480 µm. The trim set of trim_array_test finds all seven members with one centroid at (136.100, -6.450) µm over its three rows.
