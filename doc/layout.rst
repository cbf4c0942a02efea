==========================
angtrim block layout
==========================

1. Design
=========

A circuit block is laid out from the same block file and template that render its schematic. The template's mos(), unit() and res() calls are recorded as they write the netlist, so every member's drain, gate, source and body nets come from the rendered circuit. The layout section of the block file adds only what the circuit does not say: the sets in rows from the bottom up, each row from left to right, the quiet and noisy nets, and the segment length of the resistor array. A patch to a template therefore changes the schematic and the layout together.

Each set is drawn by the primitive that follows from the nets of its members, under its own rings, as a macro. The router then places the macros of each row side by side, joins the rings to row rails and every net that leaves a macro to a track in a channel between the rows.

The keys of the layout section are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Key
     - Meaning
   * - rows
     - list of rows from the bottom up, each a list of sets from left to right; the entry resistors places all resistors of the block as one array
   * - quiet
     - the high-impedance nets of the block, which the router keeps away from vdd and from the noisy nets
   * - noisy
     - nets that swing with a load outside the block (the bias outputs), which the router treats as it treats vdd
   * - segment
     - segment length of the resistor array in µm; every resistor must be a whole number of segments
   * - pin_edge
     - top or bottom, the edge of the block on which every pin ends; without it each pin ends on the edge nearer to its track

The block files of test cells and of circuits are read by one reader, which tells them apart by the primitive key that only a test cell has. The build stops with one error naming the file and key, and writes nothing, for a set placed twice or never, a row that names an unknown set, a quiet or noisy net that is no net of the block, a net that is both quiet and noisy, and an NMOS set in a row above a PMOS set.

2. Sets
=======

The primitive of each set follows from the nets of its members, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Set in the block file
     - Primitive
   * - members on more than one body net
     - multi-well set, each body in n-well islands of its own
   * - one member, with or without a stack
     - long-L device, its fingers in one row, or a single stacked finger folded across rows
   * - members with one gate and one source, the source on the body
     - mirror
   * - two members with their own gates, one source and equal even counts
     - ABBA pair
   * - any other set of two or more members
     - matched array
   * - the block's resistors
     - interdigitated resistor array, with end dummies and a ring
   * - a set with one member and trim units placed by unit()
     - binary trim array, in the fewest odd number of rows that keeps every row within 200 µm
   * - a set without ratios (switches and logic)
     - one row of its devices in the template's order between two dummies, which matches nothing and so names no matched set

An NMOS set and a resistor array sit inside a p-tap ring on vss. A PMOS set sits inside an n-tap ring on its body net, in an n-well of its own, so a PMOS whose body is not vdd (the start-up load at top) is a well island whose junction loads that net. A multi-well set keeps its own n-tap ring per island and one p-tap ring on vss around every island.

3. Router
=========

The router never searches a maze. Macros stand in rows 2 µm apart, with their bottoms aligned, and the channel between two rows holds horizontal route2 tracks. Every net that leaves a macro gets a via stack (via1 and via2) on one of its route1 shapes in that macro, and a vertical route3 wire from there to its track. Where the route1 shape is a short pad, the via stack may stand up to 2 µm beside it on a route1 patch, up to the next wire of another net. route3 carries nothing else except the pins.

A column keeps its x over the rows and channels that it spans, 0.7 µm from every other column there, so columns of one x may stand in other rows. The shortest pads take their columns first. Two columns of one x may also meet in a channel end to end, one from the row below and one from the row above, when the net from below takes a track at least two tracks under the net from above, which keeps the ends of the two wires 0.3 µm apart. These pairs are the vertical constraints of the channel.

The rails are reserved route2 tracks: vss on the track of the channel below each row with a vss ring, vdd on the track of the channel above each row with a vdd ring. A route2 stub with a via1 joins each ring to its rail. The vdd rails end on a route2 spine at the left of the block, and the vss rails on one at the right. A macro net on vdd or vss that is not the macro's ring (the islands' vdd ring, the start-up load's gate) lands on the nearest rail of that net.

A net with several macros takes one track in the channel whose distance to its macros' rows is least. The tracks of a channel are assigned by left-edge packing under the vertical constraints: tracks are filled from the bottom, each from the left, with the nets whose lower partners already lie two tracks down. Nets of one channel never share a stretch of track, and a cycle of constraints stops the build with an error that names the channel and its nets. The aggressors of a block are vdd and its noisy nets. A quiet net never takes the track beside a vdd rail, and never a track beside a segment of an aggressor. A quiet column stands at least two columns away from any column of an aggressor and from any route2 column of an aggressor inside a macro. After routing, the drawn cell is checked for any quiet wire that runs beside an aggressor on one layer, or along it on the next layer, and a crossing is the only overlap allowed.

Inside a matched array, where one side of a row holds the local route1 tracks of a quiet net and of a noisy net, the quiet tracks move to the outside and a track of the set's rail runs between them and the rest, joined to the ring at both ends. In the bias block this puts a vss track between ng, the drain of MCR, and the drains of MC0 to MC3.

Every pin is a labelled route3 wire that ends on the top or bottom edge of the block, whichever is nearer to its track or rail. A pin with one macro and no track runs straight from its via stack to the edge. Every inner net of the block is labelled on route1 where it first reaches a macro, so extraction keeps its name.

The numbers that the router adds to the kit file are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Rule
     - Value
     - Use
   * - channel_width, channel_pitch
     - 0.30, 0.48 µm
     - route2 tracks and rails
   * - channel_margin
     - 0.40 µm
     - rows to the nearest track
   * - column_width, column_pitch
     - 0.34, 0.70 µm
     - route3 verticals and pins
   * - via2_size, route2_pad
     - 0.28, 0.40 µm
     - via stack on a macro's track
   * - block_gap
     - 2.0 µm
     - macro to macro, at the n-well spacing

4. Laid-out blocks
==================

Every block of vthref is laid out on sky130A: vth_extractor, startup, ptat_generator, opamp and bias_distribution, and the top cell places them (section 4.1). Each is a cell of its own in the sign-off library with its own schematic view, and each passes DRC, LVS and extraction in sign-off. The figures below are from ``signoff run signoff/vthref_sky130.toml --only drc,lvs,pex`` at the commit that laid out the top cell, and the wiring is the sign-off figure of each cell (CELL.wiring_fF).

.. list-table::
   :header-rows: 1
   :widths: 16 34 14 12 12 12

   * - Block
     - Rows, bottom up
     - Size (µm)
     - Area (µm²)
     - Devices in LVS
     - Wiring (fF)
   * - vth_extractor
     - sink; resistors, loop; source
     - 110.6 by 89.5
     - 9,893
     - 27
     - 797
   * - startup
     - detect, inject, drop; load
     - 197.5 by 51.8
     - 10,221
     - 63
     - 1,603
   * - ptat_generator
     - gamma, logic_n, flip; chain, sink; gate, linear; gamma_diode, drive, logic_p; source, follower, follower_cap; square, stack, resistors; diode30
     - 245.3 by 174.2
     - 42,743
     - 192
     - 3,000
   * - opamp
     - load; pair, miller; source
     - 176.9 by 57.5
     - 10,170
     - 30
     - 915
   * - bias_distribution
     - cascode, filter; sink; cascode_bias, copy; fold
     - 174.5 by 141.2
     - 24,650
     - 70
     - 1,547

The pins of ptat_generator, bias_distribution and startup end on their top edges and those of vth_extractor and opamp on their bottom edges (the key pin_edge), so that each faces the channel of the top cell. Moving the pins to one edge changed the areas of the first layouts of these blocks by less than 1 %.

R_ext is drawn as 34 segments of 50 µm between two dummy segments, and LVS merges them into the schematic's single resistor of 1,700 µm. The loop of the extractor takes the multi-well form with five islands (n1, vdd, n3, vdd, n1 from the top). The start-up load of 60 devices of 0.42 µm by 20 µm stays the long-L device, folded across rows, because a mirror of the core current has no current to mirror while the loop is at zero current, so it cannot start the block. The startup and supply benches therefore need no new run on the schematic. The load alone takes 7,558 µm² of the start-up block's 10,221 µm², against 504 µm² of gate area.

In the PTAT generator, MG30 and the six trim bits form the trim array of the test cell trim_array_test (2 and 63 units of 1 µm by 10 µm), here in five rows, and the trim gate switches are two switch rows (logic_p and logic_n). MD111 and MG32 were moved out of the gamma set into a mirror of their own with units of 4 µm by 10 µm (12 and 8 units, the same total widths as before), because the top-cell estimate is far over its budget (section 7). The 2·VthP stack takes the multi-well form (islands on vdd and s206), MCF sits in an n-well island of its own tied to vss, and MG25 in one tied to s25. R27 is 42 segments of 50 µm. The trim pins and v25 are route3 pins on the boundary, and af, v25b and v25 are quiet nets. The fault trim_bit_short_generator joins the gate tracks of bits 1 and 2 of this trim array with a route2 bar and fails lvs:ptat_generator with DRC clean.

In the op-amp, the input pair MI1 and MI2 is an ABBA pair in an n-well on its tail net, and the load ML3 and ML4 and the second stage M6 are one matched array of 12 units in two rows. MCC is a long-L device in an n-well island of its own on d2, its body net, so the junction of that well loads d2. MTAIL and M7 are one mirror under the vdd ring. d2, inp and inn are quiet nets.

In the bias block, the reference device MBR and the four sinks MO0 to MO3 form one mirror of ten stacked units in five rows about one centre, and their cascodes MCR and MC0 to MC3 a matched array of ten units in one row. The cascode row lies at the bottom, so that the output columns run from the cascode drains straight to the bottom edge and never over the sinks, whose gates are ng. The four outputs are noisy nets and vcas and ng are quiet nets. Each output and nbias is a labelled route3 pin on the bottom edge. A first layout with the sinks at the bottom ran the output columns over the sink rows and beside the ng column, and put the drain track of MC0 next to that of MCR. It coupled 4.9 fF from ibias0 and 6.0 fF from ibias2 onto ng, and the loadstep bench at tt then settled in 6.4 µs against 0.76 µs on the schematic, missing the 5 µs of its row, because each 2.7 V step moved ng by about 3 mV. With the outputs as noisy nets, the shielded local tracks and the cascodes at the bottom, no output couples more than 0.01 fF onto ng.

With the gamma mirror split, the tc bench on the schematic chooses code 35 at tt (1.63 ppm/°C), 53 at ss, 21 at ff, 47 at sf and 24 at fs, every code inside the trim margin of 4 to 59 (`signoff sim signoff/vthref_sky130.toml tc --schematic` at the commit that laid out the generator). ``make mc`` gives 3σ/mean of 1.5245 % for vref with 300 samples, against 1.377 % before the split, while the linear budget of ``make budget`` stays at 5.739 mV. The move changes the gate area of no device that matters to the spread, so the rise lies within the scatter between two draws of 300 samples, but it leaves the Monte Carlo figure just above the 1.5 % that the plan holds the schematic to before layout.

Sign-off DRC does not see a missing HVNTM (125/20). Magic ignores HVNTM when it reads GDS and grows it again around the MV N+ diffusion, and the kit's KLayout deck checks only the width and spacing of HVNTM, so a layout with the only HVNTM shape of vth_extractor deleted passed the matching check, DRC and LVS. ``make match`` therefore also runs ``python3 -m angtrim.checks.hvntm`` on every built cell, which requires every HV N+ diffusion (diff under hvi and nsdm, outside nwell) of the written GDS to lie at least 0.185 µm inside HVNTM (hvntm.3). Every built cell with such diffusion meets it at exactly 0.185 µm, the enclosure that Magic writes.

4.1 Top cell
------------

vthref is laid out by the same router, with each block as a macro drawn from its own block file and the output devices MR1, MR2 and MRS as sets of its own block file. The blocks stand in two rows, and every pin of a block in the lower row ends on its top edge and every pin of a block in the upper row on its bottom edge, so every net between blocks runs in the one channel between the rows. A column from a block's pin runs straight from the pin's end into that channel, and no column of another net crosses a block, because the blocks route their own columns on route3. The output sets stand beside the op-amp, and their vss ring puts the vss rail in the channel, where every block's vss pin lands. vdd is a track of the channel. The pins of vthref end on the bottom edge, in the gaps between the blocks or beyond the right end of the lower row. v25, p and vref are quiet nets.

Every inner net of a block keeps a label of the top cell on its wire inside the macro, named after the instance and the net (xptat_n2v for n2v of xptat), which is the name that sign-off gives the net in the extracted top cell. A bench that probes or holds an inner net therefore finds it in the extracted netlist, also under a layout fault that breaks LVS.

The figures of the top cell below are from ``signoff run signoff/vthref_sky130.toml --only drc,lvs,pex`` at the commit that laid out the top cell.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - rows, bottom up
     - ptat_generator, bias_distribution, startup; vth_extractor, opamp, output_linear, output_diode, output_sink
   * - size
     - 631.1 µm by 273.1 µm
   * - area
     - 171,443 µm², 1.72 times the 99,446 µm² of its drawn blocks and output sets
   * - channel between the rows
     - 14 tracks for 17 nets, and the vss rail
   * - wiring
     - 8,877 fF, of which 1,015 fF lie outside the blocks' own wiring
   * - devices
     - 594 in the extracted netlist, dummies included

The picture below is written from the built GDS by ``make pictures`` (``python3 -m angtrim.picture``), and is committed with that command. The lower row holds the PTAT generator, the bias block and the start-up circuit, and the upper row the extractor, the op-amp and the output devices.

.. image:: figures/vthref.png
   :width: 100%

The top cell fails the area budget of 40,000 µm² and the stretch row of 50,000 µm² (angtrim:layout:area_budget). The unequal heights of the two rows leave the space above the bias block and the start-up circuit empty, and each block is drawn at 3.6 to 19.8 times its gate area.

5. Extracted blocks against the schematic
==========================================

The extractor condition and the extracted voltage are computed at tt and 27 °C from the operating point of vthref at its nominal code, once on the schematic and once with the extracted vth_extractor (`signoff extract`) in place of its schematic. The devices of M1A and M1B are found by their nets in either netlist, because extraction renumbers them. The results of the run that set up tests/test_extracted.py are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 14 16

   * - Relation
     - Schematic
     - Extracted
     - Difference
     - Tolerance
   * - condition I1/(W/L)M1A over 4·I2/(W/L)M1B
     - 0.994383
     - 0.994385
     - 2e-6
     - 1e-3
   * - extracted voltage vdd - n3
     - 0.884504 V
     - 0.884543 V
     - 39 µV
     - 1 mV
   * - loop current I1
     - 70.63 nA
     - 70.69 nA
     - 0.08 %
     - 0.5 %

The condition is a ratio of two currents of one loop. Extraction adds capacitance but no DC path, and the template writes the junction areas that the fingers draw, so only R_ext differs, drawn as 34 segments of the 0.35 µm model against one body of 1,700 µm in the schematic. That scales both currents alike and leaves the condition unchanged, and moves vdd - n3, which is I1 times R_ext, by far less than 1 mV. A member wired to the wrong net, or a device count off the block file, fails the test outright.

The relations that live in the PTAT generator are computed the same way, with the extracted ptat_generator in place of its schematic inside vthref, from the operating points at -40 °C, 27 °C and 125 °C at tt. The devices that the hand model reads (MD30, MG211 and MD24 next to their sources, MG25, MR25 and the top devices of the V25b chain) are found by their nets. The run that set up tests/test_extracted.py gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 14 16

   * - Relation
     - Schematic
     - Extracted
     - Difference
     - Tolerance
   * - gamma from the four mirror ratios, simulated (hand 1.84163)
     - 1.80817
     - 1.80817
     - below 1e-5
     - 1e-3
   * - V25b from the self-cascode chain, simulated (hand 0.33834 V)
     - 0.337141 V
     - 0.337141 V
     - below 1 µV
     - 0.5 mV
   * - V25a temperature exponent, simulated (hand 1.423)
     - 1.90116
     - 1.90118
     - 2e-5
     - 0.02
   * - vref at the nominal code
     - 1.23734 V
     - 1.23736 V
     - 20 µV
     - (not held)

The DC operating point sees the same junction areas in both netlists, because the template writes those that the fingers draw, and R27 differs only in its 42 segments. One unit more or less of the 12 of MD111 would move gamma by about 0.03, and each of the four chain stages holds about 80 mV of V25b, so the tolerances catch a lost or mis-wired device and leave room for the wiring of a re-drawn block.

The op-amp and the bias block are compared the same way at tt and 27 °C, each in place of its schematic inside vthref. For the op-amp the figures are vref and P - V25, the offset of the output loop. For the bias block they are the four output currents with the outputs held at 0.6 V and at VDD. The runs that set up tests/test_extracted.py gave the figures below, and the bias currents of the schematic agree with the bias bench of sign-off (``signoff sim signoff/vthref_sky130.toml bias --schematic --samples 0 --corner tt``).

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 14 16

   * - Figure
     - Schematic
     - Extracted
     - Difference
     - Tolerance
   * - vref, extracted op-amp
     - 1.237337 V
     - 1.237337 V
     - below 1 µV
     - 0.1 mV
   * - P - V25, extracted op-amp
     - 0.410 mV
     - 0.410 mV
     - below 0.1 µV
     - 20 µV
   * - each output at 0.6 V, extracted bias block
     - 98.944 nA
     - 98.944 nA
     - below 0.001 %
     - 0.1 %
   * - each output at VDD, extracted bias block
     - 99.114 nA
     - 99.114 nA
     - below 0.001 %
     - 0.1 %

Before either comparison, every member of the extracted cell is counted by its nets: each unit must be a chain of its stack from source to drain, and every other device a dummy with its four terminals on one net. A member on the wrong net, a lost unit or a stray device fails the test outright.

6. Benches with the extracted op-amp and bias block
===================================================

The phase margin of the output loop is 49.6° at ff and 125 °C on the schematic, against the 45° of its row, and the op-amp's own wiring and the well of MCC add capacitance on d2. The stability and loadstep benches were therefore run at every corner with the extracted op-amp and bias block in place of their schematics, before the top cell is laid out. ``signoff sim`` reads the netlist of vthref from the variable vthref_netlist of the sign-off configuration, which ``benches/extracted_blocks.py`` points at a copy of the committed view with the extracted cells in place.

.. include:: extracted_blocks.rst

7. Area
=======

.. include:: area_table.rst
