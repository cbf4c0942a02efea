=============================
vthref TC study, sky130A
=============================

1. Design
=========

vthref adds three terms. MR2 carries the current of MR1 (in the linear region, with its gate on vref) and adds its gate-source voltage, a VthN with the body term of a source at P. The op-amp holds P at V25 = V25a + V25b. V25a is the thesis term, the drain-source voltage of MR25 in the linear region. It carries the current that R27 sets under MG25, whose gate sits γ·VthP below vdd on the diode MD30, so it follows T^m/R27 to first order. V25b is the output of a four-stage self-cascode chain in weak inversion, which follows kT/q, and a flipped follower (MF copies the top device of the chain, MS sinks the load) drives it onto the common source node of MD24 and MR25. The 6-bit trim adds binary units of the γ mirror beside its base device MG30, so it scales V25a alone. The extractor current (PMOS loop M1A, M1B, M2B over R_ext) biases every mirror.

The operating point at tt, 27 °C and 3.3 V with the nominal code 32 is listed below. It comes from the operating point that the hand model reads (angtrim.handmodel.operating_point, at commit a417604).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Vref
     - 1.2385 V
   * - V25b (node v25b)
     - 0.3371 V
   * - V25a (v25 - v25b)
     - 15.03 mV
   * - Extractor current, M1A
     - 70.6 nA
   * - Current of MR25
     - 56.1 nA
   * - Current of MR2
     - 66.9 nA

Every figure below is from the schematic (views/sky130A/vthref.spice) with the combined model set that sign-off loads, unless a row names the libs.tech/ngspice set. The box TC is (max - min)/(mean × 165 °C) from -40 °C to 125 °C in 5 °C steps. Every run uses reltol = 1e-5, because the default of 1e-3 moved the box TC by about 2 ppm/°C from one code to the next (15.8 against 17.4 ppm/°C at code 38 of an earlier sizing). Sections 3 and 4 were made on the schematic before the margins step (nominal code 16, no junction areas, and the first V25b chain), and they are kept because they set the split of V25 and the trim. Section 2 and sections 5 to 8 are from the schematic of commit a417604, with junction areas on every device.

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
     - 1.218
     - 1.297
     - 1.297
     - 1.875
   * - libs.tech/ngspice
     - 1.383
     - 1.190
     - 1.287
     - 1.702
     - 2.263

The derived linearity condition 2x² - 2mx + m(m - 1) = 0 with x = tcr·T0 needs a resistor coefficient of +5.7e-4/K or +3.75e-3/K. The sign-off resistor is flat (0/K) and the libs.tech/ngspice one falls (-1.39e-3/K near 300 K), so neither set meets it, and V25a is convex on both. The thesis form a = tcr·T0 sets a = 2.9e-6 A/V² (equation 2.36 with the sizes and KN of MD24) against a pure number, so it cannot be met as written. V25a grows faster than the law because MG25 runs below threshold, so R27 sees (γ - 1)·VthP plus a weak-inversion term that grows with temperature. The hand model keeps that term and then lies within 0.5 of the simulated exponent (0.46 on the sign-off set and 0.44 on the libs.tech/ngspice set).

3. Choice of V25b
=================

V25b is set by the unit counts of the chain. Each stage adds κ·Ut·ln(1 + j·S_top/S_bottom), where j counts the stages at and above it and κ = n/(1 + dVth/dVsb) is about 1.5 for nfet_g5v0d10v5. The table below gives the least box TC at tt over a continuous V25a scale (section 4) for six options of top units over one bottom unit, on both model sets. It comes from `python3 -m angtrim.study split --chains 3,3,3,3 4,3,3,3 3,3,3,4 4,4,3,3 3,3,4,4 4,4,4,4 --models combined ngspice --jobs 8` on the chain of that time, whose four stages carried equal currents.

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
     - 5.100
     - 76.98
   * - 4
     - 6
     - 1.732
     - 1.444
     - 7.363
     - 58.85
   * - 8
     - 10
     - 2.236
     - 1.749
     - 8.922
     - 46.76
   * - 12
     - 14
     - 2.646
     - 2.002
     - 10.211
     - 36.98
   * - 16
     - 18
     - 3.000
     - 2.224
     - 11.341
     - 28.51
   * - 20
     - 22
     - 3.317
     - 2.425
     - 12.366
     - 20.85
   * - 24
     - 26
     - 3.606
     - 2.610
     - 13.313
     - 13.79
   * - 28
     - 30
     - 3.873
     - 2.784
     - 14.198
     - 7.17
   * - 32
     - 34
     - 4.123
     - 2.948
     - 15.034
     - 1.32
   * - 36
     - 38
     - 4.359
     - 3.104
     - 15.830
     - 5.66
   * - 40
     - 42
     - 4.583
     - 3.253
     - 16.590
     - 10.99
   * - 44
     - 46
     - 4.796
     - 3.396
     - 17.321
     - 16.31
   * - 48
     - 50
     - 5.000
     - 3.534
     - 18.025
     - 21.54
   * - 52
     - 54
     - 5.196
     - 3.668
     - 18.707
     - 26.71
   * - 56
     - 58
     - 5.385
     - 3.797
     - 19.367
     - 31.72
   * - 60
     - 62
     - 5.568
     - 3.923
     - 20.009
     - 36.62
   * - 63
     - 65
     - 5.701
     - 4.015
     - 20.479
     - 40.24

The simulated scale grows about as the 0.40th power of the width rather than its square root, because R27 sees MG25's weak-inversion term beside the overdrive of MD30. Before the margins step MD30 was a stack of 2 and the power was 0.35. The stack of 6 runs MD30 further above threshold, so its overdrive, which the code sets, is a larger part of the voltage across R27. Codes 0 to 63 span V25a from 0.34 to 1.36 times that of code 32, and codes 4 to 59 (the range that keeps 4 codes to either end) from 0.49 to 1.32 times. The largest step is from code 0 to code 1, 22.5 % by the law and 13.8 % simulated. The table below gives the box TC lost when V25a sits half of that step above and below its best continuous scale at each corner. It comes from `python3 -m angtrim.study halfstep --corners tt ss ff sf fs --jobs 5`.

.. list-table::
   :header-rows: 1

   * - Corner
     - Half step (%)
     - Best TC (ppm/°C)
     - Half step above
     - Half step below
     - Cost (ppm/°C)
   * - tt
     - 6.88
     - 1.37
     - 9.66
     - 9.98
     - 8.61
   * - ss
     - 7.01
     - 1.52
     - 9.17
     - 10.48
     - 8.95
   * - ff
     - 6.77
     - 1.33
     - 9.79
     - 10.31
     - 8.98
   * - sf
     - 7.27
     - 7.19
     - 15.72
     - 11.88
     - 8.53
   * - fs
     - 6.49
     - 4.90
     - 10.03
     - 9.58
     - 5.13

Half of the largest step costs at most 9.0 ppm/°C, inside the 10 ppm/°C of the plan, so six bits still meet it. Five bits over the same range would need a unit about as wide as the base and a first step near 30 %, which by the cost per percent above (about 1.3 ppm/°C) is far past the plan. That figure is an estimate from these six-bit runs, not a simulation of a five-bit array.

6. Search
=========

The tc bench sweeps every fourth code and the top one (17 codes), then the codes within three of the best of them (6 more), and benches/tc_post.py chooses among the 23. The table below compares its choice with a sweep of all 64 codes at tt and the two extreme corners, with the simulation time per temperature point of the full sweep. It comes from `python3 -m angtrim.study search --corners tt ss ff --jobs 3`, with three simulations of it and about six others on the machine at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full sweep, code
     - Full sweep, TC (ppm/°C)
     - Coarse then fine, code
     - Coarse then fine, TC (ppm/°C)
     - Time per point (ms)
   * - tt
     - 32
     - 1.32
     - 32
     - 1.32
     - 43.3
   * - ss
     - 44
     - 2.37
     - 44
     - 2.37
     - 40.2
   * - ff
     - 21
     - 2.16
     - 21
     - 2.16
     - 38.1

The search picks the same code as the full sweep at all three corners. Under the kit's ngspice settings (compatibility mode hsa) every point of a dc sweep starts from scratch, and on vthref such a start falls back to gmin stepping. Every sweep of the study and of the tc, tc_alt_models, supply and line benches therefore first solves the first point of its range and holds that solution as the nodeset of every later point (doc/benches.rst, section 1). One sweep of 34 temperatures at tt and code 19 then took 590 iterations instead of 45,054, and 27 ms a point instead of 1.11 s, with vref within 7.8 µV of the sweep without the nodeset. The coarse pass therefore keeps its 5 °C steps, and no 15 °C pass was needed.

7. Chosen code and box TC at each corner
========================================

The table below gives the code that the tc bench chooses and its box TC at the five locked corners on the sign-off set, and the same for the tc_alt_models bench on the libs.tech/ngspice set. It comes from the sign-off run at commit a417604 (``make signoff``). Every corner chooses a code at least 6 codes inside the range, and the worst figure, 8.09 ppm/°C at sf, is within the 60 ppm/°C of the specification and the 20 ppm/°C of its stretch row.

.. list-table::
   :header-rows: 1

   * - Corner
     - tc, code
     - tc, TC (ppm/°C)
     - tc_alt_models, code
     - tc_alt_models, TC (ppm/°C)
   * - tt
     - 32
     - 1.32
     - 9
     - 1.96
   * - ss (high resistors, 2.7 V)
     - 44
     - 2.37
     - 11
     - 1.89
   * - ff (low resistors, 3.6 V)
     - 21
     - 2.16
     - 7
     - 2.16
   * - sf
     - 46
     - 8.09
     - 9
     - 4.38
   * - fs
     - 20
     - 6.87
     - 10
     - 5.57

The nominal code is 32, the code chosen at tt. The two model sets differ by 23 codes at tt, because R27 is lower on the libs.tech/ngspice set (1.999 Mohm against 2.581 Mohm for the 0.35 µm by 350 µm resistor of the plan's device table) and falls with temperature, which adds its own slope to V25a.

8. Margins before layout
========================

Three changes of the schematic that the layout forces were settled before any block is laid out: junction areas on every device, even unit counts in every set of more than one member, and a spread of Vref held to 1.5 % (3σ/mean) with 300 samples. Each changed sizes, so the trim was studied again.

8.1 Junction leakage
--------------------

The circuit writer now gives every MOS device the area and perimeter of the terminals that its primitive draws (0.3 µm by W at the ends of a strip, half of that where two gates of a stack share a terminal), and tests/test_junctions.py holds them to Magic's extraction of mirror_test. At 125 °C each unit of the chain then leaks about 30 pA from each terminal, which steals from branch currents of a few tens of nanoamperes. The table below gives the cost of the junctions, vref with them minus vref without them at 125 °C at the chosen code, with the box TC with the junctions, before and after the re-design. Both come from ``python3 -m angtrim.margins junctions``, before on the block files of commit 76704e2 (junction areas and even counts, first chain) and after at commit a417604.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before: code
     - Before: cost (mV)
     - Before: box TC (ppm/°C)
     - After: code
     - After: cost (mV)
     - After: box TC (ppm/°C)
   * - tt
     - 17
     - -1.80
     - 9.64
     - 32
     - -0.26
     - 1.32
   * - ss
     - 30
     - -2.21
     - 9.30
     - 44
     - -0.39
     - 2.37
   * - ff
     - 8
     - -1.29
     - 11.98
     - 21
     - -0.08
     - 2.16
   * - sf
     - 45
     - -1.64
     - 22.50
     - 46
     - -0.30
     - 8.09
   * - fs
     - 4
     - -1.53
     - 4.12
     - 20
     - -0.12
     - 6.87

Before the re-design the chain alone cost 1.8 mV to 2.6 mV, most of it through the top stage, whose single share of the chain current was leaked away at both its nodes and then missed from every stage below. The chain now runs its top stage and the follower at twice the current of the lower stages, and its units are 4 µm by 3.2 µm instead of 10 µm by 2 µm, so each stage carries less diffusion for its current. The sources were moved back to the 5 µm unit of MPB, which they copy, because units of half that width ran at 1.66 times their share through the narrow-width shift of VthP. The table below gives the share of the chain and of the γ mirror with its trim units, whose junctions raise vref and so cancel part of it, from the attribution of the same command.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chain before (mV)
     - Chain after (mV)
     - γ mirror and trim units after (mV)
   * - tt
     - -2.14
     - -0.52
     - +0.14
   * - ss
     - -2.46
     - -0.59
     - +0.07
   * - ff
     - -1.85
     - -0.46
     - +0.27
   * - sf
     - -1.78
     - -0.45
     - +0.05
   * - fs
     - -2.57
     - -0.60
     - +0.34

The chain's own cost is still 0.45 mV to 0.60 mV, so the 0.5 mV of the whole block holds partly through the γ mirror. More current in the lower stages would bring the chain under 0.5 mV by itself, but the supply current is already 2.95 µA at ff against the 3 µA of the plan's budget.

8.2 Trim range over the corners
-------------------------------

The code must stay at least 4 codes inside the range (4 to 59) on both model sets, at every locked corner and at every MOS corner with each resistor corner. The table below gives the chosen code with typical, high and low resistors at each MOS corner. It comes from ``python3 -m angtrim.margins ranges`` at commit a417604 (30 trim searches).

.. list-table::
   :header-rows: 1

   * - MOS corner
     - sign-off set: typical, high, low
     - libs.tech/ngspice set: typical, high, low
   * - tt
     - 32, 43, 24
     - 9, 14, 5
   * - ss
     - 34, 44, 25
     - 6, 11, 3
   * - ff
     - 29, 40, 21
     - 12, 19, 7
   * - sf
     - 46, 61, 33
     - 9, 14, 4
   * - fs
     - 20, 26, 14
     - 10, 15, 6

Two crossings miss the margin by one and two codes: sf with high resistors on the sign-off set (61) and ss with low resistors on the libs.tech/ngspice set (3). The worst box TC of the 30 cases is 10.20 ppm/°C (sf, high resistors, sign-off set) and 6.42 ppm/°C on the libs.tech/ngspice set. The cases need codes 3 to 61, whose V25a at tt spans a ratio of about 2.9, while codes 4 to 59 give 2.7 (section 5). The range was widened by the longer MD30 stack and centred by MR25. The design was tried in the five variants below, each with the same 30 trim searches (for variants 1 to 4 a scratch script on the sweep of angtrim.study and the selection of angtrim.trim, which ``angtrim.margins ranges`` also uses), and the built one is the last. The two misses stand as a listed miss (angtrim:circuit:trim_margin_crossings).

.. list-table::
   :header-rows: 1

   * - Variant
     - Change from the schematic before the margins step
     - Sign-off set, codes
     - libs.tech/ngspice set, codes
     - Cases outside 4 to 59
     - Other cost
   * - 1
     - top stage and follower at 4 times the lower stages' current (sources of 2.5 µm units), chain units 5 µm by 4 µm, MD30 stack 6, MR25 1.5 µm
     - 12 to 53
     - 1 to 12
     - 3 (libs.tech/ngspice: tt, ss and sf with low resistors)
     - supply 3.11 µA at ff
   * - 2
     - sources on MPB's 5 µm unit, top stage at twice the current, top devices 6, 6, 6, 4 of 5 µm by 4 µm, MR25 1.6 µm
     - 13 to 58
     - 3 to 19
     - 1 (libs.tech/ngspice: ss with low resistors)
     - junction cost -0.53 mV at ss (the chain alone -0.74 mV)
   * - 3
     - as 2 with chain units of 4 µm by 3.2 µm, MR25 1.7 µm
     - 14 to 60
     - 3 to 19
     - 2 (sign-off sf with high resistors, libs.tech/ngspice ss with low resistors)
     - supply current 3.01 µA at the operating point of sf, -40 °C, 3.6 V
   * - 4
     - as 3 with MG32 at 24 units and MR25 2.05 µm
     - 16 to 63
     - 4 to 19
     - 1 (sign-off sf with high resistors)
     - the V25a exponent of the hand model 0.54 off, past its 0.5
   * - 5, built
     - as 3 with m7 at 6 units
     - 14 to 61
     - 3 to 19
     - 2 (as 3)
     - none

8.3 Mismatch
------------

The contribution of every device to σ(Vref) is in doc/mismatch_budget.rst (``make budget``), which reads the kit's σ(Vth) for each gate area and the sensitivity of vref to an offset in each gate lead. Before the margins step the source of the top chain stage, the bottom devices of the chain, the op-amp pair and the op-amp load gave 78 % of the variance (the same command at commit 76704e2: σ 7.55 mV against a Monte Carlo σ of 7.83 mV). The source of the top stage now carries four units and the op-amp pair and load four times their gate area, and ``make mc`` gives 3σ/mean of 1.377 % with 300 samples (σ 5.684 mV) against the budget's 5.739 mV.

9. What this study does not cover
=================================

Every figure is from the schematic with the nominal device sizes and junction areas. Wiring capacitance and extraction are not in it. The crossings of the specification's ranges (ss at -40 °C with low resistors and the reverse pairings) are covered by the trim searches of section 8.2 for the TC only, and no other bench has been run there. The V25a exponent of the hand model agrees with simulation only to within 0.5 once MG25's weak-inversion term is kept (0.46 and 0.44 apart at commit a417604).
