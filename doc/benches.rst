===========================================
vthref supply, line, PSRR, noise and vref
===========================================

1. Design
=========

The five benches measure vthref at its nominal trim code, which the block file of vthref holds (19 at present, trim0, trim1 and trim4 high). tests/test_bench_codes.py holds the trim sources of every fixed-code bench to that code. Each deck instantiates vthref as xdut, feeds it from a voltage source vdd at the supply of the corner or of the row, and ties the trim pins to vdd or ground through 0 V sources. The four bias outputs are tied to vdd through 0 V sources, so their current is drawn from the same supply source. Sign-off supplies the models, the temperature and the supply of each corner, and a row's at list overrides the last two. The locked corners are listed below.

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

A block left in its zero-current state draws almost nothing and holds vref still, which would pass the supply, line and noise rows. Every bench therefore prints its figure only when vref stays between 1.0 V and 1.45 V and the supply current is at least 0.3 µA at every point it simulates. Otherwise the deck reports an error and the row is not measured, so it fails. No bench uses .nodeset, and no run of the schematic has tripped this check.

The figures of every bench per corner are given once, in the schematic results (doc/schematic_results.rst), from one run of sign-off on the final schematic. This document describes the benches and how each figure was checked.

2. Supply current
=================

The supply bench sweeps the temperature from -40 °C to 125 °C in 5 °C steps at 3.6 V and prints the largest supply current as idd_max_ua. It also reads the drain current of the start-up pull-up MSL (xdut.xstart.xmsl_0), which carries every current of the start-up block from vdd in steady state, and prints its largest value as istart_max_na. The device is read by name, which only the schematic keeps, so this figure must move to a labelled probe before the layout is signed off. Both figures peak at -40 °C at every corner, and the start-up current is largest at fs and ff, where the long PMOS load conducts most.

3. Line regulation
==================

The line bench sweeps vdd from 2.7 V to 3.6 V in 50 mV steps at the temperature of the row and prints (max - min of vref)/0.9 V in mV/V as line_mv_per_v. At sf and 125 °C vref rises with vdd instead of falling (as it does at tt and 27 °C), and its slope nearly vanishes toward 3.6 V, which gives the lowest figure of the row there.

4. Supply rejection
===================

The psrr bench solves the operating point, applies an AC magnitude of 1 to the supply source and prints psrr_1k_db = -20·log10(abs(v(vref)/v(vdd))) at 1 kHz, with 1 pF on vref. A positive figure means that vref moves less than vdd. The first runs of this bench missed the row at five points, all at 125 °C, with 38.26 dB at worst (fs, 2.7 V). The follower capacitor MCF of the PTAT generator sat between the follower node af and vdd, so it coupled the supply into V25b above about 50 Hz. The same run with MCF removed gave 61.6 dB at that point. MCF now sits in accumulation against vss, and the row is met with margin (section 3 of the schematic results).

5. Output noise
===============

The noise bench runs .noise on v(vref) from 0.1 Hz to 10 Hz at 20 points a decade and writes the integrated output noise of every source to noise_totals.txt. The post script benches/noise_post.py reads that file and prints the total as noise_uvrms and the share of the trim switches (MSW0 to MSW5 of the PTAT generator) as noise_switch_nvrms. It fails when any source is negative or not a number, when the sources do not add up to the total within 0.1 %, or when the switches carry more than 1 % of the output noise power.

The noise is flicker noise, mostly that of the bottom devices MCB1 to MCB4 of the V25b chain and of the op-amp load ML3 and ML4. At ff the switches that are off leak at 125 °C, and their flicker noise gives the largest switch figure.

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

In vthref the switches sit on gate nodes that carry no current, and the conducting switch MSW4 added 2.3 nVrms to 4.7 nVrms at code 16, the nominal code of that run. Even four times that would be below 1e-4 of the output noise power. With every bit set (code 63) the switches add 3.3 nVrms at tt, 5.8 nVrms at ff and 3.4 nVrms at ss, and the totals are 32.23, 36.48 and 28.35 µVrms. The error of the kit therefore does not reach noise_uvrms at any code, and no noise source reads negative at any corner.

6. Reference voltage and mismatch
=================================

The vref bench solves the operating point and prints vref_v. The spread row runs the same bench with mismatch samples at tt and asks for sigma/mean of at most 0.0066666, which is 3 sigma/mean of at most 2 %. ``make mc`` runs 300 samples and prints the statistic with benches/mc_stats.py, which uses the sample standard deviation and fails above 2 %.

A change in the netlist also changes the draws of every device, because the samples are drawn in netlist order, so the statistic moves with each netlist change by about the standard error of sigma (4 % of sigma at 300 samples). The spread row is close to its limit, and the budget of the plan (2.5 mV on the V25b pairs, the rest on the V25a mirrors) should be checked device by device before layout.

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
