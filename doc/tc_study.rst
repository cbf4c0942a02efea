=============================
vthref TC study, sky130A
=============================

1. Design
=========

vthref adds three terms. MR2 carries the current of MR1 (in the linear region, with its gate on vref) and adds its gate-source voltage, a VthN with the body term of a source at P. The op-amp holds P at V25 = V25a + V25b. V25a is the thesis term, the drain-source voltage of MR25 in the linear region. It carries the current that R27 sets under MG25, whose gate sits γ·VthP below vdd on the diode MD30, so it follows T^m/R27 to first order. V25b is the output of a four-stage self-cascode chain in weak inversion, which follows kT/q, and a flipped follower (MF copies the top device of the chain, MS sinks the load) drives it onto the common source node of MD24 and MR25. The 6-bit trim adds binary units of the γ mirror beside its base device MG30, so it scales V25a alone. The extractor current (PMOS loop M1A, M1B, M2B over R_ext) biases every mirror.

The operating point at tt, 27 °C and 3.3 V with the nominal code 16 is listed below. It comes from `python3 -m angtrim.handmodel` (the operating point that the hand model reads).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Vref
     - 1.2161 V
   * - V25b (node v25b)
     - 0.3346 V
   * - V25a (v25 - v25b)
     - 10.55 mV
   * - Extractor current, M1A
     - 71.3 nA
   * - Current of MR25
     - 27.2 nA
   * - Current of MR2
     - 52.5 nA

Every figure below is from the schematic (views/sky130A/vthref.spice) with the combined model set that sign-off loads, unless a row names the libs.tech/ngspice set. The box TC is (max - min)/(mean × 165 °C) from -40 °C to 125 °C in 5 °C steps. Every run uses reltol = 1e-5, because the default of 1e-3 moved the box TC by about 2 ppm/°C from one code to the next (15.8 against 17.4 ppm/°C at code 38 of an earlier sizing). The extractor has no start-up circuit yet, so every deck holds the running state with .nodeset on nbias.

2. Device exponents and the linearity condition
===============================================

The mobility exponent m comes from the square-law beta of MD24 (NMOS) and MG211 (PMOS) at -40 °C and 125 °C, read from the operating point by `python3 -m angtrim.handmodel` and `python3 -m angtrim.handmodel --models ngspice`. The table below gives both model sets.

.. list-table::
   :header-rows: 1

   * - Model set
     - m, NMOS
     - m, PMOS
     - m of sqrt(µN·µP)
     - V25a exponent, T^m/R27 law
     - V25a exponent, simulated
   * - combined (sign-off)
     - 1.375
     - 1.219
     - 1.297
     - 1.297
     - 2.157
   * - libs.tech/ngspice
     - 1.383
     - 1.190
     - 1.287
     - 1.703
     - 2.508

The derived linearity condition 2x² - 2mx + m(m - 1) = 0 with x = tcr·T0 needs a resistor coefficient of +5.5e-4/K or +3.7e-3/K. The sign-off resistor is flat (0/K) and the libs.tech/ngspice one falls (-1.39e-3/K near 300 K), so neither set meets it, and V25a is convex on both. The thesis form a = tcr·T0 sets a = 2.0e-6 A/V² (equation 2.36 with the sizes and KN of MD24) against a pure number, so it cannot be met as written. V25a grows faster than the law because MG25 runs below threshold, so R27 sees (γ - 1)·VthP plus a weak-inversion term that grows with temperature. The hand model keeps that term and then lies within 0.5 of the simulated exponent.

3. Choice of V25b
=================

V25b is set by the unit counts of the chain. Each stage adds κ·Ut·ln(1 + j·S_top/S_bottom), where j counts the stages at and above it and κ = n/(1 + dVth/dVsb) is about 1.5 for nfet_g5v0d10v5. The table below gives the least box TC at tt over a continuous V25a scale (section 4) for six options of top units over one bottom unit, on both model sets. It comes from `python3 -m angtrim.study split --chains 3,3,3,3 4,3,3,3 3,3,3,4 4,4,3,3 3,3,4,4 4,4,4,4 --models combined ngspice --jobs 8`.

.. list-table::
   :header-rows: 1

   * - Top units, stages 1 to 4
     - combined, scale
     - combined, TC (ppm/°C)
     - libs.tech/ngspice, scale
     - libs.tech/ngspice, TC (ppm/°C)
   * - 3, 3, 3, 3
     - 1.863
     - 20.79
     - 1.534
     - 24.65
   * - 4, 3, 3, 3
     - 1.424
     - 10.86
     - 1.181
     - 14.18
   * - 3, 3, 3, 4
     - 1.483
     - 12.18
     - 1.221
     - 15.82
   * - 4, 4, 3, 3
     - 1.010
     - 3.17
     - 0.838
     - 4.77
   * - 3, 3, 4, 4
     - 1.061
     - 3.49
     - 0.891
     - 6.24
   * - 4, 4, 4, 4
     - 0.375
     - 22.79
     - 0.309
     - 18.93

The chain 4, 4, 3, 3 is built. It gives the least TC on the libs.tech/ngspice set, where the resistor keeps its coefficient, and on the sign-off set at the same V25b. Too little V25b leaves V25a so large that its convexity shows (the first three rows), and too much leaves V25b's own slight concavity and no room for V25a (the last row). With this chain V25b is 0.335 V and V25a 10.6 mV at tt and 27 °C, so V25b carries about 97 % of V25 and V25a the curvature and the trim.

4. Continuous V25a scale at each corner
=======================================

A change of the length of R27 scales V25a continuously, because R27 sets the current of MR25. The table below gives, at the nominal code 16, the scale of V25a (relative to R27 of 2100 µm) at which each corner reaches its least box TC, and that TC. It comes from `python3 -m angtrim.study continuous --corners tt ss ff sf fs --models combined ngspice --jobs 8` (golden-section search, 10 steps).

.. list-table::
   :header-rows: 1

   * - Corner
     - combined, scale
     - combined, TC (ppm/°C)
     - libs.tech/ngspice, scale
     - libs.tech/ngspice, TC (ppm/°C)
   * - tt
     - 1.010
     - 3.17
     - 0.838
     - 4.77
   * - ss
     - 1.181
     - 3.37
     - 0.867
     - 5.87
   * - ff
     - 0.873
     - 7.05
     - 0.817
     - 6.13
   * - sf
     - 1.395
     - 15.34
     - 0.997
     - 11.12
   * - fs
     - 0.781
     - 6.32
     - 0.749
     - 8.64

At tt the least box TC is 3.17 ppm/°C on the sign-off set and 4.77 ppm/°C on the libs.tech/ngspice set at the same V25b, both inside the plan's 20 ppm/°C. The required scale spans 0.75 (fs, libs.tech/ngspice) to 1.40 (sf, sign-off), a ratio of 1.86. The resistor corners are part of the locked ss (high) and ff (low) corners. The crossings of the specification's ranges (ss with low resistors and the reverse) have not been run.

5. Trim
=======

The trim has N = 6 bits of 1, 2, 4, 8, 16 and 32 units of 1 µm by 10 µm (10 µm² each, 630 µm² in all) beside a base MG30 of 2 units, against MD111 of 48 units. The table below compares the V25a scale of the square-root law (angtrim.trim.code_table) with V25a from the operating point at tt and 27 °C, with the box TC of each code. It comes from `python3 -m angtrim.study codes --stride 4`.

.. list-table::
   :header-rows: 1

   * - Code
     - Units
     - Square-root law
     - Simulated
     - V25a (mV)
     - Box TC (ppm/°C)
   * - 0
     - 2
     - 1.000
     - 1.000
     - 5.315
     - 59.20
   * - 4
     - 6
     - 1.732
     - 1.378
     - 7.323
     - 34.31
   * - 8
     - 10
     - 2.236
     - 1.621
     - 8.613
     - 20.72
   * - 12
     - 14
     - 2.646
     - 1.816
     - 9.651
     - 10.80
   * - 16
     - 18
     - 3.000
     - 1.985
     - 10.551
     - 3.38
   * - 20
     - 22
     - 3.317
     - 2.138
     - 11.362
     - 6.37
   * - 24
     - 26
     - 3.606
     - 2.278
     - 12.108
     - 11.60
   * - 32
     - 34
     - 4.123
     - 2.533
     - 13.463
     - 21.52
   * - 40
     - 42
     - 4.583
     - 2.763
     - 14.686
     - 30.66
   * - 48
     - 50
     - 5.000
     - 2.976
     - 15.814
     - 39.30
   * - 56
     - 58
     - 5.385
     - 3.174
     - 16.869
     - 47.31
   * - 63
     - 65
     - 5.701
     - 3.339
     - 17.743
     - 53.93

The simulated scale grows about as the 0.37th power of the width rather than its square root, because R27 sees MG25's weak-inversion term beside the overdrive of MD30. Codes 0 to 63 therefore span V25a from 0.50 to 1.68 times that of code 16. The needs of section 4 lie between 0.75 and 1.40 times, which leaves about 49 % of scale below the lowest need and 20 % above the highest. The largest step is from code 0 to code 1, 22.5 % by the law and 12.2 % simulated. The table below gives the box TC lost when V25a sits half of that step (about 6 %) above and below its best continuous scale at each corner. It comes from `python3 -m angtrim.study halfstep --corners tt ss ff sf fs --jobs 5`.

.. list-table::
   :header-rows: 1

   * - Corner
     - Half step (%)
     - Best TC (ppm/°C)
     - Half step above
     - Half step below
     - Cost (ppm/°C)
   * - tt
     - 6.10
     - 3.17
     - 7.59
     - 8.89
     - 5.72
   * - ss
     - 6.23
     - 3.37
     - 7.81
     - 8.43
     - 5.06
   * - ff
     - 6.01
     - 7.05
     - 12.42
     - 9.40
     - 5.37
   * - sf
     - 6.39
     - 15.34
     - 22.02
     - 18.83
     - 6.68
   * - fs
     - 5.84
     - 6.32
     - 10.24
     - 9.10
     - 3.91

Half of the largest step costs at most 6.7 ppm/°C, inside the 10 ppm/°C of the plan. Five bits over the same range would need a unit about as wide as the base, a first step near 30 % simulated, and by the cost per percent above (about 0.9 ppm/°C) near 14 ppm/°C for half of it. That figure is an estimate from the six-bit runs, not a simulation of a five-bit array. Six bits is therefore the smallest count that meets the plan.

6. Search
=========

The tc bench sweeps every fourth code and the top one (17 codes), then the codes within three of the best of them (6 more), and benches/tc_post.py chooses among the 23. The table below compares its choice with a sweep of all 64 codes at tt and the two extreme corners, with the simulation time per temperature point of the full sweep. It comes from `python3 -m angtrim.study search --corners tt ss ff --jobs 3`, with three simulations on the machine at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full sweep, code
     - Full sweep, TC (ppm/°C)
     - Coarse then fine, code
     - Coarse then fine, TC (ppm/°C)
     - Time per point (ms)
   * - tt
     - 16
     - 3.38
     - 16
     - 3.38
     - 79.4
   * - ss
     - 30
     - 2.49
     - 30
     - 2.49
     - 74.5
   * - ff
     - 9
     - 6.95
     - 9
     - 6.95
     - 74.5

The search picks the same code as the full sweep at all three corners. Under the kit's ngspice settings (compatibility mode hsa), a temperature point costs about 75 ms on this schematic, so the 782 points of one corner take about one minute.

7. Chosen code and box TC at each corner
========================================

The table below gives the code that the tc bench chooses and its box TC at the five locked corners on the sign-off set, and the same for the tc_alt_models bench on the libs.tech/ngspice set. It comes from `signoff sim signoff/vthref_sky130.toml tc --schematic` and `signoff sim signoff/vthref_sky130.toml tc_alt_models --schematic`. Every corner chooses a code inside the range, and the worst figure, 17.16 ppm/°C at sf, is within the 60 ppm/°C of the specification and the 20 ppm/°C of its stretch row.

.. list-table::
   :header-rows: 1

   * - Corner
     - tc, code
     - tc, TC (ppm/°C)
     - tc_alt_models, code
     - tc_alt_models, TC (ppm/°C)
   * - tt
     - 16
     - 3.38
     - 8
     - 5.34
   * - ss (high resistors, 2.7 V)
     - 30
     - 2.49
     - 9
     - 6.57
   * - ff (low resistors, 3.6 V)
     - 9
     - 6.95
     - 7
     - 6.37
   * - sf
     - 47
     - 17.16
     - 16
     - 11.01
   * - fs
     - 5
     - 6.78
     - 4
     - 10.22

The nominal code is 16, the code chosen at tt. The two model sets differ by 8 codes at tt, because R27 is lower on the libs.tech/ngspice set (1.999 Mohm against 2.581 Mohm for the 0.35 µm by 350 µm resistor of the plan's device table). fs on that set chooses code 4, four codes above the bottom of the range.

8. What this study does not cover
=================================

Every figure is from the schematic with the nominal device sizes. Mismatch, parasitics, the start-up circuit and the bias outputs are not in it, and the crossings of the specification's ranges have not been run. The V25a exponent of the hand model agrees with simulation only to within 0.5 once MG25's weak-inversion term is kept (0.86 and 0.81 apart with the thesis law alone).
