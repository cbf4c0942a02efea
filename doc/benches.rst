===========================================
vthref supply, line, PSRR, noise and vref
===========================================

1. Design
=========

The five benches measure vthref at its nominal trim code 16 (trim4 high, the other bits low). Each deck instantiates vthref as xdut, feeds it from a voltage source vdd at the supply of the corner or of the row, and ties the trim pins to vdd or ground through 0 V sources. The four bias outputs are tied to vdd through 0 V sources, so their current is drawn from the same supply source. Sign-off supplies the models, the temperature and the supply of each corner, and a row's at list overrides the last two. The locked corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistor and capacitor
     - VDD (V)
     - Temperature (°C)
   * - tt
     - tt
     - typical
     - 3.3
     - 27
   * - ss
     - ss
     - high
     - 2.7
     - -40
   * - ff
     - ff
     - low
     - 3.6
     - 125
   * - sf
     - sf
     - typical
     - 3.3
     - 27
   * - fs
     - fs
     - typical
     - 3.3
     - 27

A block left in its zero-current state draws almost nothing and holds vref still, which would pass the supply, line and noise rows. Every bench therefore prints its figure only when vref stays between 1.0 V and 1.45 V and the supply current is at least 0.3 µA at every point it simulates. Otherwise the deck reports an error and the row is not measured, so it fails. No bench uses .nodeset, and no run below tripped this check.

Every figure below is from the sky130A schematic with the combined model set and reltol = 1e-5, as sign-off runs it. The schematic includes the follower capacitor MCF of the PTAT generator and the bias distribution block with its cascode capacitor. The figures come from one run of

.. code-block:: text

   signoff sim signoff/vthref_sky130.toml supply line psrr noise vref --schematic -j 2

with the mismatch samples of the vref bench at 40, and the nominal vref from the same command with ``--samples 0``.

2. Supply current
=================

The supply bench sweeps the temperature from -40 °C to 125 °C in 5 °C steps at 3.6 V and prints the largest supply current as idd_max_ua. It also reads the drain current of the start-up pull-up MSL (xdut.xstart.xmsl_0), which carries every current of the start-up block from vdd in steady state, and prints its largest value as istart_max_na. The device is read by name, which only the schematic keeps, so this figure must move to a labelled probe before the layout is signed off. The table below gives both figures per corner. Both peak at -40 °C at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_max_ua (µA)
     - Least supply current (µA)
     - istart_max_na (nA)
   * - tt
     - 2.148
     - 1.180
     - 14.79
   * - ss
     - 2.003
     - 1.104
     - 12.37
   * - ff
     - 2.344
     - 1.290
     - 17.50
   * - sf
     - 2.302
     - 1.325
     - 12.13
   * - fs
     - 1.992
     - 1.031
     - 17.76

The row allows 6 µA and the plan allows 20 nA for the start-up block, so the largest figures leave 3.7 µA and 2.2 nA of margin. The start-up current is largest at fs and ff, where the long PMOS load conducts most.

3. Line regulation
==================

The line bench sweeps vdd from 2.7 V to 3.6 V in 50 mV steps at the temperature of the row and prints (max - min of vref)/0.9 V in mV/V as line_mv_per_v. The table below gives the figure at each corner and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 °C (mV/V)
     - 27 °C (mV/V)
     - 125 °C (mV/V)
   * - tt
     - 0.323
     - 0.374
     - 0.462
   * - ss
     - 0.261
     - 0.256
     - 0.314
   * - ff
     - 0.333
     - 0.417
     - 0.498
   * - sf
     - 0.293
     - 0.330
     - 0.104
   * - fs
     - 0.353
     - 0.426
     - 0.894

The worst figure, 0.894 mV/V at fs and 125 °C, is well inside the limit of 5 mV/V. At sf and 125 °C vref rises with vdd instead of falling (as it does at tt and 27 °C), and its slope nearly vanishes toward 3.6 V, which gives the low figure there.

4. Supply rejection
===================

The psrr bench solves the operating point, applies an AC magnitude of 1 to the supply source and prints psrr_1k_db = -20·log10(abs(v(vref)/v(vdd))) at 1 kHz, with 1 pF on vref. A positive figure means that vref moves less than vdd. The table below gives the figure at each corner, temperature and supply of the row.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 °C, 2.7 V
     - -40 °C, 3.6 V
     - 27 °C, 2.7 V
     - 27 °C, 3.6 V
     - 125 °C, 2.7 V
     - 125 °C, 3.6 V
   * - tt
     - 47.45
     - 47.77
     - 44.06
     - 44.35
     - 39.81
     - 40.06
   * - ss
     - 46.46
     - 46.75
     - 43.11
     - 43.39
     - 38.80
     - 39.07
   * - ff
     - 48.65
     - 48.99
     - 45.22
     - 45.52
     - 41.16
     - 41.39
   * - sf
     - 48.26
     - 48.53
     - 44.96
     - 45.21
     - 41.88
     - 42.02
   * - fs
     - 46.58
     - 46.94
     - 43.08
     - 43.41
     - 38.26
     - 38.55

All figures are in dB. The row asks for at least 40 dB and is missed at five points, all at 125 °C (tt at 2.7 V, ss and fs at both supplies). The worst is 38.26 dB at fs, 125 °C and 2.7 V.

The rejection is set by MCF, which is placed between the follower node af and vdd. At fs, 125 °C and 2.7 V the rejection is 61.8 dB up to about 50 Hz and falls by 20 dB a decade above it, to 38.3 dB at 1 kHz. The same run with MCF removed from the netlist gives 61.6 dB at 1 kHz there, and 68.4 dB instead of 44.2 dB at tt, 27 °C and 3.3 V. A capacitor on af that is referred to vss instead of vdd would keep the rejection of the loop at 1 kHz.

5. Output noise
===============

The noise bench runs .noise on v(vref) from 0.1 Hz to 10 Hz at 20 points a decade and writes the integrated output noise of every source to noise_totals.txt. The post script benches/noise_post.py reads that file and prints the total as noise_uvrms and the share of the trim switches (MSW0 to MSW5 of the PTAT generator) as noise_switch_nvrms. It fails when any source is negative or not a number, when the sources do not add up to the total within 0.1 %, or when the switches carry more than 1 % of the output noise power. The table below gives both figures per corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - noise_uvrms (µVrms)
     - noise_switch_nvrms (nVrms)
   * - tt
     - 32.41
     - 2.48
   * - ss
     - 28.48
     - 2.64
   * - ff
     - 36.43
     - 29.36
   * - sf
     - 31.79
     - 2.26
   * - fs
     - 33.07
     - 2.72

The noise is flicker noise, mostly that of the bottom devices MCB1 to MCB4 of the V25b chain (about 11 µVrms each at tt) and of the op-amp load ML3 and ML4 (about 10 µVrms each). Every figure is within the stretch limit of 50 µVrms. At ff the switches that are off leak at 125 °C, and their flicker noise gives the larger switch figure.

The kit understates the thermal noise of a fully-on nfet_g5v0d10v5. A lone switch of the trim size (W/L = 1/1, gate at 3.3 V, drain and source at the same voltage) was compared with 4kT/Ron from its own output conductance. The table below gives the ratio of the simulated noise voltage to that value.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Source at 0 V
     - Source at 0.8 V
   * - tt, 27 °C
     - 0.36
     - 0.81
   * - tt, 125 °C
     - 0.75
     - 0.87
   * - ff, 27 °C
     - 0.24
     - 0.81
   * - ff, 125 °C
     - 0.74
     - 0.86

In vthref the switches sit on gate nodes that carry no current, and the conducting switch MSW4 adds 2.3 nVrms to 4.7 nVrms at code 16. Even four times that would be below 1e-4 of the output noise power. With every bit set (code 63) the switches add 3.3 nVrms at tt, 5.8 nVrms at ff and 3.4 nVrms at ss, and the totals are 32.23, 36.48 and 28.35 µVrms. The error of the kit therefore does not reach noise_uvrms at any code, and no noise source reads negative at any corner.

6. Reference voltage and mismatch
=================================

The vref bench solves the operating point and prints vref_v. Without mismatch it gives the values in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - vref_v (V)
   * - tt
     - 1.2262
   * - ss
     - 1.2406
   * - ff
     - 1.2152
   * - sf
     - 1.1858
   * - fs
     - 1.2669

The spread row runs the same bench with mismatch samples at tt and asks for sigma/mean of at most 0.0066666, which is 3 sigma/mean of at most 2 %. ``make mc`` runs 300 samples and prints the statistic with benches/mc_stats.py, which uses the sample standard deviation and fails above 2 %. The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Samples
     - Mean (V)
     - Sigma (mV)
     - 3 sigma/mean
     - Command
   * - 40
     - 1.22641
     - 7.04
     - 1.72 %
     - the command of section 1
   * - 300
     - 1.22613
     - 7.99
     - 1.96 %
     - ``make mc``

The 300-sample figure leaves 2 % of the limit as margin, while the standard error of sigma from 300 samples is about 4 %. A change in the netlist also changes the draws of every device, because the samples are drawn in netlist order. The spread row is therefore close to its limit, and the budget of the plan (2.5 mV on the V25b pairs, the rest on the V25a mirrors) should be checked device by device before layout.

7. Checks of the benches
========================

The tests in tests/test_benches.py and tests/test_bench_scripts.py compare each figure with a second simulation or a hand value. The real-circuit cases run the decks on the netlist rendered from the block files at tt. The comparisons are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Agreement
   * - idd_max_ua
     - an operating point at -40 °C and 3.6 V, and a stand-in whose current follows a resistor with a positive or a negative temperature coefficient
     - 0.1 %
   * - istart_max_na
     - a copy of the start-up block on its own supply, with nbias and start held at their operating point
     - 0.1 %
   * - line_mv_per_v
     - two operating points at 2.7 V and 3.6 V, and a stand-in whose vref rises or falls by 2 mV/V
     - 0.1 %
   * - psrr_1k_db
     - a transient with 0.2 V at 1 kHz on 3.3 V, fitted by least squares over two periods, and a stand-in at 60 dB and 66 dB
     - 0.3 dB
   * - noise_uvrms
     - the output spectrum at 50 points a decade, squared and summed in Python, and 4kTR of a 1 kohm resistor
     - 1 %
   * - 3 sigma/mean
     - a hand calculation of five values
     - exact

The running-state check of each deck is tested just inside and just outside each of its three limits with a stand-in netlist.
