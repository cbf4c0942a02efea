=============================
vthref design review findings
=============================

1. Scope
========

The architecture of vthref was reviewed before any design work by reviewers who had no part in it, and a second set of cases was raised later from the plan and the specification. Each finding below came with a worked failing case. The plan was fixed for the first eight, and no limit of the specification was changed. A finding is open until the test or run that covers it exists and passes.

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
     - Open. Region check of every transistor at ss, -40 °C, 2.7 V with both resistor corners, on the schematic and after extraction.
   * - 2
     - V25 that follows T^m/R27 alone leaves 74 to 104 ppm/°C on ihp-sg13g2 and 138 to 172 ppm/°C on sky130A with the real resistor coefficient, and the thesis condition a = tcr·T0 mixes units.
     - high
     - The linearity condition is derived afresh in the hand model, which reports whether each kit can meet it. An explicit curvature correction is designed, and the tt schematic must reach 30 ppm/°C with a continuous scale before the trim is sized.
     - Open. Hand-model test and the tc bench at tt on the schematic of both kits.
   * - 3
     - Equal width steps of the 3-bit trim give V25 steps of 9 % to 4 %, so a corner needing -15 % keeps 62 ppm/°C, and on ihp-sg13g2 half a step costs at least 52 ppm/°C.
     - high
     - R27 is made a ratio with a resistor of the same type, the code table follows the square-root law with matched up and down ranges, half the largest step costs at most 15 ppm/°C, and codes 0 and 7 are simulated at the extreme corners.
     - Open. Code-table test of the trim module and the tc bench at every corner.
   * - 4
     - With M1B at 1:1, I_ext rises about 19 % but V25 and Vref hardly move, and the trim search absorbs the rest, so the fault can pass the tc and spread rows.
     - high
     - The fault is simulated on the schematic first. A tc or spread entry is written only where that row catches it, and the extractor hand-model test catches it as a command fault.
     - Open. A fault entry with the extractor hand-model command, and the schematic run of the patch.
   * - 5
     - With the injector removed, the reference operating point can itself converge to zero current, so the parked flag stays 0. A generator left off alone still draws 68 % of the reference supply current.
     - high
     - The reference operating point uses .nodeset on every self-biased node. The parked flag tests vref within 1 % and the branch current of each self-biased loop after both ramps. t_start_us comes from the 10 µs ramp only.
     - Open. The startup bench and the start-up-removed fault.
   * - 6
     - An NMOS Miller capacitor sees only 0.1 V to 0.35 V and gives 44 fF instead of 1.12 pF at tt (15 fF at ss, -40 °C), which collapses the phase margin.
     - high
     - The capacitor is a MOS device held in accumulation or strong inversion at its operating point, its value is read at every corner, and the phase margin must be at least 45° with 0.5 pF and 5 pF on vref.
     - Open. The stability bench at every corner.
   * - 7
     - A start-up resistor that passes at most 20 nA at 3.6 V, ff and 125 °C needs at least 158 Mohm, which is 60,700 µm² of rhigh and exceeds the 50,000 µm² stretch row.
     - medium
     - The start-up pull-up is a long-L MOS load or a mirror of the core current.
     - Open. The area figure of sign-off and the start-up current in the supply bench.
   * - 8
     - The sign-off model set of sky130A gives a flat res_xhigh_po (2.581 Mohm at -40, 27 and 125 °C for 0.35 µm by 350 µm), while the libs.tech/ngspice set gives 2.220, 1.999 and 1.763 Mohm, so a design trimmed on the first can miss by over 100 ppm/°C.
     - medium
     - Sign-off keeps the combined set. The tc_alt_models bench repeats the trim search with the libs.tech/ngspice set, and the datasheet shows both.
     - Open. The tc_alt_models bench and its project row.

3. Cases of the second review
=============================

The cases below were raised from the plan and the specification without simulation. Each was worked through the plan as written. Cases 9, 11 and 12 hold as stated (case 9 by a square-law calculation of the MR1 and MR2 currents). Case 10 holds in its argument, but its percentages were not recomputed. None of the parts that they concern is built yet, so each stands as a row of signoff/pending, and the fix given is the one that the part must carry.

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
     - Open (angtrim:review:curvature_term). The tc bench at tt on the schematic of both kits with a continuous scale.
   * - 10
     - Deriving the current of MG211 or MD24 from I_ext leaves V25 following 1/R or sqrt(1/R), and removing R entirely also removes the 1/µ slope. The trim must absorb the resistor spread, about 30 % on sky130A and 49 % on ihp-sg13g2, while a half step of 15 ppm/°C is about 1 % of V25, so seven steps cover at most 15 %.
     - high
     - V25 stays proportional to 1/R27, and the binary code × unit trim gets enough bits to cover the whole resistor and mobility spread in V25 steps of about 2 %.
     - Open (angtrim:review:trim_range). Code-table test and the tc bench at every corner.
   * - 11
     - The interdigitated resistor array is drawn ABAB, so A is centred at 2 and B at 3 for four segments, and a linear sheet-resistance gradient gives a ratio error. The matching check looks for gates and MOS dummies and cannot judge a resistor set, while DRC, LVS and every simulated row pass because no gradient is simulated.
     - medium
     - Resistor segments are placed in a mirror-symmetric pattern (ABBA), and the matching check is extended to resistor-body centroids and tied dummy segments, with an ABAB case that must fail.
     - Open (angtrim:check:matching_resistor_sets). The resistor-array test cell and its matching-check cases.
   * - 12
     - Vertical signal tracks and the row supply rails share route3. A net from row 1 to row 3 crosses both rails of row 2 on one layer and shorts to vdd and vss, so no block with connected rows can pass LVS.
     - high
     - Row supply rails run horizontally on route2, on tracks reserved from signals, and route3 carries only vertical tracks and top-cell pins.
     - Open (angtrim:router:supply_rails). LVS of the first block with more than one row. The primitive test cells hold one row each with their straps on route1, so they do not exercise this case.
