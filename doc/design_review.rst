=============================
vthref design review findings
=============================

1. Scope
========

The architecture of vthref was reviewed before any design work by reviewers who had no part in it, a second set of cases was raised later from the plan and the specification, the plan change that followed (V25b and the N-bit trim) was reviewed once more, and the block-layout plan was reviewed against the complete sky130A schematic. Each finding below came with a worked failing case. The plan was fixed for every finding, and no limit of the specification was changed. A finding is open until the test or run that covers it exists and passes. "Schematic" below means the sky130A schematic of vthref, and the TC study is doc/tc_study.rst.

2. Findings of the first review
===============================

The table below lists the findings of the first review with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 0.2 V of overdrive, each stacked PMOS of the extractor loop needs 1.39 V at ss and -40 °C, so two of them leave nothing for the I2 sink at 2.7 V and every bias current follows VDD.
     - high
     - Each stacked loop device is held at or below 1.25 V at that crossing (about 70 mV of overdrive at 27 °C), or at most one source-gate voltage sits above a sink. The hand model states the moderate-inversion error.
     - Closed on the sky130A schematic for the extractor loop: the region report (angtrim.regions, ``make regions``, tests/test_regions.py) reads every transistor at ss, -40 °C, 2.7 V with both resistor corners, and every loop and sink device is in its intended region. The report still fails on MR1, whose drain element leaves the linear region by 10 mV to 13 mV (a listed miss, section 7 of the results). Open after extraction and on ihp-sg13g2.
   * - 2
     - V25 that follows T^m/R27 alone leaves 74 to 104 ppm/°C on ihp-sg13g2 and 138 to 172 ppm/°C on sky130A with the real resistor coefficient, and the thesis condition a = tcr·T0 mixes units.
     - high
     - The linearity condition is derived afresh in the hand model, which reports whether each kit can meet it. An explicit curvature correction is designed, and the tt schematic must reach 30 ppm/°C with a continuous scale before the trim is sized (20 ppm/°C since the third review).
     - Closed on sky130A: tests/test_handmodel.py (the derived condition, met by neither sky130A model set, and the convex V25a it predicts), the continuous-scale table of the TC study (section 4) and the tc bench at every corner. Open on ihp-sg13g2.
   * - 3
     - Equal width steps of the 3-bit trim give V25 steps of 9 % to 4 %, so a corner needing -15 % keeps 62 ppm/°C, and on ihp-sg13g2 half a step costs at least 52 ppm/°C.
     - high
     - R27 is made a ratio with a resistor of the same type, the code table follows the square-root law with matched up and down ranges, half the largest step costs at most 15 ppm/°C, and codes 0 and 7 are simulated at the extreme corners. Case 10 replaced the resistor ratio and the 3 bits with an N-bit trim over the whole spread.
     - Closed on sky130A: tests/test_trim.py (code table and selection), the code table of the TC study (section 5) and the tc bench at every corner, which sweeps code 0 and code 63 in its coarse pass. Open on ihp-sg13g2.
   * - 4
     - With M1B at 1:1, I_ext rises about 19 % but V25 and Vref hardly move, and the trim search absorbs the rest, so the fault can pass the tc and spread rows.
     - high
     - The fault is simulated on the schematic first. A tc or spread entry is written only where that row catches it, and the extractor hand-model test catches it as a command fault.
     - Closed on sky130A: the m1b_one_to_one fault entry runs ``make handmodel``, whose extractor relation fails on the patched copy. The schematic run of the patch is in section 8 of the results: the tc and spread rows pass with it, so they carry no entry and stand as a listed miss.
   * - 5
     - With the injector removed, the reference operating point can itself converge to zero current, so the parked flag stays 0. A generator left off alone still draws 68 % of the reference supply current.
     - high
     - The reference operating point uses .nodeset on every self-biased node. The parked flag tests vref within 1 % and the branch current of each self-biased loop after both ramps. t_start_us comes from the 10 µs ramp only.
     - Closed on the sky130A schematic: the startup bench (benches/startup.sp with benches/startup_post.py and tests/test_startup_post.py) at three codes, both ramps and both supplies at every corner, and the startup_removed fault entry on spec:startup_parked, which parks at all ten points.
   * - 6
     - An NMOS Miller capacitor sees only 0.1 V to 0.35 V and gives 44 fF instead of 1.12 pF at tt (15 fF at ss, -40 °C), which collapses the phase margin.
     - high
     - The capacitor is a MOS device held in accumulation or strong inversion at its operating point, its value is read at every corner, and the phase margin must be at least 45° with 0.5 pF and 5 pF on vref.
     - Closed on the sky130A schematic: the stability bench (benches/stability.py) at every corner at -40 °C and 125 °C with 0.5 pF and 5 pF, and the Miller capacitance read at the operating point (doc/stability.rst).
   * - 7
     - A start-up resistor that passes at most 20 nA at 3.6 V, ff and 125 °C needs at least 158 Mohm, which is 60,700 µm² of rhigh and exceeds the 50,000 µm² stretch row.
     - medium
     - The start-up pull-up is a long-L MOS load or a mirror of the core current.
     - Open for the area. On the sky130A schematic the pull-up is a long-L PMOS (60 devices of 0.42 µm by 20 µm) below a PMOS diode, with no resistor, and its steady current, which the project test tests/test_startup_current.py reads at 3.6 V over temperature, is 17.8 nA at most over the corners. The area figure waits for the layout.
   * - 8
     - The sign-off model set of sky130A gives a flat res_xhigh_po (2.581 Mohm at -40, 27 and 125 °C for 0.35 µm by 350 µm), while the libs.tech/ngspice set gives 2.220, 1.999 and 1.763 Mohm, so a design trimmed on the first can miss by over 100 ppm/°C.
     - medium
     - Sign-off keeps the combined set. The tc_alt_models bench repeats the trim search with the libs.tech/ngspice set, and the datasheet shows both.
     - The tc_alt_models bench and its project row, met on the schematic at every corner. The datasheet is not written yet.

3. Cases of the second review
=============================

The cases below were raised from the plan and the specification without simulation. Each was worked through the plan as written. Cases 9, 11 and 12 hold as stated (case 9 by a square-law calculation of the MR1 and MR2 currents). Case 10 holds in its argument, but its percentages were not recomputed. Cases 11 and 12 concern parts that are not built yet, so each stands as a row of signoff/pending, and the fix given is the one that the part must carry.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - MR2 is diode-connected from vref to P and carries the current of MR1. With k = (W/L)MR1/(W/L)MR2, the square law gives an MR2 overdrive of V25·(k + sqrt(k² + k)), a fixed multiple of V25 at every temperature. The MR1/MR2 ratio therefore only rescales V25 and cannot correct curvature, so ihp-sg13g2 stays at 74 to 104 ppm/°C.
     - high
     - The curvature correction must add a term that is not proportional to V25, for example a weak-inversion gate-source difference (a kT/q term) weighted against the T^m/R27 term.
     - Closed on sky130A: the V25b chain of the PTAT generator, the V25b relation of tests/test_handmodel.py, and the V25b options and continuous-scale tables of the TC study (sections 3 and 4). Open on ihp-sg13g2.
   * - 10
     - Deriving the current of MG211 or MD24 from I_ext leaves V25 following 1/R or sqrt(1/R), and removing R entirely also removes the 1/µ slope. The trim must absorb the resistor spread, about 30 % on sky130A and 49 % on ihp-sg13g2, while a half step of 15 ppm/°C is about 1 % of V25, so seven steps cover at most 15 %.
     - high
     - V25 stays proportional to 1/R27, and the binary code × unit trim gets enough bits to cover the whole resistor and mobility spread in V25 steps of about 2 %.
     - Closed on sky130A: the 6-bit trim, whose code table and largest step are in the TC study (section 5), and the tc and tc_alt_models benches at every corner, which choose codes inside the range. Open on ihp-sg13g2.
   * - 11
     - The interdigitated resistor array is drawn ABAB, so A is centred at 2 and B at 3 for four segments, and a linear sheet-resistance gradient gives a ratio error. The matching check looks for gates and MOS dummies and cannot judge a resistor set, while DRC, LVS and every simulated row pass because no gradient is simulated.
     - medium
     - Resistor segments are placed in a mirror-symmetric pattern (ABBA), and the matching check is extended to resistor-body centroids and tied dummy segments, with an ABAB case that must fail.
     - Closed on sky130A: the resistor array places its segments in a mirror-symmetric row with a tied dummy segment at each end, and the matching check judges body centroids, dummy segments and the ring of every resistor set; its ABAB case fails and resistor_array_test passes. Open on ihp-sg13g2 (angtrim:check:matching_resistor_sets).
   * - 12
     - Vertical signal tracks and the row supply rails share route3. A net from row 1 to row 3 crosses both rails of row 2 on one layer and shorts to vdd and vss, so no block with connected rows can pass LVS.
     - high
     - Row supply rails run horizontally on route2, on tracks reserved from signals, and route3 carries only vertical tracks and top-cell pins.
     - Open (angtrim:router:supply_rails). LVS of the first block with more than one row. The test cells of several rows join their nets on route2 columns beyond the rows and strap their rails on route1, so they do not exercise this case.

4. Review of the plan change for V25b and the N-bit trim
========================================================

The change that followed cases 9 and 10 was reviewed once by a reviewer who had no part in it, from the requirements, the plan, the change and the script behind its TC table. The findings below were worked in numbers from the plan's own values and textbook device constants. The plan was fixed for each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With only the source of MR25 on V25b (0.31 V to 0.58 V) and MD24 at vss, the overdrive of MR25 is negative at every temperature, so I_MR25 has nowhere to go and vref runs to a rail. Moving MD24 onto the node as well makes the node sink about 0.3 µA, which moves the V25b densities by a factor of 4 and lets the trim code move V25b.
     - high
     - MD24 and MR25 share one source node, driven by a low-impedance V25b source that sinks both currents, while the chain drives only the buffer's gate.
     - Built: MD24 and MR25 sit on v25b, which a flipped follower drives (MF copies the chain's top device, MS sinks the load). The V25b relation of tests/test_handmodel.py holds at tt. The region report at ss, -40 °C, 2.7 V is open (start-up and bench issue).
   * - 14
     - MR2's source sits at P = V25 with its bulk at vss, so its threshold rises by 0.13 V to 0.20 V and dVref/dV25 is 1.27 to 1.40. A V25b sized from the TC table overshoots the slope, and the trim, which acts on V25a only, cannot take it back.
     - medium
     - MR2 sits in an isolated p-well, or the hand model, the TC study and the V25b sizing carry the body term with the kit's coefficient.
     - MR2 keeps its bulk at vss. The hand model takes VthN of MR2 from the operating point, body term included (the Vref relation of tests/test_handmodel.py), and V25b is sized by simulation of the whole schematic (TC study, section 3).
   * - 15
     - With the flat sign-off resistor every split with a + b near 0.45 V gives about 2 ppm/°C at m = 1.0, but with the resistor's real coefficient only b near 0.43 V passes, and the two model sets differ in R27 by 29 %.
     - medium
     - V25b is chosen with the libs.tech/ngspice set, the 20 ppm/°C target at tt holds for both sets at the same V25b, and the trim range covers the 29 % as well as the corners.
     - The V25b options and continuous-scale tables of the TC study (sections 3 and 4) on both model sets, and the tc_alt_models bench, whose chosen codes lie inside the range at every corner.
   * - 16
     - 63 units of 200 µm² add about 23 pF to a self-biased mirror node, and a 150 nA branch needs about 190 µs to move it at ss and -40 °C, so a part trimmed to a high code misses the start-up row.
     - medium
     - The trim unit is sized from the accuracy of the least significant bit (near 10 µm²), and the startup bench also runs at the lowest and highest codes.
     - The unit is 1 µm by 10 µm (10 µm²), 630 µm² of gate for all 63 units. The startup bench runs codes 19, 0 and 63 at every corner at -40 °C, and the slowest start from the 10 µs ramp is 149.9 µs (ss, 2.7 V), with at most 3.5 µs between the codes of one corner (results, section 4).
   * - 17
     - One tc run of 64 codes at 34 temperatures and 5 corners is 10,880 points, run twice on sky130A and again under a fault, which at 30 ms to 50 ms a point takes 11 to 27 minutes of CI.
     - medium
     - The tc bench searches coarse then fine, the TC study shows at tt and the extreme corners that a full sweep picks the same code, and the first CI runs record the time per point.
     - The tc bench sweeps 23 of the 64 codes. The full-sweep comparison and the measured time per point are in the TC study (section 6), and CI prints the wall time of every step.

Finding 2 gave 138 to 172 ppm/°C for sky130A with the libs.tech/ngspice resistor. Recomputed with the three resistor values of the plan's device table, the figures are 44 to 85 ppm/°C. The conclusion of finding 2 stands.

5. Review of the block-layout plan
==================================

One reviewer read the requirements, the plan's sections on block layout, area, extraction and the CI budget, and the complete sky130A schematic with its results. Finding 23 came from an ngspice run of the schematic with junction areas added. The findings that change sizes were settled on the schematic before any block layout, and the runs named below are those of that step. The primitive forms of findings 18 and 20 were built next, on test cells.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The extractor loop holds three body nets (n3, vdd and n1). In one row of n-well islands the gap between gates of neighbouring islands is about 3.3 µm against the check's dummy reach of 1.5 µm, and one n-tap ring around them draws a solid well that joins n1 and n3 to vdd, so either the matching check or LVS fails.
     - high
     - A multi-well form: each island in a row of its own with dummies on its body net inside its own n-tap ring, one p-tap ring around all islands, and the centroid judged across the islands. A set that sets no ratio may be split into single-well sets.
     - Closed for the primitive on sky130A: multi_well_test holds the loop (M1A 2, M1B 8 and M2B 8 units of 5 µm by 10 µm) in five n-well islands and passes DRC, LVS and extraction (sign-off run with ``--only drc,lvs,pex`` at commit b374a01) and the matching check. Its island's dummy, its island's ring and its outer ring, each removed, fail the check (tests/test_matching.py). One n-well drawn over all islands, the failing case above, fails LVS (the sign-off fault island_well_joined). The extractor's own layout is open (angtrim:block:vth_extractor).
   * - 19
     - 300 samples gave 3σ/mean of 1.95 % against the 2 % of the spread row. Extraction renumbers the devices, so sign-off draws its 40 samples afresh, and a fresh draw fails the row about 4 times in 10.
     - high
     - The schematic is held to 3σ/mean of at most 1.5 % with 300 samples, with the devices to enlarge chosen from each set's contribution to σ(Vref).
     - Closed on the schematic: ``make mc`` gives 1.377 % (σ 5.684 mV at a mean of 1.2388 V, 300 samples, commit a417604), and ``make budget`` gives the contribution of every set (doc/mismatch_budget.rst), whose total, 5.739 mV, lies within 1 % of that Monte Carlo σ. The same run on the extracted block is open until the layout exists.
   * - 20
     - The bias sinks are stacks of three and their cascodes have another unit, which the mirror primitive cannot draw, and the long-L primitive has no series form, so these sets fail LVS. Drawn as one-row strips, the top cell needs at least 115,000 µm².
     - high
     - A stack count in the mirror, the matched array and the long-L device, cascode sets of another unit drawn as matched arrays, rows folded near 200 µm, and the area table redone from drawn sets.
     - Closed for the primitives on sky130A: stacked_mirror_test (the bias sinks, stacks of three folded into five rows, under their cascodes as a matched array), matched_array_test and folded_stack_test (the start-up load of 60 gates in nine rows) pass DRC, LVS with every series device, and extraction (sign-off run with ``--only drc,lvs,pex`` at commit b374a01), and the matching check. A unit of three gates drawn with two fails LVS (the sign-off fault stack_short). The area table from drawn blocks is open until the blocks are laid out (angtrim:block rows).
   * - 21
     - The M1B fault set the loop to M1A 1, M1B 1 and M2B 4 units, two odd counts, so under the common-centroid rule the patched block would not build, and a broken build is no catch.
     - medium
     - The loop is M1A 2, M1B 8 and M2B 8 units of 5 µm by 10 µm, and the fault sets M1B to 2 units.
     - Closed on the schematic: tests/faults/m1b_one_to_one.patch, whose entry passes in the sign-off run at commit a417604 (faults 6 of 6). The layout part waits for the extractor layout.
   * - 22
     - The plan gave sky130A 2,600 s once laid out, leaving 1,000 s for ihp-sg13g2, while the schematic alone already took 978 s for its specification rows.
     - high
     - The cost per run is cut: the sweeping benches start every point from a nodeset taken at the first point of the sweep, the coarse pass may go to 15 °C steps only if that is not enough, and faults rebuild only the cells that their patch touches.
     - Partly closed. Under the kit's hsa mode every point of a temperature sweep had fallen back to gmin stepping (1.11 s a point at tt, measured at code 19 on the schematic before the chain was re-designed). With the nodeset a point of the same sweep took 27 ms, and the specification rows took 235 s in the sign-off run at commit a417604, so the coarse pass keeps its 5 °C steps. Faults still rebuild every cell (471 s in the same run), which stays open.
   * - 23
     - The schematic carries no diffusion areas. With them, Vref at 125 °C falls by about 2 mV, most of it through the V25b chain, and the chosen codes and box TCs move (at tt from 3.6 to 11.5 ppm/°C).
     - high
     - The templates write ad, as, pd and ps from the finger geometry of the primitives for every device, and the chain is re-designed so that the junctions cost at most 0.5 mV of Vref at 125 °C at every corner.
     - Closed on the schematic: tests/test_junctions.py holds the written values to Magic's extraction of mirror_test, and ``python3 -m angtrim.margins junctions`` gives a cost of -0.08 mV to -0.39 mV at 125 °C over the five corners at commit a417604, against -1.29 mV to -2.21 mV before the chain was re-designed (the same command on the block files of commit 76704e2). The tc bench at every corner runs on the schematic with its junctions.

6. Review of the top-cell plan
==============================

The same review of the block-layout plan raised the findings below against the step that lays out the top cell. Each is covered by the test or run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The faults step was bound by startup_removed, ten serial runs of three codes of a 400 µs and a 1.4 ms transient, which with the top cell extracted would take about 1,500 s and put both kits over 60 minutes.
     - high
     - The start-up deck gets explicit maximum steps, the slow ramp runs at the nominal code only and codes 0 and 63 the fast ramp, and every bench is budgeted at about 2.5 times its schematic cost.
     - Closed on sky130A: on the schematic the cheaper deck moved no start-up time by more than 0.85 µs (fast) or 0.70 µs (slow), one maximum step, left parked unchanged, and halved the whole startup bench from 201 s to 105 s (results, section 4). On the extracted top cell the fault startup_removed parks all ten runs and fails spec:startup_parked in 285 s. The step times of the clean-clone CI run are in the results, section 10.
   * - 25
     - Every set macro under its own ring sums to about 66,000 µm², so drawing rules alone leave the top cell near 60,000 µm² to 65,000 µm² against the 50,000 µm² stretch row.
     - medium
     - The estimate is made from set sums, and the area step cuts gate area where the bias study shows that it is not needed.
     - Open: the laid-out top cell measures 171,443 µm² (the stretch row vthref.area_um2 of sign-off), listed as angtrim:layout:area_budget. The bias study that the area step uses is in the bias datasheet, section 6.
   * - 26
     - Under a layout fault only the nets labelled in the top cell keep their names, so a probe of an inner net such as xptat.n2v reads a floating node and never flags a parked block, and a .nodeset on a missing net stops ngspice.
     - medium
     - The top cell labels every probed or held inner net inside its block macro, and every bench checks first that each net that it probes or holds exists in the netlist under test.
     - Closed on sky130A: the top cell labels every inner net of every block as INSTANCE_NET on its own wire (block layout datasheet, section 4.1), benches/probe_check.py stops the tc, supply, line and startup benches on a missing net and stability.py and tc_alt_models.py check their own, and tests/test_probe_check.py runs the line bench on a copy of the view without n2v and expects the failure. The fault startup_removed, under which LVS of the patched top cell still matches, fails spec:startup_parked on the extracted netlist.

7. Review of the documents of vthref
====================================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - No document gave the trim input levels or the vref load; the bias datasheet gave the schematic's load step as the block's.
     - low
     - A pin table, and the extracted load step.
     - Closed: results, section 1; bias datasheet, section 7.
