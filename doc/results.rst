=========================
vthref results, sky130A
=========================

1. Circuit
==========

vthref is laid out whole on sky130A, and every row of the specification is met on the netlist that sign-off extracts from the laid-out top cell, at the five locked corners and with 40 mismatch samples. Section 10 gives every row at every corner after extraction against the schematic. Sections 2 to 9 give the schematic figures of the benches, from which the design was sized, and the figures after extraction differ from them by the amounts of section 10.

The pins of vthref are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Use
   * - vdd
     - supply
     - 2.7 V to 3.6 V
   * - vss
     - ground
     - ground and substrate
   * - vref
     - output
     - unbuffered, no DC load, 0.5 pF to 5 pF to vss
   * - ibias0 to ibias3
     - output
     - 100 nA cascoded current sinks, from 0.6 V to vdd (bias datasheet)
   * - trim0 to trim5
     - input
     - static trim code, trim0 the least significant bit, CMOS levels from vss to the vdd of vthref. A high level below vdd makes the trim switch draw supply current.

The sky130A schematic of vthref is complete: the Vth extractor with its start-up circuit, the PTAT generator with V25a, V25b and the 6-bit trim, the two-stage op-amp, the output pair MR1 and MR2, and the bias distribution with four cascoded 100 nA sinks. Every block is a YAML file in blocks/sky130A/ with one Jinja2 template, and no block holds an ideal element. Every MOS device carries the junction areas and perimeters of the finger that its primitive will draw, and every set has at most one member with an odd unit count. The figures below are those of this schematic with the combined model set, reltol = 1e-5 and the nominal trim code 32, the code that the tc bench chooses at tt. Unless a section names another command, every figure comes from one run of ``signoff run signoff/vthref_sky130.toml`` (``make signoff``) at commit a417604, which left SIGNOFF OPEN with every row of the specification met on the schematic and the faults check passing 6 of 6. The benches are described in doc/benches.rst, doc/bias.rst and doc/stability.rst, and the bench of each row is named in its table.

The margins step before layout changed the sizes below. The reasons and the runs behind them are in the TC study (doc/tc_study.rst, section 8), the mismatch budget (doc/mismatch_budget.rst) and the design review (doc/design_review.rst, section 5).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Set
     - Before
     - After
   * - extractor loop
     - M1A 1, M1B 4, M2B 4 units of 10 µm by 10 µm
     - M1A 2, M1B 8, M2B 8 units of 5 µm by 10 µm
   * - V25b chain
     - top devices 4, 4, 3, 3 and bottom devices 1 unit of 10 µm by 2 µm, MF 3
     - top devices 6, 6, 6, 4 and bottom devices 2 units of 4 µm by 3.2 µm, MF 4
   * - chain sources
     - MPC1 to MPC4 and MPF 1 unit of 5 µm by 10 µm
     - MPC1 to MPC3 2 units, MPC4 and MPF 4 units of 5 µm by 10 µm
   * - MD30 and MR25
     - MD30 a stack of 2, MR25 1.2 µm by 20 µm
     - MD30 a stack of 6, MR25 1.7 µm by 20 µm
   * - op-amp
     - pair 2 units of 10 µm by 5 µm, load 1 unit of 5 µm by 10 µm, m7 7 units
     - pair 4 units of 10 µm by 5 µm, load 4 units of 2.5 µm by 20 µm, m7 6 units
   * - bias fold
     - MPD 1, MPR 2, MPQ 1 unit of 7.5 µm by 20 µm, stack of 3
     - MPD 2, MPR 4, MPQ 2 units of 3.75 µm by 20 µm, stack of 3

The start-up circuit senses the extractor current and pulls the diode stack of the extractor loop (net start) down while that current is missing. Its devices are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Device
     - Size
     - Function
   * - MSL
     - PMOS 1 µm by 4 µm, diode
     - drops one source-gate voltage below vdd, so the load below it sees less of the supply
   * - MSU
     - PMOS 0.42 µm by 20 µm, 60 in series, gate on vss
     - long-L load that pulls the detector node up with a few nanoamperes
   * - MSD
     - NMOS 5 µm by 2 µm, gate on nbias
     - pulls the detector node to vss once the extractor carries current
   * - MSI
     - NMOS 2 µm by 2 µm, gate on the detector node
     - injector from net start to vss

In the running state MSD holds the detector within a few millivolts of vss, MSI is cut off, and the only steady current of the block is that of MSL and MSU, at most 17.8 nA over the corners at 3.6 V (section 3). A long-L load alone, with its gate on vss and the full supply across it, would need about 180 devices in series for the same largest current (a scratch simulation of the load alone at ff, -40 °C and 3.6 V).

Two changes to the core came from the first transients of the whole block. A sink MRS (NMOS 1.4 µm by 10 µm, gate on nbias) now draws about 10 nA from node P, because with vref low nothing else discharged P, which then floated to vdd through the gate capacitance of the op-amp input and held the output loop at vref = 0. The follower that drives V25b rang at about 2 MHz, so its high-impedance node carries a PMOS gate capacitor (MCF, 2 units of 10 µm by 10 µm) with its well on vss, held in accumulation. An earlier version of MCF against vdd cost 20 dB of supply rejection at 1 kHz.

2. Temperature coefficient and trim
===================================

The tc bench sweeps the temperature from -40 °C to 125 °C at each code of a coarse and fine search and keeps the code of least box TC (benches/tc.sp with benches/tc_post.py). The tc_alt_models bench repeats the search on the libs.tech/ngspice model set, whose resistor keeps its temperature coefficient. The table below gives the chosen code and its box TC at each corner, against 60 ppm/°C in both rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - tc: code
     - tc: box TC (ppm/°C)
     - tc_alt_models: code
     - tc_alt_models: box TC (ppm/°C)
   * - tt
     - 32
     - 1.32
     - 9
     - 1.96
   * - ss
     - 44
     - 2.37
     - 11
     - 1.89
   * - ff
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

The worst corner is sf with 8.09 ppm/°C, which also meets the stretch row of 20 ppm/°C. Every corner of both model sets chooses a code at least 4 codes inside the range, and the crossings of the MOS corners with the resistor corners are in the TC study (section 8). The nominal code moved from 19 to 32 with the re-design of the V25b chain and of MD30 and MR25.

3. Supply current, line regulation and supply rejection
=======================================================

The supply bench sweeps the temperature at 3.6 V with the four bias outputs tied to the supply source and prints the largest supply current (idd_max_ua). The largest steady current of the start-up block comes from the project test of the bench document (vthref supply, start-up current, line, PSRR, noise and vref, section 3), and its column was taken with ``python3 benches/startup_current.py`` at commit 3adf419. That test gave the same figures to the digit shown as the supply bench's earlier read of MSL (istart_max_na), 14.79 nA to 17.75 nA. The line bench sweeps VDD from 2.7 V to 3.6 V at each temperature of the row, and the psrr bench gives the rejection at 1 kHz with 1 pF on vref. The table below gives the figures per corner, each the worst over the temperatures and supplies of its row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current (µA, at most 6)
     - Start-up current (nA, at most 20)
     - Line regulation (mV/V, at most 5)
     - PSRR at 1 kHz (dB, at least 40)
   * - tt
     - 2.69
     - 14.8
     - 0.92 (-40 °C)
     - 60.5 (-40 °C, 2.7 V)
   * - ss
     - 2.49
     - 12.4
     - 0.83 (-40 °C)
     - 61.4 (-40 °C, 2.7 V)
   * - ff
     - 2.95
     - 17.5
     - 1.07 (-40 °C)
     - 59.2 (-40 °C, 2.7 V)
   * - sf
     - 2.89
     - 12.1
     - 1.06 (-40 °C)
     - 58.7 (-40 °C, 2.7 V)
   * - fs
     - 2.48
     - 17.8
     - 0.97 (125 °C)
     - 58.8 (125 °C, 3.6 V)

Both currents peak at -40 °C at every corner. The supply current includes the four bias outputs, about 0.4 µA at tt, and stays under the 3 µA that the plan's current budget allows at every corner, with 50 nA to spare at ff. The PSRR lies between 58.7 dB and 72.3 dB over all 30 points of the row.

4. Start-up
===========

The startup bench (benches/startup.sp with benches/startup_post.py) solves a reference operating point at each code, held in the running state by .nodeset, then ramps VDD from 0 V in 10 µs at the nominal, lowest and highest codes and in 1 ms at the nominal code, at -40 °C. The start-up time counts from the start of the ramp until vref stays within 1 % of the reference. A run is parked when, at the end of a ramp (400 µs after the fast one starts, 1.4 ms after the slow one), vref is off by more than 1 % or a probe of the extractor, generator or op-amp bias current reads less than half of its reference. The figures of this section come from ``signoff sim signoff/vthref_sky130.toml startup --schematic -j 3`` at commit 3adf419 with the deck of this section. The table below gives the start-up time from the fast ramp at each code and from the slow ramp at the nominal code.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Fast ramp, codes 32, 0, 63 (µs, at most 200)
     - Slow ramp, code 32 (µs)
     - Parked
   * - tt
     - 2.7
     - 144.0, 142.2, 146.7
     - 1016.7
     - 0
   * - tt
     - 3.6
     - 95.4, 94.4, 97.1
     - 804.5
     - 0
   * - ss
     - 2.7
     - 172.7, 170.4, 175.7
     - 1062.1
     - 0
   * - ss
     - 3.6
     - 110.5, 109.9, 112.6
     - 842.4
     - 0
   * - ff
     - 2.7
     - 121.3, 119.7, 123.6
     - 973.5
     - 0
   * - ff
     - 3.6
     - 81.9, 80.9, 83.8
     - 768.7
     - 0
   * - sf
     - 2.7
     - 162.5, 162.0, 163.5
     - 1068.6
     - 0
   * - sf
     - 3.6
     - 96.6, 96.7, 97.2
     - 841.9
     - 0
   * - fs
     - 2.7
     - 138.6, 134.3, 141.4
     - 963.0
     - 0
   * - fs
     - 3.6
     - 91.6, 91.9, 91.1
     - 765.4
     - 0

The slowest start is 175.7 µs at ss and 2.7 V, against 149.9 µs before the margins step. The longer MD30 stack, the larger op-amp pair and the larger chain add capacitance to the self-biased nodes, which the start-up has to charge. From the slow ramp vref reaches its band near the end of the ramp, because the stacks need most of the final supply before vref comes within 1 %. The trim code moves the fast start-up time by at most 7.1 µs. With the injector disabled (the startup_removed fault, simulated on a copy of the view with the gate of MSI on vss), every one of the ten runs parks on both ramps (the same command with ``-D vthref_netlist=`` naming the copy, 54 s for the ten runs, three at once).

The transients of the deck carry explicit maximum steps (``tran 0.2u 400u 0 2u`` and ``tran 1u 1.4m 0 10u``). Without them ngspice takes the print step as its largest, 0.2 µs on the fast ramp. The slow ramp runs at the nominal code only, because the capacitance of the trim array matters on the fast ramp, where codes 0 and 63 still run. The change must move no start-up time by more than one maximum step (2 µs on the fast ramp, 10 µs on the slow one) and must leave every parked figure unchanged. The table below compares the deck before and after the change at tt and ss, each run as ``signoff sim signoff/vthref_sky130.toml startup --schematic --corner tt`` (and ``--corner ss``) with ``-j 2`` at commit 3adf419.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Fast ramp before, codes 32, 0, 63 (µs)
     - Fast ramp after (µs)
     - Slow ramp before, code 32 (µs)
     - Slow ramp after (µs)
     - Parked before, after
   * - tt
     - 2.7
     - 144.05, 142.20, 146.70
     - 143.99, 142.19, 146.74
     - 1016.55
     - 1016.66
     - 0, 0
   * - tt
     - 3.6
     - 95.03, 94.14, 97.03
     - 95.38, 94.43, 97.07
     - 805.22
     - 804.52
     - 0, 0
   * - ss
     - 2.7
     - 172.52, 170.25, 175.66
     - 172.73, 170.41, 175.73
     - 1062.10
     - 1062.06
     - 0, 0
   * - ss
     - 3.6
     - 110.32, 109.34, 112.42
     - 110.47, 109.86, 112.57
     - 842.60
     - 842.42
     - 0, 0

Over all ten runs of the bench the fast start-up times moved by at most 0.85 µs (sf, 2.7 V, code 63) and the slow ones by at most 0.70 µs (tt, 3.6 V), and no run parked. Before the change the slow ramp at codes 0 and 63 lay within 2.5 µs of that at code 32 at every corner. The wall time of one corner (two runs at once) fell from 57.8 s to 29.6 s at tt and from 55.4 s to 27.2 s at ss, and that of the whole bench (ten runs, three at once) from 201.0 s to 104.6 s.

5. Stability
============

The stability bench (benches/stability.py) breaks the output loop at every gate on net p, which it finds by net, and measures the loop gain by double injection, with 0.5 pF and 5 pF on vref. The table below gives the phase margin and the unity-gain frequency at each corner at -40 °C and 125 °C, against the project row of at least 45°, with the Miller capacitance read at the operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - Miller capacitance (pF)
     - 0.5 pF: PM, crossover
     - 5 pF: PM, crossover
   * - tt
     - -40
     - 2.10
     - 68.9°, 42.2 kHz
     - 53.0°, 39.2 kHz
   * - tt
     - 125
     - 1.89
     - 68.3°, 17.0 kHz
     - 51.7°, 15.7 kHz
   * - ss
     - -40
     - 2.14
     - 69.9°, 35.0 kHz
     - 54.6°, 32.7 kHz
   * - ss
     - 125
     - 1.98
     - 69.3°, 14.1 kHz
     - 53.5°, 13.1 kHz
   * - ff
     - -40
     - 2.02
     - 67.5°, 51.5 kHz
     - 50.8°, 47.3 kHz
   * - ff
     - 125
     - 1.79
     - 67.0°, 20.7 kHz
     - 49.6°, 18.8 kHz
   * - sf
     - -40
     - 2.16
     - 68.6°, 44.4 kHz
     - 52.7°, 41.2 kHz
   * - sf
     - 125
     - 2.05
     - 68.9°, 18.1 kHz
     - 53.1°, 16.8 kHz
   * - fs
     - -40
     - 1.87
     - 68.1°, 43.2 kHz
     - 51.2°, 39.7 kHz
   * - fs
     - 125
     - 1.69
     - 67.2°, 16.0 kHz
     - 49.6°, 14.5 kHz

The least margin is 49.6° with 5 pF at ff and fs, 125 °C, against 60.9° before the margins step. The break by net gave the same figures as the earlier break at the op-amp's pin inn at all 20 points, with 49.56° at worst (``signoff sim signoff/vthref_sky130.toml stability --schematic -j 3`` at commit 3adf419, before and after the change). The op-amp's larger load and pair add capacitance at the first stage, and m7 lost one unit to the supply budget (the sign-off run at commit 36a4b0b, with seven units and otherwise close sizes, gave 52.4°). The budget behind the sizing of the Miller capacitor and of the second stage is in doc/stability.rst. The follower of V25b is a second local loop, which no bench opens. Trial transients of the whole block at ss, -40 °C, 2.7 V and at ff, 125 °C, 3.6 V after MCF was placed showed every node of the generator steady to four digits, where it had rung at about 2 MHz before (scratch decks, not committed).

6. Mismatch, bias outputs and noise
===================================

The vref bench solves the operating point at the nominal code, and the spread row runs it with 40 mismatch samples at tt. The bias bench reads the four sinks at 0.6 V and at VDD, and the noise bench integrates the output noise of vref from 0.1 Hz to 10 Hz. The table below gives the mismatch figures at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - sigma/mean
     - Limit (sigma/mean)
   * - vref, spread row
     - 1.2383 V
     - 0.00449 (3 sigma/mean 1.35 %)
     - 0.0066666, binding
   * - ibias0
     - 98.8 nA
     - 0.0230
     - 0.01, stretch
   * - ibias1
     - 98.9 nA
     - 0.0213
     - 0.01, stretch
   * - ibias2
     - 98.8 nA
     - 0.0230
     - 0.01, stretch
   * - ibias3
     - 98.8 nA
     - 0.0219
     - 0.01, stretch

``make mc`` runs the same bench with 300 samples and gives a mean of 1.2388 V, sigma of 5.684 mV and 3 sigma/mean of 1.377 %, under the 1.5 % that the plan holds the schematic to before layout (it was 1.95 % before the margins step). ``make budget`` computes the contribution of every device from the sensitivity of vref to an offset in its gate lead and the kit's σ(Vth) for its gate area. Its total, 5.739 mV, lies within 1 % of the Monte Carlo sigma, and its table is doc/mismatch_budget.rst. The five largest contributions are listed below.

.. list-table::
   :header-rows: 1

   * - Member
     - Contribution (mV)
     - Share of the variance
   * - MPC4 (source of the top chain stage)
     - 2.39
     - 17.3 %
   * - MCB2 (bottom device of chain stage 2)
     - 1.83
     - 10.1 %
   * - MCB1
     - 1.82
     - 10.1 %
   * - MCB3
     - 1.81
     - 9.9 %
   * - MI1 and MI2 (op-amp pair), each
     - 1.47
     - 6.5 %

The bias outputs miss their stretch rows, and most of their spread is common to all four outputs, because it comes from the extractor's MNE diode that every copy of I_ext shares (doc/bias.rst, section 5). Their spread rose from 1.52 % to 1.62 % before the margins step to 2.13 % to 2.30 %. A split of 300 samples shows the rise to be the draw of 40 samples and not the design, and puts 95 % of the variance of each output in the part common to all four (vthref bias distribution, section 6). This stands as a listed miss (angtrim:bias:mismatch_stretch).

The table below gives the output noise and the load step per corner. The load step moves ibias0 from 0.6 V to VDD and back with 100 ns edges, and the two project rows hold the settling of ibias0 and of the other outputs to at most 5 µs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise, 0.1 Hz to 10 Hz (µVrms, stretch 50)
     - ibias0 settling (µs)
     - Other outputs: largest change (%), settling (µs)
   * - tt
     - 23.6
     - 0.764
     - 11.21, 0.644
   * - ss
     - 20.6
     - 0.744
     - 7.98, 0.664
   * - ff
     - 27.5
     - 0.755
     - 15.31, 0.515
   * - sf
     - 23.1
     - 0.763
     - 10.55, 0.643
   * - fs
     - 24.2
     - 0.782
     - 11.95, 0.642

vref moves by less than 0.03 µV during the load step at every corner. The bias currents per corner at 0.6 V and at VDD are given in doc/bias.rst, section 3.

7. Regions at ss, -40 °C and 2.7 V
==================================

The region report (doc/region_report.rst, written by ``make regions``) reads every transistor of the schematic at ss, -40 °C and 2.7 V with the bias outputs at 0.6 V, once with high and once with low resistors, and compares each with the intent of its set in the block file. Of 448 devices, 447 are in their intended region at both resistor corners (``make regions`` at commit a417604). The extractor loop fits the headroom that the first design review asked for. The table below gives its devices at the high-resistor corner.

.. list-table::
   :header-rows: 1

   * - Device
     - Budget
     - Found
   * - M1B, M2B
     - source-gate voltage at most 1.25 V each
     - 1.126 V each, saturated, 236 mV from the nearest limit
   * - M1A
     - saturated
     - Vds 765 mV against Vdsat 61 mV
   * - MN2 (I2 sink)
     - at least 0.15 V
     - Vds 448 mV, saturated

The one device outside its region is the drain element of MR1, which is meant to be linear and is saturated by 11 mV (high resistors) and 9 mV (low resistors), with Vds 125 mV against Vdsat 113 mV. Its gate-drain voltage equals the source-gate voltage of MR2, and MR2 runs just below threshold at this corner, so the drain end of MR1 pinches off. Vref still follows VthN + V25, because the op-amp holds P at V25 whatever the region of MR1. Putting MR1 in the linear region needs MR2 in strong inversion, which means a width ratio (W/L)MR1/(W/L)MR2 near 0.1 instead of 0.008, and that scales the effective V25 by about 1.4 and moves every trim code. The case stays a listed miss (angtrim:circuit:mr1_region, a strict xfail in tests/test_regions.py) until that change is made with a new trim study.

8. M1B fault
============

The M1B fault sizes M1B at 2 units of the loop's 5 µm by 10 µm unit, as many as M1A, instead of 8 (tests/faults/m1b_one_to_one.patch), so the patched set keeps even counts. It was simulated on a patched copy of the schematic at commit a417604 with the tc bench at tt and at sf, the corner of the largest box TC, and with the vref bench and 40 mismatch samples at tt. The results are given in the table below, against the sign-off run without the fault.

.. list-table::
   :header-rows: 1

   * - Figure
     - With M1B at 1:1
     - Without the fault
   * - tc at tt (code, box TC)
     - 30, 1.21 ppm/°C
     - 32, 1.32 ppm/°C
   * - tc at sf (code, box TC)
     - 43, 7.78 ppm/°C
     - 46, 8.09 ppm/°C
   * - spread, sigma/mean of 40 samples
     - 0.00474
     - 0.00449

Neither row catches the fault, because the trim search absorbs the change of slope and a systematic shift does not move the spread. The commands were ``signoff sim signoff/vthref_sky130.toml tc --schematic --corner tt`` (and ``--corner sf``) and ``signoff sim signoff/vthref_sky130.toml vref --schematic --samples 40`` in the patched copy. The extractor condition of the hand model fails on the patched copy, so the fault entry m1b_one_to_one runs ``make handmodel`` and expects the failure of test_every_relation_holds_at_tt, which it gets in the sign-off run at commit a417604. The tc and spread rows carry no entry and stand as a listed miss (angtrim:fault:m1b_tc_spread).

9. PTAT generator after extraction
==================================

The PTAT generator is the first block of vthref whose layout carries the trim array on the mirror node n2v and the laid-out V25b chain, so the tc and startup benches were run with its extracted netlist in place of its schematic before the top cell existed. The figures below come from ``python3 benches/extracted_benches.py -j 3`` at commit 97e9044, on the schematic of that commit, in which MD111 and MG32 have a mirror of their own with units of 4 µm by 10 µm (the block layout document, section 4). On that schematic the tc bench chooses code 35 at tt, so the figures of section 1, which name commit a417604, no longer hold exactly for the generator. Section 10 gives every row on the extracted top cell.

.. include:: extracted_generator.rst


10. Every row after extraction
==============================

The laid-out top cell places every block as a macro (block layout datasheet, section 4.1), and sign-off simulates each bench on the flat netlist that it extracts from it, with the wiring capacitance, the drawn junctions and the dummies of every block. The benches find every net that they probe or hold by its name in either netlist, and stop when a net is missing (benches datasheet).

.. include:: extracted_results.rst

Every binding and project row is met after extraction. The phase margin of the output loop has the least margin, 45.6° at ff and 125 °C with 5 pF on vref against 49.56° on the schematic. Of the 3.9° that it lost, 2.9° come from the op-amp's own wiring and the well of MCC on d2 (46.67° with the extracted op-amp and bias block alone, block layout datasheet, section 6), and the rest from the wiring of the top cell on p and vref. Start-up is faster on the extracted netlist (84.9 µs against 175.7 µs at ss, 2.7 V), and the loadstep settling slower (2.87 µs against 0.78 µs at its worst corner). With the extracted bias block alone it settled in 1.83 µs, where each output wire couples 3 fF to 4 fF onto vcas. The bias stretch rows stay missed, with the split of their spread in the bias datasheet, section 6.

10.1 Cost of the run
--------------------

The steps of the clean-clone run of .ci/run at the commit that completed the top cell are given in the table below against the sky130A budget of the angtrim architecture, section 5.6. That run ended with SIGNOFF PASS for vthref_sky130 and every fault caught.

.. list-table::
   :header-rows: 1

   * - Step
     - Measured (s)
     - Budget (s)
   * - unit tests
     - 228
     - 240
   * - build all views and the matching check
     - 2
     - 60
   * - DRC, LVS and extraction
     - 52
     - 240
   * - specification rows, 5 corners and 40 samples
     - 364
     - 900
   * - faults
     - 420
     - 400
   * - total of .ci/run
     - 1,016
     - 1,840

The cost of each bench is given below as the sum of the durations of its ngspice runs, on the schematic from the ``signoff sim`` run of this section (two runs at once) and on the extracted top cell from the sign-off run of that .ci/run (up to eight at once). Both columns carry the load of the other runs, so the ratio is an upper bound of the cost that extraction adds. It lies above the 2.5 times of the plan for most benches.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Schematic (s)
     - Extracted (s)
     - Ratio
   * - tc
     - 5
     - 119
     - 381
     - 3.2
   * - tc_alt_models
     - 5
     - 85
     - 293
     - 3.4
   * - supply
     - 5
     - 14
     - 67
     - 4.7
   * - line
     - 15
     - 44
     - 103
     - 2.3
   * - psrr
     - 30
     - 66
     - 182
     - 2.8
   * - startup
     - 10
     - 247
     - 678
     - 2.7
   * - vref
     - 40
     - 61
     - 148
     - 2.4
   * - bias
     - 40
     - 94
     - 200
     - 2.1
   * - noise
     - 5
     - 12
     - 29
     - 2.5
   * - loadstep
     - 5
     - 97
     - 343
     - 3.5
   * - stability
     - 10
     - 48
     - 101
     - 2.1

The specification rows take 364 s against their 900 s, so the step is within budget although several benches cost more than the plan assumed. The faults step runs its rows on the results of the specification step, and startup_removed alone runs spec:startup_parked on the extracted top cell, all ten runs parked. The faults step is 20 s over its 400 s (angtrim:ci:step_budget). The unit tests were 257 s in the run before, and came under their budget when the top-cell comparison of tests/test_extracted.py read its extraction once and at 27 °C only.
