=====================================
vthref bias distribution, sky130A
=====================================

1. Design
=========

The bias distribution block turns the extractor current I_ext into four cascoded 100 nA sinks (ibias0 to ibias3). MNA copies I_ext from nbias, the gate of the extractor's NMOS diode MNE, and the PMOS fold (MPD, MPR, MPQ) mirrors that copy into two branches. MPR feeds the wide-swing reference, in which the cascode MCR sits over the reference device MBR and the gate of MBR is tied to the cascode drain (node ng). Each output is a sink MOn on ng under a cascode MCn on vcas. MPQ feeds the long NMOS diode MCB, whose gate-source voltage is vcas. MCB runs at a much higher inversion level than the cascodes, so each sink sits at about 0.3 V (0.25 V at ss and -40 °C, 0.36 V at 125 °C) and each output stays saturated from 0.6 V to VDD. MCF is a MOS capacitor on vcas, in inversion at every corner, which halves the kick that a stepping output couples through its cascode onto the other outputs.

MNA taps nbias rather than pbias. A copy through pbias would add the mismatch of the extractor's MNP and MPB to every output. Over the samples of section 5 the current of MPB already spreads by 1.8 % against 1.5 % for the copy in MNA, before the threshold mismatch of MPB itself is added.

The pins of the block are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 2.7 V to 3.6 V
   * - vss
     - ground
     - ground and substrate
   * - nbias
     - input
     - gate of the extractor's NMOS diode, at Vgs for I_ext
   * - ibias0 to ibias3
     - output
     - 100 nA sinks at tt and 27 °C, compliant from 0.6 V to VDD

The devices are listed in the table below (blocks/sky130A/bias_distribution.yaml). Every device is a 5 V device (nfet_g5v0d10v5 or pfet_g5v0d10v5). A stack places that many unit gates in series, and the gate area counts every unit and stack element of the member. The sink set (MBR and MO0 to MO3, ten units) and the cascode set (MCR and MC0 to MC3) are each one common-centroid set, and the fold set is a third.

.. list-table::
   :header-rows: 1

   * - Member
     - Set
     - Type
     - Unit W/L (µm)
     - Stack
     - Units
     - Gate area (µm²)
     - Function
   * - MNA
     - copy
     - NMOS
     - 18.3/14
     - 2
     - 1
     - 512
     - copy of I_ext from nbias
   * - MPD
     - fold
     - PMOS
     - 7.5/20
     - 3
     - 1
     - 450
     - diode of the fold
   * - MPR
     - fold
     - PMOS
     - 7.5/20
     - 3
     - 2
     - 900
     - reference current
   * - MPQ
     - fold
     - PMOS
     - 7.5/20
     - 3
     - 1
     - 450
     - cascode bias current
   * - MBR
     - sink
     - NMOS
     - 5/20
     - 3
     - 2
     - 600
     - reference device
   * - MO0 to MO3
     - sink
     - NMOS
     - 5/20
     - 3
     - 2 each
     - 600 each
     - output sinks
   * - MCR
     - cascode
     - NMOS
     - 20/5
     - 1
     - 2
     - 200
     - cascode of the reference
   * - MC0 to MC3
     - cascode
     - NMOS
     - 20/5
     - 1
     - 2 each
     - 200 each
     - output cascodes
   * - MCB
     - cascode_bias
     - NMOS
     - 1/20
     - 3
     - 1
     - 60
     - diode that sets vcas
   * - MCF
     - filter
     - NMOS
     - 20/20
     - 1
     - 1
     - 400
     - capacitor on vcas (region linear)

The block has 6772 µm² of gate area. Every matched device has at least 100 µm² of gate area, as section 2.9 of the angtrim architecture asks.

2. Current budget
=================

The branch currents at tt, 27 °C and 3.3 V with the outputs at 0.6 V are given below against the budget of section 2.7 of the angtrim architecture. They were read from the drain currents of MNA, MPR and MPQ in an ngspice operating point of build/sky130A/vthref.spice, because no bench prints inner branch currents. The output currents are those of the bias bench (section 3). The block has three branches beside the outputs where the budget counts two. The third (the copy branch) is what lets MNA read nbias.

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices
     - Current (nA)
     - Budget (nA)
   * - copy of I_ext
     - MNA, MPD
     - 49.0
     -
   * - reference
     - MPR, MCR, MBR
     - 99.9
     -
   * - cascode bias
     - MPQ, MCB
     - 49.8
     -
   * - reference and cascode bias, total
     -
     - 198.7
     - 200
   * - outputs
     - MC0 to MC3, MO0 to MO3
     - 399.4
     - 400

3. Bias currents
================

The bias bench (benches/bias.sp) holds the four outputs at 0.6 V, runs an operating point, then moves them to VDD and runs a second one. Each mismatch row takes one value a run, so ibiasN_na is the current at 0.6 V, and the current at VDD is printed as ibiasN_vdd_na. ibias_shift_pct is the largest change of one output between the two ends. Without mismatch the four outputs are equal, so one column stands for all four in the tables below.

The first table is from `signoff sim signoff/vthref_sky130.toml bias --schematic --samples 0`, at each corner's own temperature and supply. The runs of this document were made at nominal code 16 and before the op-amp was resized, neither of which touches the bias chain, and the mismatch figures of the final schematic are in section 6 of the results.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - VDD (V)
     - ibiasN_na, at 0.6 V
     - ibiasN_vdd_na, at VDD
     - ibias_shift_pct
   * - tt
     - 27
     - 3.3
     - 99.85
     - 100.02
     - 0.171
   * - ss
     - -40
     - 2.7
     - 105.10
     - 105.13
     - 0.031
   * - ff
     - 125
     - 3.6
     - 82.94
     - 83.21
     - 0.330
   * - sf
     - 27
     - 3.3
     - 103.22
     - 103.40
     - 0.173
   * - fs
     - 27
     - 3.3
     - 95.73
     - 95.89
     - 0.169

The second table is from `signoff sim signoff/vthref_sky130.toml bias --schematic --samples 0 --at temp=-40,125 --at vdd=2.7,3.6`. It gives, for each corner, the least and greatest current at 0.6 V and the largest shift over the four combinations of temperature and supply. The currents follow I_ext (from 67.6 nA at fs and 125 °C to 124.6 nA at ff and -40 °C), while each output holds its current within 0.47 % from 0.6 V to VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least at 0.6 V (nA)
     - Greatest at 0.6 V (nA)
     - Largest shift (%)
   * - tt
     - 74.63
     - 114.57
     - 0.463
   * - ss
     - 70.16
     - 107.59
     - 0.458
   * - ff
     - 81.11
     - 124.62
     - 0.465
   * - sf
     - 80.78
     - 115.24
     - 0.469
   * - fs
     - 67.62
     - 113.22
     - 0.457

The shift is largest at 3.6 V and -40 °C at every corner, and stays below 0.04 % at 2.7 V.

4. Headroom
===========

The region check, `python3 -m angtrim.regions --process ss --temp -40 --vdd 2.7 --resistor both` (the command of `make regions`), finds every device of the block in its intended region at both resistor corners, with the outputs at 0.6 V. The least margin is 124 mV, on the drain elements of MBR and MO0 to MO3 (Vds of 204 mV against the 4 Ut limit of 80 mV). The sink stacks sit at 251 mV and the cascodes have 349 mV.

5. Mismatch
===========

The figures below are from `signoff sim signoff/vthref_sky130.toml bias --schematic --corner tt --samples 40` (seeds 1 to 40 at tt, 27 °C and 3.3 V). The stretch rows bias0_mismatch to bias3_mismatch ask for sigma/mean of at most 0.01 (3 sigma of 3 %), and all four are missed.

.. list-table::
   :header-rows: 1

   * - Output
     - Mean (nA)
     - sigma/mean
     - Least (nA)
     - Greatest (nA)
   * - ibias0
     - 100.29
     - 0.0166
     - 96.58
     - 104.26
   * - ibias1
     - 100.35
     - 0.0152
     - 96.06
     - 103.75
   * - ibias2
     - 100.33
     - 0.0166
     - 96.44
     - 104.88
   * - ibias3
     - 100.37
     - 0.0164
     - 96.23
     - 105.03

The spread is common to the four outputs. The difference of two outputs has a sigma of 0.5 % to 0.8 % of their mean. The same 40 samples were run again with the drain currents of MNE, MNA, MPR and MPB printed by @m, in a copy of the bench that is not committed, which gives the chain below.

.. list-table::
   :header-rows: 1

   * - Current
     - sigma/mean
   * - I_ext (MNE)
     - 0.0039
   * - copy (MNA)
     - 0.0149
   * - reference (MPR)
     - 0.0157
   * - outputs
     - 0.0152 to 0.0166
   * - extractor's PMOS diode (MPB), for comparison
     - 0.0177

The copy step carries most of the spread. The kit's mismatch model gives a threshold sigma of 8.2 mV·µm over the square root of the gate area, which is 0.82 mV for MNE (two units of 50 µm²) and 0.36 mV for MNA, 0.90 mV together. The copy spreads by 1.44 % once the 0.39 % of I_ext is taken out, which makes gm/Id about 16 per volt, so MNE alone contributes about 1.3 %. That is more than the row allows for the whole chain, so the row cannot be met by this block while the extractor's diode stays at 100 µm². It is reported as missed with these figures.

6. Mismatch split
=================

Each output current is read as i = c + d. The common part c is seen by all four outputs alike and comes from I_ext, its copy by MNA, the fold and the reference device MBR. The between part d belongs to one output and comes from its own sink MOn and cascode MCn. The stretch rows judge each output about its own mean, so the between part is the residual variance of the table of samples by outputs once the mean of every sample and of every output is taken out, with 3(n - 1) degrees of freedom for n samples. The common part is the variance of the sample means less a quarter of the between part. The intervals are at 95 %, from the chi-square distribution for the totals and the between part and from the normal approximation for the common part, which is a difference of two variances. benches/bias_split.py makes this split, and the linear budget (vthref mismatch budget, sky130A, sections 8 to 11) makes the same split from the sensitivity of each sink current to a gate offset of every device.

The Monte Carlo split and the budget are compared in the table below. The Monte Carlo figures are from ``signoff sim signoff/vthref_sky130.toml bias --schematic --samples 300 -j 2 --out build/signoff/bias_mc`` and ``python3 benches/bias_split.py build/signoff/bias_mc/spec/bias --samples 300`` (``make biasmc``, seeds 1 to 300 at tt, 27 °C and 3.3 V, outputs at 0.6 V). The budget figures are from ``make budget``, with every bias output held at 0.6 V at tt, 27 °C, 3.3 V and code 32.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Monte Carlo mean (nA)
     - Monte Carlo sigma/mean
     - 95 % interval
     - Budget sigma/mean
     - Budget over Monte Carlo
   * - ibias0
     - 98.88
     - 1.984 %
     - 1.837 % to 2.157 %
     - 1.989 %
     - 1.002
   * - ibias1
     - 98.86
     - 1.955 %
     - 1.810 % to 2.126 %
     - 1.989 %
     - 1.017
   * - ibias2
     - 98.91
     - 1.924 %
     - 1.781 % to 2.092 %
     - 1.989 %
     - 1.034
   * - ibias3
     - 98.90
     - 1.942 %
     - 1.798 % to 2.111 %
     - 1.989 %
     - 1.024
   * - common part
     - 98.89
     - 1.904 %
     - 1.743 % to 2.053 %
     - 1.941 %
     - 1.019
   * - between part
     - 98.89
     - 0.427 %
     - 0.408 % to 0.448 %
     - 0.435 %
     - 1.019

The budget agrees with the Monte Carlo split within 3.4 % on every figure. The common part holds 95 % of the variance of each output. The between part alone, 0.43 %, would meet the 1 % of the stretch rows.

6.1 Share of each set
---------------------

The contribution of each set to the outputs and its share of the two parts are given below, from the same ``make budget`` run. Sets below 0.1 % of every variance are left out (they hold less than 0.001 % of the output variance together).

.. list-table::
   :header-rows: 1

   * - Set
     - Members that matter
     - sigma/mean of each output
     - Share of the common part
     - Share of the between part
   * - vth_extractor/sink
     - MNE, MN2
     - 1.590 %
     - 67.1 %
     - 0
   * - bias_distribution/fold
     - MPD, MPR
     - 0.776 %
     - 16.0 %
     - 0
   * - bias_distribution/copy
     - MNA
     - 0.622 %
     - 10.3 %
     - 0
   * - bias_distribution/sink
     - MBR, MO0 to MO3
     - 0.615 %
     - 5.0 %
     - 100.0 %
   * - vth_extractor/resistors
     - R_ext
     - 0.190 %
     - 1.0 %
     - 0
   * - vth_extractor/loop
     - M1A, M1B, M2B
     - 0.165 %
     - 0.7 %
     - 0

The common part comes from the copy of nbias. MNE, the extractor's diode, sets nbias from I_ext, and MNA copies nbias into the fold. A threshold offset of MNE shifts nbias while I_ext hardly moves, and MNA turns the shift into a current error of every output. MNE has 100 µm² of gate area (σ(Vth) of 0.82 mV) and contributes 1.58 %, about 1.9 % per millivolt, or 66 % of the common variance. MNA, at 512 µm², adds 0.62 % (10 %), so the two devices of the copy hold 76 % of the common variance (1.70 %). The fold adds 16 % (MPD 0.63 %, MPR 0.45 %), MBR 5 % (0.435 %) and the rest of the extractor 2.5 % (R_ext, MN2 and the loop). Section 5 estimated MNE at about 1.3 % from gm/Id, and the budget replaces that estimate. The between part is the four output sinks alone, each moving its own output by 0.435 %, while the cascodes, MCB and MCF contribute nothing measurable.

6.2 Rise of the 40-sample figures
---------------------------------

The 40-sample sign-off figures were 1.52 % to 1.62 % before the even unit counts and the chain re-design, and 2.13 % to 2.30 % after them at commit a417604 (section 6 of the results). The present schematic gives 1.97 % to 2.19 % with the same 40 seeds. The rise comes from the draws and not from the design, as far as 300 samples can resolve. A change of the netlist deals the random draws to the devices anew, so two schematics with the same seeds are independent draws. Because the four outputs share 95 % of their variance, the four figures of one draw of 40 samples move together, and each has a standard error of about 11 %. The schematic before those changes (the committed view of commit 8d37fac, written out with ``git show 8d37fac:views/sky130A/vthref.spice``) was run with ``signoff sim signoff/vthref_sky130.toml bias --schematic --samples 300 -j 2 --out build/signoff/bias_mc_8d37fac -D vthref_netlist=<that view>``. The table below compares the two schematics over the first 40 samples, which are the draws of the sign-off rows, and over all 300.

.. list-table::
   :header-rows: 1

   * - Schematic
     - sigma/mean, samples 1 to 40
     - sigma/mean, 300 samples
     - Common part, 300 samples
     - Between part, 300 samples
   * - commit 8d37fac
     - 1.52 % to 1.62 %
     - 1.85 % to 1.92 %
     - 1.82 % (1.67 % to 1.97 %)
     - 0.447 %
   * - present
     - 1.97 % to 2.19 %
     - 1.92 % to 1.98 %
     - 1.90 % (1.74 % to 2.05 %)
     - 0.427 %

The first 40 samples of the old schematic give the old sign-off figures again. Over 300 samples the common part differs by 4 %, within the 95 % interval of each run.

6.3 Gate area of the sinks
--------------------------

The sinks MBR and MO0 to MO3 have 600 µm² each (two units of 5/20 µm, stacked three high). At fixed W/L the inversion level and gm/Id stay the same, so the σ of a sink scales with the inverse root of its gate area (Pelgrom), from the 0.435 % of the budget at 600 µm². With the common part removed entirely, the between part meets sigma/mean of 1 % from 114 µm² a sink (109 µm² from the Monte Carlo between part). MBR is a member of the same set and adds its own 0.435 % to the common part, so a cut of the set's unit raises both parts. The table below gives the least gate area of every member of the sink set, MBR included, for sigma/mean of 1 % on every output, by the common part that remains outside the sink set.

.. list-table::
   :header-rows: 1

   * - Common part outside the sink set
     - Least gate area a member (µm²)
     - Of the present 600 µm²
   * - 0
     - 227
     - 38 %
   * - 0.5 %
     - 303
     - 50 %
   * - 0.7 %
     - 445
     - 74 %
   * - 0.788 %
     - 600
     - 100 %
   * - 1.89 % (present)
     - none
     -

The area is 227 µm² / (1 - c²), with c the remaining common part in percent. The present sink set meets the rows once the copy, the fold and the extractor together fall from 1.89 % to 0.79 %, a factor of 5.8 in variance. A cut of the sink area below 600 µm² needs the common part below 0.79 % first, and while the copy of nbias stays as it is, no sink area meets the rows. Every figure of the table lies above the 100 µm² that section 2.9 of the angtrim architecture asks of a matched device.

7. Load step
============

The load-step bench (benches/loadstep.sp) holds ibias1 to ibias3 at 0.6 V with 1 pF on vref, and steps ibias0 from 0.6 V to VDD at 20 µs and back at 120 µs, with 100 ns edges. benches/loadstep_post.py reads the waveforms and prints the figures below for the worse of the two edges. Times count from the sample where the stepped output leaves its level.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - settle_us
     - until ibias0 stays within 1 % of its settled current (the mean of the last 10 % of the hold)
   * - others_pct
     - largest change of ibias1 to ibias3 from their current before the edge, in percent
   * - others_settle_us
     - until ibias1 to ibias3 stay within 1 % of their current before the edge
   * - vref_uv
     - largest change of vref from its value before the edge, in µV
   * - vref_settle_us
     - until vref stays within 0.1 mV of its value before the edge

The table below is the schematic's, from `signoff sim signoff/vthref_sky130.toml loadstep --schematic --samples 0`. The project rows loadstep_settle and loadstep_others hold settle_us and others_settle_us to at most 5 µs at every corner, and both are met on the schematic and on the netlist that sign-off extracts from the laid-out top cell, where the outputs settle in about 2 µs to 3 µs (results, section 10).

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us
     - others_pct
     - others_settle_us
     - vref_uv
     - vref_settle_us
   * - tt
     - 0.750
     - 9.99
     - 0.610
     - 0.017
     - 0
   * - ss
     - 0.755
     - 7.23
     - 0.655
     - 0.012
     - 0
   * - ff
     - 0.708
     - 13.34
     - 0.428
     - 0.023
     - 0
   * - sf
     - 0.760
     - 9.67
     - 0.600
     - 0.017
     - 0
   * - fs
     - 0.762
     - 10.35
     - 0.602
     - 0.017
     - 0

On the schematic the other outputs dip by 7 % to 13 % for well under a microsecond while vcas recovers, and vref, which sees the step only through nbias, moves by less than 0.1 µV.

The bench uses Gear integration with steps of at most 20 ns, because trapezoidal steps ring on the capacitive currents of the output sources and leave a false offset of about 0.5 % after the edges (at ff, where the two methods agree on every node voltage). Gear at that step damps ringing in the MHz range, so this bench does not stand in for the stability bench.

8. Open items
=============

The items below are open.

- The block is laid out and its extracted cell gives the schematic's currents at tt (block layout datasheet, sections 4 to 6), and every figure of this document is from the schematic.
- The stretch rows bias0_mismatch to bias3_mismatch are missed (sections 5 and 6). 95 % of the output variance is common to the four outputs, and three quarters of that comes from the copy of nbias by MNA against the extractor's MNE.
- The crossings of section 5.2 of the angtrim architecture were not run through a project command for this block. An ad hoc operating point of the schematic gave 141.4 nA at ss, -40 °C, 2.7 V with low resistors and 58.5 nA at ff, 125 °C, 2.7 V with high resistors, each with a shift below 0.03 % from 0.6 V to VDD.
