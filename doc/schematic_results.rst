==================================
vthref schematic results, sky130A
==================================

1. Circuit
==========

The sky130A schematic of vthref is complete: the Vth extractor with its start-up circuit, the PTAT generator with V25a, V25b and the 6-bit trim, the two-stage op-amp, the output pair MR1 and MR2, and the bias distribution with four cascoded 100 nA sinks. Every block is a YAML file in blocks/sky130A/ with one Jinja2 template, and no block holds an ideal element. The figures below are those of this schematic with the combined model set, reltol = 1e-5 and the nominal trim code 19, the code that the tc bench chooses at tt. Unless a section names another command, every figure comes from one run of ``signoff run signoff/vthref_sky130.toml`` (``make signoff``) at commit 7fe0d9f, which left SIGNOFF OPEN with every row of the specification met on the schematic and the faults check passing 4 of 4. The benches are described in doc/benches.rst, doc/bias.rst and doc/stability.rst, and the bench of each row is named in its table.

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
     - 19
     - 3.79
     - 6
     - 3.72
   * - ss
     - 33
     - 1.68
     - 7
     - 3.22
   * - ff
     - 11
     - 7.80
     - 7
     - 6.90
   * - sf
     - 50
     - 17.69
     - 13
     - 13.19
   * - fs
     - 6
     - 5.13
     - 4
     - 5.60

The worst corner is sf with 17.69 ppm/°C, which also meets the stretch row of 20 ppm/°C. The choice at tt moved from code 16 to 20 when the sink on P was added and to 19 when the op-amp was resized, so the nominal code is now 19.

3. Supply current, line regulation and supply rejection
=======================================================

The supply bench sweeps the temperature at 3.6 V with the four bias outputs tied to the supply source and prints the largest supply current (idd_max_ua) and the largest current of the start-up block (istart_max_na). The line bench sweeps VDD from 2.7 V to 3.6 V at each temperature of the row, and the psrr bench gives the rejection at 1 kHz with 1 pF on vref. The table below gives the figures per corner, each the worst over the temperatures and supplies of its row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current (µA, at most 6)
     - Start-up current (nA, at most 20)
     - Line regulation (mV/V, at most 5)
     - PSRR at 1 kHz (dB, at least 40)
   * - tt
     - 2.25
     - 14.8
     - 0.54 (125 °C)
     - 63.1 (125 °C, 3.6 V)
   * - ss
     - 2.10
     - 12.4
     - 0.39 (125 °C)
     - 63.9 (125 °C, 3.6 V)
   * - ff
     - 2.46
     - 17.5
     - 0.60 (125 °C)
     - 63.1 (125 °C, 3.6 V)
   * - sf
     - 2.42
     - 12.1
     - 0.35 (27 °C)
     - 68.2 (27 °C, 3.6 V)
   * - fs
     - 2.09
     - 17.8
     - 1.00 (125 °C)
     - 58.5 (125 °C, 3.6 V)

Both currents peak at -40 °C at every corner. The supply current includes the four bias outputs, about 0.4 µA at tt. The PSRR lies between 58.5 dB and 74.6 dB over all 30 points of the row.

4. Start-up
===========

The startup bench (benches/startup.sp with benches/startup_post.py) solves a reference operating point at each code, held in the running state by .nodeset, then ramps VDD from 0 V in 10 µs and in 1 ms at -40 °C. The start-up time counts from the start of the ramp until vref stays within 1 % of the reference. A run is parked when, at the end of either ramp (400 µs after the fast one starts, 1.4 ms after the slow one), vref is off by more than 1 % or a probe of the extractor, generator or op-amp bias current reads less than half of its reference. The table below gives the start-up time from the fast ramp at the nominal, lowest and highest codes, and the longest from the slow ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Fast ramp, codes 19, 0, 63 (µs, at most 200)
     - Slow ramp, longest (µs)
     - Parked
   * - tt
     - 2.7
     - 124.8, 124.5, 122.6
     - 1003.9
     - 0
   * - tt
     - 3.6
     - 78.4, 79.0, 79.8
     - 792.7
     - 0
   * - ss
     - 2.7
     - 149.9, 148.9, 149.6
     - 1045.8
     - 0
   * - ss
     - 3.6
     - 82.8, 82.6, 82.9
     - 826.2
     - 0
   * - ff
     - 2.7
     - 102.6, 103.8, 103.1
     - 963.1
     - 0
   * - ff
     - 3.6
     - 72.2, 71.5, 73.2
     - 758.9
     - 0
   * - sf
     - 2.7
     - 144.5, 144.4, 146.9
     - 1054.9
     - 0
   * - sf
     - 3.6
     - 78.1, 76.2, 78.6
     - 829.9
     - 0
   * - fs
     - 2.7
     - 106.2, 109.7, 108.3
     - 953.4
     - 0
   * - fs
     - 3.6
     - 84.0, 82.2, 84.1
     - 755.1
     - 0

The slowest start is 149.9 µs at ss and 2.7 V. From the slow ramp vref reaches its band at 75 % to 83 % of the ramp for 3.6 V and just after its end for 2.7 V, because the stacks need most of the final supply before vref comes within 1 %. The trim code moves the start-up time by at most 3.5 µs, so the trim array does not load the start-up path. With the injector disabled (the startup_removed fault), every one of the ten runs parks.

5. Stability
============

The stability bench (benches/stability.py) breaks the output loop at the inverting input inside the op-amp of the netlist and measures the loop gain by double injection, with 0.5 pF and 5 pF on vref. The table below gives the phase margin and the unity-gain frequency at each corner at -40 °C and 125 °C, against the project row of at least 45°, with the Miller capacitance read at the operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - Miller capacitance (pF)
     - 0.5 pF: PM, crossover
     - 5 pF: PM, crossover
   * - tt
     - -40
     - 2.07
     - 78.4°, 43.8 kHz
     - 64.8°, 41.8 kHz
   * - tt
     - 125
     - 1.82
     - 77.3°, 18.9 kHz
     - 62.8°, 17.9 kHz
   * - ss
     - -40
     - 2.14
     - 79.0°, 36.0 kHz
     - 66.3°, 34.6 kHz
   * - ss
     - 125
     - 1.93
     - 77.9°, 15.5 kHz
     - 64.3°, 14.8 kHz
   * - ff
     - -40
     - 1.96
     - 77.5°, 54.4 kHz
     - 62.8°, 51.5 kHz
   * - ff
     - 125
     - 1.70
     - 76.5°, 23.3 kHz
     - 60.9°, 21.9 kHz
   * - sf
     - -40
     - 2.16
     - 78.1°, 45.4 kHz
     - 64.7°, 43.4 kHz
   * - sf
     - 125
     - 1.99
     - 77.7°, 19.7 kHz
     - 64.0°, 18.8 kHz
   * - fs
     - -40
     - 1.81
     - 78.2°, 45.9 kHz
     - 63.5°, 43.4 kHz
   * - fs
     - 125
     - 1.62
     - 76.7°, 18.1 kHz
     - 60.9°, 17.0 kHz

The least margin is 60.9° with 5 pF at ff and fs, 125 °C. The budget behind the sizing of the Miller capacitor and of the second stage is in doc/stability.rst. The follower of V25b is a second local loop, which no bench opens. Trial transients of the whole block at ss, -40 °C, 2.7 V and at ff, 125 °C, 3.6 V after MCF was placed showed every node of the generator steady to four digits, where it had rung at about 2 MHz before (scratch decks, not committed).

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
     - 1.2272 V
     - 0.00620 (3 sigma/mean 1.86 %)
     - 0.0066666, binding
   * - ibias0
     - 100.6 nA
     - 0.0152
     - 0.01, stretch
   * - ibias1
     - 100.6 nA
     - 0.0157
     - 0.01, stretch
   * - ibias2
     - 100.5 nA
     - 0.0162
     - 0.01, stretch
   * - ibias3
     - 100.8 nA
     - 0.0157
     - 0.01, stretch

``make mc`` runs the same bench with 300 samples and gives a mean of 1.2274 V, sigma of 7.98 mV and 3 sigma/mean of 1.95 %, within the 2 % of the row by only 2.5 % of it. The spread therefore needs its budget checked device by device before layout, because every change of the netlist redraws the samples. The bias outputs miss their stretch rows, and most of their spread is common to all four outputs, because it comes from the extractor's MNE diode that every copy of I_ext shares (doc/bias.rst, section 5). This stands as a listed miss (angtrim:bias:mismatch_stretch).

The table below gives the output noise and the load step per corner. The load step moves ibias0 from 0.6 V to VDD and back with 100 ns edges, and the two project rows hold the settling of ibias0 and of the other outputs to at most 5 µs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise, 0.1 Hz to 10 Hz (µVrms, stretch 50)
     - ibias0 settling (µs)
     - Other outputs: largest change (%), settling (µs)
   * - tt
     - 32.4
     - 0.750
     - 9.99, 0.610
   * - ss
     - 28.5
     - 0.755
     - 7.23, 0.655
   * - ff
     - 36.5
     - 0.708
     - 13.34, 0.428
   * - sf
     - 31.8
     - 0.760
     - 9.67, 0.600
   * - fs
     - 33.0
     - 0.762
     - 10.35, 0.602

vref moves by less than 0.03 µV during the load step at every corner. The bias currents per corner at 0.6 V and at VDD are given in doc/bias.rst, section 3.

7. Regions at ss, -40 °C and 2.7 V
==================================

The region report (doc/region_report.rst, written by ``make regions``) reads every transistor of the schematic at ss, -40 °C and 2.7 V with the bias outputs at 0.6 V, once with high and once with low resistors, and compares each with the intent of its set in the block file. Of 389 devices, 388 are in their intended region at both resistor corners. The extractor loop fits the headroom that the first design review asked for. The table below gives its devices at the high-resistor corner.

.. list-table::
   :header-rows: 1

   * - Device
     - Budget
     - Found
   * - M1B, M2B
     - source-gate voltage at most 1.25 V each
     - 1.135 V each, saturated, 235 mV from the nearest limit
   * - M1A
     - saturated
     - Vds 755 mV against Vdsat 62 mV
   * - MN2 (I2 sink)
     - at least 0.15 V
     - Vds 429 mV, saturated

The one device outside its region is the drain element of MR1, which is meant to be linear and is saturated by 12 mV (high resistors) and 10 mV (low resistors), with Vds 123 mV against Vdsat 111 mV. Its gate-drain voltage equals the source-gate voltage of MR2, and MR2 runs just below threshold at this corner, so the drain end of MR1 pinches off. Vref still follows VthN + V25, because the op-amp holds P at V25 whatever the region of MR1. Putting MR1 in the linear region needs MR2 in strong inversion, which means a width ratio (W/L)MR1/(W/L)MR2 near 0.1 instead of 0.008, and that scales the effective V25 by about 1.4 and moves every trim code. The case stays a listed miss (angtrim:circuit:mr1_region, a strict xfail in tests/test_regions.py) until that change is made with a new trim study.

8. M1B fault
============

The M1B fault sizes M1B at one unit instead of four (tests/faults/m1b_one_to_one.patch). It was simulated on a patched copy of the schematic with the tc bench at tt and at sf, the corner of the largest box TC, and with the vref bench and 40 mismatch samples at tt. The results are given in the table below, against the schematic without the fault at the nominal code of that time (16).

.. list-table::
   :header-rows: 1

   * - Figure
     - With M1B at 1:1
     - Without the fault
   * - tc at tt (code, box TC)
     - 19, 3.10 ppm/°C
     - 20, 3.66 ppm/°C
   * - tc at sf (code, box TC)
     - 47, 16.21 ppm/°C
     - 51, 17.72 ppm/°C
   * - spread, sigma/mean of 40 samples
     - 0.00514
     - 0.0057

Neither row catches the fault, because the trim search absorbs the change of slope and a systematic shift does not move the spread. The commands were ``signoff sim signoff/vthref_sky130.toml tc --schematic --corner tt`` (and ``--corner sf``) and ``signoff sim signoff/vthref_sky130.toml vref --schematic --samples 40`` in the patched copy, before the op-amp was resized, and the figures without the fault come from ``signoff run signoff/vthref_sky130.toml --only spec`` on the same netlist without the patch. The extractor condition of the hand model reads 0.249 on the patched copy against 1 with a tolerance of 0.05 (``python3 -m angtrim.handmodel`` there), so the fault entry m1b_one_to_one runs ``make handmodel`` and expects the failure of test_every_relation_holds_at_tt. The tc and spread rows carry no entry and stand as a listed miss (angtrim:fault:m1b_tc_spread).
