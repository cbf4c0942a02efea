===========================
angtrim layout primitives
===========================

1. Design
=========

Every primitive is drawn by angtrim from the rule numbers in the kit file, as rows of MOS fingers with local routing. A finger is one diffusion strip crossed by one or more gates in series, so a cascode sits in the same strip as the device that it cascodes and its inner node needs no contact. Terminals are contacted to route0 and run as vertical stubs to horizontal route1 tracks above and below the row, one track for each net on each side. A net with tracks on both sides (a diode-connected mirror input) is joined by a route2 jumper beyond the right end of the row. Each matched set has a dummy finger at both ends of its row, with gate, source and drain on the rail, and sits inside a closed tap ring with a route1 strap.

On sky130A the devices are the 5 V devices sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5. Route0 to route3 are li1 and met1 to met3.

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
   * - guard ring
     - a closed p-tap ring for NMOS, an n-tap ring inside its own n-well for PMOS
     - type, enclosed box

A build stops with one error that names the block file and the key when a key is unknown or missing, a net role does not belong to the primitive, a length is not positive or off the 10 nm grid, or a diffusion lies farther than the kit's latch-up reach (15 µm on sky130A) from its ring.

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
   * - guard_ring_test
     - one NMOS in a p-tap ring and one PMOS in an n-tap ring, W = 2 µm, L = 1 µm
     - vss vdd gn dn gp dp
     - 127.2

4. Matching check
=================

The matching check (angtrim.checks.matching, run by `make match`) reads each built GDS with klayout.db, extracts its MOS devices and nets, and judges every matched set that the generator lists in the sidecar file CELL.match.json. The sidecar names the sets and the nets of their members and never gives geometry. A set passes when every condition below holds.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Rule
   * - nets
     - the rail and every member net each label exactly one extracted net
   * - centroid
     - the gate-area centroids of all members lie less than one grid step (5 nm) apart in x and in y
   * - dummies
     - every row of the set has a dummy at both ends, with gate, source and drain on the rail
   * - spacing
     - from dummy to dummy, no gap between the gates of neighbouring devices in a row is wider than 1.5 µm (dummy_reach in the kit file)
   * - ring
     - a closed tap ring of the set's tap type encloses the members and their dummies, is tied to a labelled net, and lies wholly inside the n-well for PMOS and wholly outside it for NMOS

An unreadable GDS or sidecar, a repeated set or member name, a net that no label gives, a device that matches two members, or a warning of the device extraction stops the check with exit code 2, and a failed condition gives exit code 1. A closed ring with a tap bar between two rows of one set has two holes and fails today, which is a listed miss.
