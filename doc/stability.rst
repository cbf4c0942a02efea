=========================================
vthref output loop stability, sky130A
=========================================

1. Design
=========

The op-amp is the two-stage Miller amplifier of the thesis "A CMOS voltage reference based on the MOS threshold voltage" (section 2.5) with a PMOS input pair. Its output stage (m6 over the current source m7) drives vref. The loop closes through MR2, a diode from vref to node p, and MR1 in the linear region from p to vss, back to the inverting input inn = p. The feedback factor β = v(p)/v(vref) is about 0.57 at every corner.

The Miller capacitor mcc is a PMOS in its own n-well with its gate on the output and its source, drain and body on the first-stage output d2. The output sits about 0.4 V above d2 (V25 + Vgs(MR2) against Vgs(m6)), so the device is held in accumulation and gives close to its full oxide capacitance. The sizes below are set by the budget of section 2.

.. list-table::
   :header-rows: 1

   * - Device
     - Unit W/L (µm)
     - Units
     - Current at tt, 27 °C
   * - mtail
     - 5/10
     - 2
     - 76 nA
   * - mi1, mi2
     - 10/5
     - 2 each
     - 38 nA each
   * - ml3, ml4
     - 5/10
     - 1 each
     - 38 nA each
   * - m7
     - 5/10
     - 7
     - 268 nA
   * - m6
     - 5/10
     - 1
     - 204 nA
   * - mcc
     - 20/20
     - 2
     - none

m7 feeds the MR2 branch (64 nA at tt, 27 °C) as well as m6, so m6 gets what is left. The op-amp draws 0.34 µA at tt, 27 °C, and its pbias line is shared with the rest of the block.

2. Phase-margin budget
======================

The output loop is a two-stage Miller loop with the load CL on the output. With the transconductance gm1 of one side of the pair and gm6 of the second stage, the crossover, the right-half-plane zero and the output pole are

.. code-block:: text

   fc  = β·gm1 / (2π·Cc)
   fz  = gm6 / (2π·Cc)
   fp2 = gm6·Cc / (2π·(Cc·CL + C1·(Cc + CL)))
   PM  = 90° - atan(fc/fp2) - atan(fc/fz) - (node p and the mirror)

where C1 is the gate capacitance of m6 on d2. The zero costs atan(β·gm1/gm6) whatever Cc is, and with CL well above Cc the output pole costs about atan(β·gm1·CL/(gm6·Cc)). The budget aims at 55° or more at the worst corner with 5 pF, which leaves 10° over the 45° row for the wiring of the extracted netlist and for changes of the top cell. The table below gives the terms at tt, 27 °C and at the worst corner (fs, 125 °C), read from the operating point of the schematic (gm and cgg of the op-amp devices and |v(p)/v(vref)| at 1 kHz).

.. list-table::
   :header-rows: 1

   * - Term
     - tt, 27 °C
     - fs, 125 °C
   * - gm1
     - 0.740 µS
     - 0.380 µS
   * - gm6
     - 3.10 µS
     - 1.44 µS
   * - Cc (cgg of mcc)
     - 1.94 pF
     - 1.62 pF
   * - β
     - 0.575
     - 0.570
   * - fc, hand
     - 34.9 kHz
     - 21.3 kHz
   * - fz
     - 254 kHz
     - 142 kHz
   * - fp2 with 5 pF
     - 91.9 kHz
     - 42.4 kHz
   * - atan(fc/fp2) with 5 pF
     - 20.8°
     - 26.7°
   * - atan(fc/fz)
     - 7.8°
     - 8.5°
   * - PM with 5 pF, hand
     - 61.4°
     - 54.8°
   * - PM with 5 pF, measured
     - 63.8°
     - 60.9°

The hand model is pessimistic because the output pole already lowers |T| near the crossover, so the measured crossover lies below β·gm1/(2π·Cc) (30.2 kHz and 17.0 kHz). The first sizing (one unit of mcc, five of m7) missed the row with 39.1° at fs, 125 °C. More Cc lowers only the output-pole term, while more m7 current raises gm6 and lowers both terms. The table below gives the least margin with 5 pF over the five corners at -40 °C and 125 °C for each option.

.. list-table::
   :header-rows: 1

   * - mcc units
     - m7 units
     - m7 current at tt, 27 °C
     - Least PM with 5 pF
     - At
   * - 1
     - 5
     - 191 nA
     - 39.1°
     - fs, 125 °C
   * - 2
     - 5
     - 191 nA
     - 52.7°
     - fs, 125 °C
   * - 3
     - 5
     - 191 nA
     - 59.7°
     - fs, 125 °C
   * - 2
     - 6
     - 230 nA
     - 57.6°
     - fs, 125 °C
   * - 2
     - 7
     - 268 nA
     - 60.9°
     - ff, 125 °C

Two units of mcc and seven of m7 are built. Three units of mcc reach about the same margin without current, but they cost another 400 µm² and lower the slew rate of the first stage (76 nA into Cc) by a third during start-up. The 77 nA added to m7 keeps the op-amp inside its 0.55 µA share of the current budget.

3. Miller capacitance
=====================

The Miller capacitance is the sum of cgg of the mcc devices at the operating point, printed by the stability bench as miller_pf. The table below gives it at every corner at -40 °C, 27 °C and 125 °C, each at the corner's supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 °C (pF)
     - 27 °C (pF)
     - 125 °C (pF)
   * - tt
     - 2.069
     - 1.941
     - 1.811
   * - ss
     - 2.134
     - 2.047
     - 1.925
   * - ff
     - 1.953
     - 1.807
     - 1.690
   * - sf
     - 2.156
     - 2.108
     - 1.988
   * - fs
     - 1.809
     - 1.681
     - 1.615

The capacitance falls by about a quarter from ss, -40 °C to fs, 125 °C, because d2 rises with the Vgs of m6 and the accumulation voltage across mcc shrinks. The budget of section 2 uses the value of each corner.

4. Phase margin and crossover
=============================

The table below gives the phase margin and the unity-gain frequency of the loop gain with 0.5 pF and 5 pF on vref at every corner. The specification row (at least 45°) is judged at -40 °C and 125 °C, and the 27 °C column is given for reference.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - PM, 0.5 pF
     - fc, 0.5 pF
     - PM, 5 pF
     - fc, 5 pF
   * - tt
     - -40 °C
     - 78.4°
     - 43.8 kHz
     - 64.9°
     - 41.8 kHz
   * - tt
     - 27 °C
     - 77.9°
     - 31.8 kHz
     - 63.8°
     - 30.2 kHz
   * - tt
     - 125 °C
     - 77.3°
     - 19.0 kHz
     - 62.8°
     - 18.0 kHz
   * - ss
     - -40 °C
     - 79.0°
     - 36.0 kHz
     - 66.3°
     - 34.6 kHz
   * - ss
     - 27 °C
     - 78.6°
     - 25.8 kHz
     - 65.5°
     - 24.7 kHz
   * - ss
     - 125 °C
     - 78.0°
     - 15.5 kHz
     - 64.3°
     - 14.8 kHz
   * - ff
     - -40 °C
     - 77.5°
     - 54.5 kHz
     - 62.8°
     - 51.6 kHz
   * - ff
     - 27 °C
     - 77.0°
     - 39.9 kHz
     - 61.6°
     - 37.5 kHz
   * - ff
     - 125 °C
     - 76.5°
     - 23.4 kHz
     - 60.9°
     - 22.0 kHz
   * - sf
     - -40 °C
     - 78.1°
     - 45.4 kHz
     - 64.8°
     - 43.4 kHz
   * - sf
     - 27 °C
     - 78.0°
     - 32.1 kHz
     - 64.5°
     - 30.7 kHz
   * - sf
     - 125 °C
     - 77.7°
     - 19.7 kHz
     - 64.1°
     - 18.8 kHz
   * - fs
     - -40 °C
     - 78.2°
     - 46.0 kHz
     - 63.4°
     - 43.5 kHz
   * - fs
     - 27 °C
     - 77.5°
     - 33.1 kHz
     - 62.0°
     - 31.1 kHz
   * - fs
     - 125 °C
     - 76.7°
     - 18.2 kHz
     - 60.9°
     - 17.0 kHz

The least margin is 60.9° (ff and fs at 125 °C with 5 pF). The margin falls steadily with the load. A trial run of the bench with six loads from 0.5 pF to 5 pF at tt, 27 °C, ss, -40 °C, ff, 125 °C and fs, 125 °C found no dip between the two loads of the row.

5. Method
=========

The stability bench (benches/stability.py) is a command bench. It copies the netlist under test and finds by net every MOS whose gate is on net p of vthref. In the hierarchical schematic the walk goes through the instance pins, so it finds the gates of mi1 on the op-amp's inverting input inn. A flat extracted netlist has no op-amp subcircuit, and there the gates sit on the top-level net p directly. Every such gate moves onto a new node stb_gate, and each subcircuit between those gates and the top cell passes stb_gate up as a pin of its own. In the top cell a zero-volt source joins stb_gate to p, and a current source feeds p. Two AC runs from 1 mHz to 1 GHz (20 points a decade) drive first the voltage probe and then the current probe, and the loop gain follows from Middlebrook's double injection

.. code-block:: text

   T = -(va - 1 - i) / (va - i)

with va the gate-side voltage of the first run and i the current through the voltage probe (ngspice's sense) in the second. The break keeps the load of every node, so T is exact for the single loop. log |T| and the unwrapped phase are interpolated linearly in log f, and the bench reports the least margin over every crossing of |T| = 1. The trim pins take the nominal code and the bias outputs are tied to vdd.

The Miller capacitors are found by net as well: every MOS with its drain, source and body on one net and its gate or drain on vref. The bench fails when the netlist has no net p inside vthref, no gate on p, a device line whose gate is on p in one instance of its subcircuit and on another net in another, or no MOS capacitor on vref, when the deck names a net that the broken netlist lacks, when ngspice reports an error, when a table is missing or unreadable, when |T| does not cross 1 in the sweep, or when the phase at 1 mHz is beyond ±135° (a loop of the wrong sign).

The break by net gave the same phase margins, crossovers and Miller capacitances as the earlier break at the op-amp's pin, to the last printed digit at all 20 points of the row (``signoff sim signoff/vthref_sky130.toml stability --schematic -j 3`` at commit 3adf419 with either break). The same held on the netlist that benches/extracted_blocks.py writes, with the extracted op-amp and bias block in place (the same command with ``-D vthref_netlist=`` naming it, 46.67° at worst). tests/test_stability.py flattens the schematic into one subcircuit with renumbered devices and requires the same figures from it at tt, 27 °C. At tt, 27 °C the bench agrees with a conventional break (a 1 TH choke and a 1 TF coupling capacitor at the same gates) within 0.7° and 0.2 %, and the Miller capacitance agrees with an AC measurement of the mcc devices alone at the same bias within 1 %. tests/test_stability.py holds these comparisons and the hand model of section 2 (crossover within 20 %, margin within 6°).

6. Commands
===========

Every figure of sections 3 and 4 comes from the schematic (views/sky130A/vthref.spice) with the combined model set, reltol = 1e-5 and the nominal code of that run, 16. The nominal code has since moved to 19, and the phase margins of the final schematic are in section 5 of the results. The table below names the command behind each figure.

.. list-table::
   :header-rows: 1

   * - Figures
     - Command
   * - Sections 3 and 4, -40 °C and 125 °C
     - ``signoff sim signoff/vthref_sky130.toml stability --schematic``
   * - Sections 3 and 4, 27 °C
     - ``signoff sim signoff/vthref_sky130.toml stability --schematic --at temp=27``
   * - Options of section 2
     - the first command with the mcc and m7 ratios of blocks/sky130A/opamp.yaml set as in the row
   * - Operating-point terms of section 2
     - an .op of the same netlist (ngspice @m parameters gm and cgg, summed over the units of mi1, m6 and mcc) and an AC run of the conventional break for β

The extracted netlist is not checked yet, because vthref has no layout.
