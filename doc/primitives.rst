===========================
angtrim layout primitives
===========================

1. Design
=========

Every primitive is drawn by angtrim from the rule numbers in the kit file, as rows of MOS fingers with local routing. A finger is one diffusion strip crossed by one or more gates in series, so a cascode sits in the same strip as the device that it cascodes and its inner node needs no contact. A stacked unit is drawn the same way: a unit of stack 3 is one strip with three gates on one net and two uncontacted inner nodes, which are exactly the three series devices that the schematic writes. Terminals are contacted to route0 and run as vertical stubs to horizontal route1 tracks above and below the row, one track for each net on each side. A net with tracks on both sides (a diode-connected mirror input) is joined by a route2 jumper beyond the right end of the row. Each matched set has a dummy finger at both ends of its row, with gate, source and drain on the rail, and sits inside a closed tap ring with a route1 strap.

A row that would be longer than 200 µm (row_length_max in the kit file) with its end dummies is folded into several rows about one centre, and each net's tracks in the rows are joined by one route2 column beyond the right end of the rows. Tall sets carry tap strips on the rail in the channels between rows, because their middle rows would otherwise lie beyond the latch-up reach of the ring. A strip is a straight tap with its own route1 strap, run out to the ring's strap at both ends, and its tap stays clear of the ring, so the ring keeps a single hole.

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
     - one full-length gate per finger, or a stack of gates in series per finger, one dummy at each end of every row; a single finger longer than a row folds across rows joined at their ends
     - type, W, L, fingers, stack
   * - mirror
     - members in a palindrome (every count doubled when two or more are odd), folded about one centre when too long, cascode in the same strip when a cascode gate is named, or a matched array of its own above the mirror when the cascode has a unit of its own
     - type, unit W and L, ratios, stack, cascode gate, cascode unit
   * - matched array
     - members with their own drain, gate and source nets, in a palindrome or point-symmetric about one centre in several rows, at most one member with an odd count, on the centre of the middle row
     - type, unit W and L, member counts, stack, rows
   * - multi-well set
     - members on several body nets, each body in n-well islands of its own, one row per island, one p-tap ring around every island
     - PMOS, unit W and L, member counts, stack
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

A set in several rows holds the same number of slots in every row. Each pair of outer rows holds the same units, the lower row in the reverse order of the upper one, and an odd number of rows puts a palindrome in the middle, so every member is point-symmetric about the centre of the set. Units move two at a time from the middle row to the shortest outer pair while that shortens the longest row, and shorter rows are padded at their ends with dummies of the unit's own strip. The generator takes the fewest rows that keep every row within the row length. Two rows cannot hold an odd member on the centre, because the centre of two rows lies between them, so a set with an odd member takes an odd number of rows. The end dummies of a stacked unit hold one gate of the unit's length, because a dummy of the whole strip would add the stack's length twice to every row.

A folded stack runs as a serpentine. The last terminal of a row and the first terminal of the next are contacted and joined by a route2 column, and each row has its own end dummies. The start-up load of 60 devices of 0.42 µm by 20 µm folds into nine rows of six or seven gates.

The multi-well form serves a PMOS set whose members sit on different body nets (the extractor loop on vdd, n1 and n3). The body of the member with an odd count, or else the body with the fewest units, has one island on the centre. Every other body is split into two islands of half its units, one above and one below the centre, with the smaller bodies nearer the centre. Each island is one row between dummies tied to its body, inside an n-tap ring on that body with its own n-well, so no two bodies share a well. The rows are centred on one x and their gates are point-symmetric in y, so the centroid of every member lies at the centre of the set. Nets that several islands share, bodies among them, run on route2 columns beyond the rows and cross the rings between. One p-tap ring on the substrate net, at the well clearance, encloses every island.

In the trim array the middle row is a palindrome, and each pair of outer rows holds the same units with the lower row in the reverse order of the upper one, so every member other than bit 0 is split in halves that are point-symmetric about the centre of the array. Bit 0 has one unit and sits on the centre itself, so its centroid is the array's without a half-width device, and the base must hold an even count of units. Units move from the middle row to the outer rows, the largest bit first, until the rows are as long as each other as parity allows, and shorter rows are centred by whole finger pitches. Each net's tracks in the rows are joined by one route2 column beyond the right end of the rows. A mirror-symmetric resistor row puts at most one resistor's odd count in the middle, so two resistors with odd segment counts are given twice the segments at half the length.

A build stops with one error that names the block file and the key when a key is unknown or missing, a net role does not belong to the primitive, a length is not positive or off the 10 nm grid, or a diffusion lies farther than the kit's latch-up reach (15 µm on sky130A) from its nearest tap. A set with two or more members of odd unit count, a set with an odd member in an even number of rows, a multi-well set of NMOS or with a single body, several fingers each longer than a row, and a stack or cascode unit on a primitive that has no such form also stop the build. A trim array whose gate list does not hold one net a bit, a resistor array whose end pairs do not match its segment counts or put an end on the rail, a segment width other than the kit's resistor width, and a segment whose body falls below the kit's 0.5 µm also stop the build.

3. Test cells
=============

Each primitive has a test cell under its own guard ring, and the stacked, folded and multi-well forms have test cells of their own, drawn with the sizes of the sets of vthref that need them. The test cells below are listed in the sky130A sign-off configuration, which runs DRC, LVS and extraction on each. The areas are the figures of `signoff run signoff/vthref_sky130.toml`, for the last four cells from the run with ``--only drc,lvs,pex`` at commit b374a01.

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
   * - stacked_mirror_test
     - the bias sinks, NMOS units of W = 5 µm, L = 20 µm with a stack of 3, five members of 2 units in five rows with two tap strips, under their cascodes of W = 20 µm, L = 5 µm in a matched array of one row
     - vss ng vcas sr s0 to s3 ibias0 to ibias3
     - 13193
   * - matched_array_test
     - NMOS units of W = 4 µm, L = 3.2 µm with a stack of 2, four members of 1, 2, 4 and 6 units with their own nets in three rows, the single unit on the centre
     - vss, and da ga sa to dd gd sd
     - 1981.1
   * - folded_stack_test
     - the start-up load, one PMOS stack of 60 gates of W = 0.42 µm, L = 20 µm in nine rows with two tap strips, with a substrate ring around the n-well
     - vdd vss g d
     - 8118.4
   * - multi_well_test
     - the extractor loop, PMOS units of W = 5 µm, L = 10 µm, M1A 2 on n3, M1B 8 on vdd and M2B 8 on n1, in five n-well islands
     - vdd vss n1 n3 nbias start
     - 4536.0

Two planted faults of the sign-off configuration show that LVS sees these forms. stack_short draws every unit of three gates with two, and lvs:stacked_mirror_test must fail on the missing series devices. island_well_joined draws one n-well over all islands of multi_well_test, which joins vdd, n1 and n3, and lvs:multi_well_test must fail. DRC stays clean under both, and both pass in the faults check of the sign-off run.

The drawn area of the new test cells is compared below with trim_array_test, per unit and against the gate area of the cell. A unit is one strip, so a stacked unit counts once.

.. list-table::
   :header-rows: 1
   :widths: 24 24 13 13 13 13

   * - Cell
     - Units
     - Gate area (µm²)
     - Drawn area (µm²)
     - Per unit (µm²)
     - Drawn / gate
   * - trim_array_test
     - 65 of 1 µm by 10 µm
     - 650
     - 5996.6
     - 92.3
     - 9.2
   * - stacked_mirror_test
     - 10 stacks of 3 and 10 cascodes
     - 4000
     - 13193
     - 659.7
     - 3.3
   * - matched_array_test
     - 13 stacks of 2
     - 332.8
     - 1981.1
     - 152.4
     - 6.0
   * - folded_stack_test
     - 1 stack of 60
     - 504
     - 8118.4
     - 8118.4
     - 16.1
   * - multi_well_test
     - 18 of 5 µm by 10 µm
     - 900
     - 4536.0
     - 252.0
     - 5.0

Wide units are drawn densest, because the tracks above and below a row take the same height whatever its width. The folded stack of 0.42 µm units is mostly tracks and tap strips, at 16 times its gate area, which the layout of the start-up block weighs against replacing the load by a mirror of the core current, as the design allows. Each island of multi_well_test carries its own ring and well, and the n-wells of neighbouring islands stand 2 µm apart, the kit's n-well spacing.

4. Matching check
=================

The matching check (angtrim.checks.matching, run by `make match`) reads each built GDS with klayout.db, extracts its MOS devices, resistor segments and nets, and judges every matched set that the generator lists in the sidecar file CELL.match.json. The sidecar names the sets and the nets of their members and never gives geometry. A MOS member is named by its gate, source and drain nets, and the devices of a stacked unit are found by following the series chain from the source to the drain through unlabelled nodes, each of which joins exactly two devices, so a stack of any length, a stack folded over rows and a cascode in the same strip all belong to the member whose gate they carry. A resistor member is named by its two end nets, and its segments are found by following the series chain from one end to the other through unlabelled nodes, each of which must join exactly two segments. A resistor body is the poly under the kit's poly-resistor marker, and the poly beyond it forms the heads that carry the terminals. A set passes when every condition below holds.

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
   * - foreign
     - no device inside the run of a row belongs to no member (a device in series with a member through unlabelled nodes belongs to it)
   * - ring
     - a closed tap ring of the set's tap type encloses the members and their dummies, is tied to the set's rail, and lies wholly inside the n-well for PMOS and wholly outside it for NMOS and resistors

A PMOS set whose members have different body nets is drawn as islands, and the sidecar gives each member its body net. For such a set the ring condition above applies to the outer ring, a closed p-tap ring outside every n-well, tied to the set's rail, whose hole holds every member, dummy and island ring. The conditions below are added, and the centroid condition applies across the members of all islands.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Rule
   * - members
     - the extracted bulk of every member device carries the member's body label
   * - island
     - every member device lies in the hole of a closed n-tap ring tied to its body net alone and wholly inside n-well, and the ring holds no member of another body
   * - dummies
     - every row of an island has a dummy at both ends whose gate, source and drain are on that island's body net, and only the devices inside the island's ring count as its neighbours

An unreadable GDS or sidecar, a repeated set or member name, a resistor member without two distinct end nets, a net that no label gives, a body on some members only, an island set of NMOS, a device that matches two members, a resistor body that does not touch exactly two heads, or a warning of the device extraction stops the check with exit code 2, and a failed condition gives exit code 1. An ABAB resistor row fails on the centroid, because its two members lie one segment pitch apart. A closed ring with a tap bar between two rows of one set has two holes and fails today, which is a listed miss.

The check was run on every built test cell by `make match` (MATCHING PASS). The resistor set of resistor_array_test finds 34 and 42 segments, both centroids at (32.130, 24.920) µm, and a widest gap of 0.480 µm. The trim set of trim_array_test finds all seven members with one centroid at (136.100, -6.450) µm over its three rows. The island set of multi_well_test finds M1A 2, M1B 8 and M2B 8 devices with one centroid at (0.000, 0.000) µm over five islands, each ring closed and tied to its body alone, and the outer ring tied to vss. The mirror of stacked_mirror_test finds 6 devices a member (two stacks of three) over five rows, and the folded stack finds its 60 devices as one member over nine rows, each row with its own dummies. The planted cases of the check's tests (an island's dummy removed, an island's ring removed, the outer ring removed, on the built multi_well_test and on drawn cases, and a row with two odd members) each fail.
