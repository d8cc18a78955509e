Design review
=============

The plan of leanpad-lna was reviewed against the specification before any design work, by
working concrete cases through it on paper and against the kit's model files. Each finding
below is a case that failed, with its fix and the row or run that now covers it. A second
round of findings came from reading the plan again and from simulating the first cut. No
limit of the specification was eased by any fix.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The reference current came from an ideal 100 uA source on ``vdd``. With ``en`` low at
       1.98 V and 125 C it either kept flowing to ``vss`` (over 100 uA against a 30 uA limit)
       or drove ``iref`` into junction breakdown, and the mixer tail on the same supply added
       1 mA.
     - serious
     - ``iref`` is fed by a kit pfet_01v8 mirror on its own bench supply, the mixer pair has
       its own supply, and supply current is the IP's ``vdd`` current plus the current
       delivered into ``iref``. Benches fail when ``iref`` leaves the rails.
     - ``standby_current`` and ``supply_power`` rows; ``standby`` prints ``iref_v``
   * - 2
     - With the SCR's anode junction in series with its small well node, C_scr was 5 to
       31 fF, so Lsh reached 138 to 855 nH with 14 to 85 ohm of winding, which puts 18 to
       114 V on the pad in a 2 kV NS discharge.
     - serious
     - A ``cap_mim_m3_1`` holds the SCR well at AC ground, so the pad sees the anode junction
       alone (0.40 pF at tt) and Lsh is 10.5 nH with about 1 ohm of winding.
     - ``esd_ac`` bench and its ``lsh_tuning`` row, now on the extracted ``lna_die`` (460 fF
       at the pad at tt, Lsh of 9.25 nH, ``lsh_tuning`` 0.15 %); ``hbm`` ND pad peaks of
       4.78 V at a 10 ns rise and 10.9 V at a 2 ns rise at worst (``signoff run
       signoff/lna.toml``, extracted ``lna_die``)
   * - 3
     - The sizing ranges admitted a 13.6 dB design, the Ls rule ignored the coils' loss, and
       a bench referred to the open-circuit source voltage would read 6 dB low.
     - serious
     - Gain follows Av = 2 R_T omegaT' / (omega0 Z_loop) with Z_loop = 100 ohm, Ct at most
       0.65 pF, R_T at least 110 ohm, and ``gain_db`` is referred to the available source
       voltage.
     - ``gain`` row at every corner, ``function`` rows
   * - 4
     - The MIM tank capacitor moves by -5.5 and +6.3 % at the capacitor corners, which costs
       0.8 to 0.9 dB at a loaded Q of 4.
     - minor
     - Loaded Q of 3.1 or less, with Ld of 2.3 nH and R_T near 110 ohm.
     - ``gain`` row at slow_hot and fast_cold
   * - 5
     - The noise budget undercounted the gate coil, the gate-bias resistor and the tank at
       slow_hot, for 3.9 to 4.1 dB in total.
     - minor
     - Ct of at least 0.56 pF, a gate-bias resistor of at least 30 kohm, and M1 held to 0.75
       of F - 1, for 3.8 dB in the budget.
     - ``noise_figure`` row at slow_hot
   * - 6
     - The reference finger ran at Vds = Vgs while M1 ran near 1 V, so DIBL made M1 draw 1.32
       times its share, and its current moved with the supply.
     - minor
     - The reference pair (one M1 finger under one M2 finger) sits in ``lna_core`` and shares
       ``vcas``, so it sees M1's Vds.
     - ``supply_power`` and ``supply_power_mismatch`` rows; ``ac`` prints M1's Vds
   * - 7
     - The standby budget did not add up (12 + 4 + 2 is 18 uA, and with its margin it came to
       28).
     - minor
     - 18 uA of parts and 12 uA of margin, 30 uA in all.
     - ``standby_current`` row
   * - 8
     - The HBM source was a step, so the coil voltage followed I sqrt(L/C) instead of the
       standard's rise, and a failed measure in one mode kept the value of the mode before.
     - minor
     - A 2 ns and a 10 ns rise, each mode as its own run, and no figure for a mode whose run
       failed.
     - ``hbm`` bench, which fails a mode whose run stopped early, whose current peak is
       outside 1.1 to 1.5 A or whose rise is more than 10 % off

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The four core blocks were drawn as separate GDS files, each losing its wire loads once
       drawn, so the wires between them existed in no layout and carried no load. M1 and its
       reference finger sat in different cells, which cannot share one matched row.
     - serious
     - The reference pair moved into ``lna_core``. One assembled cell, ``lna_die``, places
       and wires ``lna_core``, ``lna_bias``, ``esd_scr`` and ``rail_clamp``, and carries the
       estimated loads of its inner nets until its extraction replaces the schematic.
     - ``signoff run signoff/core.toml``: zero DRC errors in both decks and an LVS match for
       ``lna_die`` and its four blocks; every row of ``signoff run signoff/lna.toml``
       simulates the extracted ``lna_die``
   * - 10
     - The reference passed through the enable switch and the cascode resistor, so ``iref``
       sat at 1.30 to 1.36 V and the bench's pfet source on 1.62 V delivered about 87 uA at
       slow_hot.
     - serious
     - ``iref`` enters at the replica stack's drain through a low-Vt pfet switch in its own
       well, and ``vcas`` comes from a separate switched divider. The bench source is a pfet
       mirror of 160 um by 2 um, fed through an nfet mirror.
     - ``iref_voltage`` (at most 1.1 V) and ``iref_current`` (at least 95 uA) rows at every
       corner
   * - 11
     - An HBM deck built like the others makes PD equal PS and ND equal NS, so the rail clamp
       never conducts, and a 2 ns rise gives about 7 V of Lsh dI/dt in NS.
     - serious
     - The IP is unpowered with ``en``, ``iref`` and ``rfout`` through 1 Gohm, PS and NS zap
       against ``vss`` with ``vdd`` floating, PD and ND against ``vdd`` with ``vss``
       floating, and both rises run.
     - ``hbm_*`` rows, measured by ``signoff run`` at every corner
   * - 12
     - A supply ramp only twice the clamp's RC leaves the RC node near the first inverter's
       trip point, so the clamp conducts through the ramp unseen, and bench supplies fixed
       from t = 0 put ``iref`` above the rails during the ramp.
     - serious
     - The ramp is at least six RCs, bench supplies and ``en`` ramp with ``vdd``, and the
       clamp gate's peak during the ramp is printed.
     - ``function`` bench
   * - 13
     - The ``esd_scr`` AC bench and the ``iref`` figures had no row, so sign-off never ran
       them.
     - minor
     - Project rows in ``signoff/lna.toml``.
     - ``lsh_tuning``, ``iref_voltage`` and ``iref_current`` rows

Layout and model plan
---------------------

Findings 14 to 18 came from a review of the plan for the layout, the extraction, the model and
the datasheet against the benches and the sign-off as they had landed. Finding 19 came from
drawing the SCR.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - ``function`` and ``hbm`` corrected the SCR junctions by their schematic paths, which
       the flat, renumbered extraction does not have, so both benches would stop.
     - serious
     - The benches list every kit ``pd2nw`` and ``pw2nd`` junction under the die from
       ngspice's expanded listing and fail when that count differs from the netlist's.
     - ``tests/test_junctions.py``; ``function`` and ``hbm`` at every corner in ``signoff
       run signoff/lna.toml``, which correct 11 junctions of the extracted core
   * - 15
     - A circuit fault planted in ``lna_core`` or ``lna_bias`` changes a schematic that the
       extraction replaces, so it would move no row.
     - serious
     - Circuit faults go into netlists that stay schematic, and a layout fault into the
       layout script with ``build = "make gds"``.
     - ``dc_block_tenth`` (``lna_passives``, fails ``gain``) in ``signoff/lna.toml`` and
       ``replica_drain_via`` (fails LVS) in ``signoff/core.toml``, both caught
   * - 16
     - The crossings ran process, supply and temperature only, never resistors and capacitors
       against transistors, and only on the schematic.
     - serious
     - ``make crossings`` with a small configuration that adds the two passive corners, run
       on the extraction.
     - the crossings table in the design notes, from ``make crossings`` on the extraction
   * - 17
     - The schematic's ``diode_pw2nd_05v5`` drawn on the SCR well's edge breaks difftap.9, and
       inside the well it is a tap that extracts as no device.
     - serious
     - A diode-marked N+ strip in the substrate, 0.45 um outside the well, wired to ``nw``.
     - DRC and LVS of ``esd_scr`` and ``lna_die`` in ``signoff run signoff/core.toml``
   * - 18
     - The datasheet's plots had no data in any run folder, so a plot script would have to
       simulate on its own.
     - serious
     - ``noise`` sweeps and writes its curve, ``hbm`` writes its waveforms, and the model
       bench writes its curve.
     - the curves of ``doc/datasheet.rst``, each drawn by ``scripts/datasheet.py`` from the
       run folders of ``signoff run signoff/lna.toml``
   * - 19
     - Found while drawing ``esd_scr``: the plan's only N+ in the substrate is the strip on
       ``nw``, so the drawn structure is a diode-triggered PNP with no NPN emitter and can't
       latch as an SCR.
     - serious
     - An N+ strip on ``vss`` between each ``nw`` strip and its substrate tap. It carries no
       diode marker and adds no device to the extraction.
     - DRC and LVS of ``esd_scr`` in ``signoff run signoff/core.toml``; the ``hbm`` bench's
       regenerative path assumes this emitter

   * - 20
     - The extraction holds capacitance only and the kit's nfet has ``rgatemod = 0``, so M1's
       gate resistance (estimated from the drawing) was in no row, and the noise figure after
       extraction left it out.
     - serious
     - ``lna_top`` and ``lna_top_noesd`` carry the estimate between the passives' gate node
       (``gate_in``) and the die's ``g`` pin: 0.0805 squares of ``res_generic_po`` for the
       fingers and their extensions, and a plain 2.7 ohm for contacts and metal. The die's
       side keeps the name ``g``, so ``hbm`` still reads M1's gate. NF rose from 2.50 to
       2.69 dB at tt and from 3.36 to 3.59 dB at slow_hot.
     - every row of ``signoff run signoff/lna.toml`` (extracted), first at the commit that
       added the resistor

Model, crossings and datasheet plan
-----------------------------------

Findings 21 to 25 came from a review of the plan for the model, the crossings, the last circuit
fault and the datasheet against the sign-off's rules and the project as drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Only ``lna_die`` has a layout, so a model bench that listed ``esd_scr`` or ``lna_core``
       would silently get their schematics: the clamp at 404 fF instead of 460 fF at tt, and a
       core without its wiring capacitance.
     - serious
     - The ``model`` bench lists ``lna_die``, ``lna_passives`` and ``coil``, and every block
       simulation drives the pins of ``lna_die`` itself.
     - ``model`` bench in ``signoff run signoff/lna.toml``; its run notes list only ``coil``
       and ``lna_passives`` as simulated from SPICE
   * - 22
     - A model that put the gate resistance in series with all of Ct would add 3 to 4 ohm to a
       100 ohm loop, about 0.3 dB of gain and P1dB error, and the value could only be typed in.
     - serious
     - The model places it between ``gate_in`` and the die's ``g`` pin, in series with the
       die's own admittance, and reads it and the wire loads from the element lines of
       ``lna_top``, simulated at the corner (6.60 ohm at tt, 7.64 ohm at slow_hot).
     - ``model`` bench and the ``model_p1db_error`` row
   * - 23
     - ``lna.p1db`` and a P1dB from a1 use different definitions (up to 0.25 dB apart), and a
       bench that echoed ``lna.p1db`` would print a second ``p1db_in_dbm`` that signoff could
       judge as the model's.
     - serious
     - At tt the bench evaluates the model at the seven step powers and passes both series
       through ``lna.p1db.compression``; the transistors' figure is printed as
       ``p1db_transistor_dbm``.
     - ``model_p1db_error`` row
   * - 24
     - A fault aimed at ``spec:gain`` reruns only ``ac``, so it never shows that the model
       reads the circuit, and ``p1db_model`` improves as gain falls.
     - serious
     - A project row ``model_gain`` (at least 14 dB at every corner) holds the model's gain,
       and the fault ``tank_cap_tenth`` draws the tank capacitor of ``lna_passives`` at a
       tenth of its side. Under it the model's gain is 10.8 dB at tt and 9.8 dB at slow_hot,
       and the bench completes.
     - ``tank_cap_tenth`` in ``signoff run signoff/lna.toml``
   * - 25
     - ``--at vdd`` stops at ``esd_ac``, which has no supply; ``--corner`` applies the tt-only
       ``lsh_tuning`` row at every crossing, so the target would stop at its first miss; and a
       pending row for a crossing miss fails the sign-off, which never runs the crossings.
     - serious
     - Every crossing is a corner of ``crossings/lna.toml``; ``scripts/crossings.py`` records
       every figure and goes on past a miss; a crossing miss is a design note.
     - crossings table in the design notes (``make crossings``)

Work beyond the specification
-----------------------------

Findings 26 and 27 came from reading the finished IP as a user would and from one strong-signal
burst on a copy. Findings 28 to 31 and 34 came from a review of the plan's work beyond the
specification against the project as built and the kit's model files. Findings 32 and 33 belong to
the modes and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The datasheet called the model's IIP3 "likely optimistic by about 2 dB", but no run measured
       the transistors' IIP3.
     - serious
     - A two-tone bench on the transistors at tt (2.44 and 2.45 GHz, -25 dBm each, one beat period
       of 100 ns) with a stretch row at -10 dBm. It gives 2.96 dBm against the model's 3.28 dBm
       (CI run at 359c60f).
     - ``twotone`` bench and the ``iip3_transistor`` row
   * - 27
     - A +10 dBm burst swings M1's gate from -2.0 to +3.5 V, and the datasheet gave no largest RF
       input, no recovery time and no check that the clamp stays off on a strong signal.
     - serious
     - An ``overdrive`` bench with a recovery row and a clamp-current row at every corner, and rows
       that hold M1's gate peaks within the kit's documented range for nfet_01v8. No RF input level
       is rated (finding 45).
     - ``overdrive_recovery``, ``overdrive_scr``, ``overdrive_m1_gate_source`` and
       ``overdrive_m1_gate_drain`` rows
   * - 28
     - The layout fault was a diff of ``layout/lna_die.py``, so it would not apply once the layout
       was split one file a block, and a split that wrote only ``lna_die.gds`` would lose the four
       block layouts that ``signoff/core.toml`` checks.
     - serious
     - ``make gds`` writes all five files, each equal under KLayout's XOR before and after the split
       (recorded in the design notes), and the patch is regenerated against ``layout/lna_core.py``.
     - ``replica_drain_via`` in ``signoff run signoff/core.toml``, caught by LVS
   * - 29
     - A pad junction grown by 150 fF at tt grows by about 175 fF at slow_hot and fails
       ``pad_capacitance`` at two corners, and the 60 fF left inside the row leaves the 2 ns NS pad
       near 6 V at the bench's junction resistance.
     - serious
     - The pad stays within the core row at every corner. The kit's characterised RF ESD diodes were
       tried first and cannot be drawn here, since Magic does not extract them. The negative modes
       end as three recorded attempts, the best being a drawn 11 V N+ junction of 49 um2 that
       leaves 8 fF under the row at slow_hot and takes NS from 9.4 to 6.1 V (design notes).
     - ``pad_capacitance`` row; discharge rows
   * - 30
     - ``overdrive_scr`` named no current: the bench PNP's emitter carries milliamps on every
       positive peak with nothing firing, while the NPN carries almost nothing.
     - serious
     - ``scr_peak_ma`` is the bench NPN's collector current, which flows only when the loop
       regenerates, and the anode's forward current is printed apart as ``anode_peak_ma``.
     - ``overdrive_scr`` row
   * - 31
     - The bench SCR's PNP emitter (is = 1e-14 A, n = 1) conducted about 45 times the kit anode's
       current at 0.7 V, a second anode that made the positive discharge peaks optimistic.
     - serious
     - Both emitters take is and n from the kit junctions they share, by area and perimeter, with
       the kit's temperature coefficients. The positive peaks rose by 0.3 to 0.6 V at the 2 ns rise.
     - ``hbm`` rows; the design notes' table of peaks before and after
   * - 32
     - A low-gain step by steering current after M1 leaves M1's gate swing unchanged, and M1's own
       compression misses a -2 dBm P1dB by 4 to 10 dB.
     - serious
     - Low gain opens a switch in M1's source so that 75 ohm degenerates M1, switches a 0.5 pF and
       200 ohm shunt from the gate to vss, and pulls vcas to vdd so that M1 keeps its drain headroom.
       The choice, the rejected mechanisms and their figures are in the design notes.
     - ``lowgain_step``, ``lowgain_s11``, ``lowgain_k``, ``lowgain_p1db`` and ``lowgain_p1db_model`` rows
   * - 33
     - Half of M1's current gives about 4.75 mW at the worst of the 20 mismatch samples, so a 4.5 mW
       row fails at once, and a third of the current takes Re(Zin) near 23 ohm.
     - serious
     - A second reference finger halves M1's current. The share comes from a budget in the design
       notes with the mirror's spread and gm Ls / Ct at slow_hot, and the row is at most 5.0 mW over
       the 20 samples.
     - ``lowpower_power``, ``lowpower_gain``, ``lowpower_nf``, ``lowpower_s11`` and ``lowpower_k`` rows
   * - 34
     - The charged-device and two-tone figures were to be printed by benches that no row uses, and
       ``signoff`` runs no such bench.
     - serious
     - Each figure has a project stretch row: 5 V for the four charged-device peaks and -10 dBm for
       the transistors' IIP3. The charged-device rows are pending, because the standard's waveform
       table for the small verification module is not on this machine.
     - ``cdm_*`` and ``iip3_transistor`` rows

Protection as drawn
-------------------

Findings 39 to 44 came from reading the landed protection and its benches against the CI run's
waveforms and logs, from one resistance extraction of ``esd_scr`` on a scratch copy, and from a review
of the plan for the charged-device rating. Finding 45 came from a burst at the ``overdrive``
bench's conditions that saved M2's nodes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - A pulse-current sweep from 0.5 A starts above its own criterion. With the pad junction's
       resistance and the coils open at 100 ps, the negative polarity crosses 5 V near 0.1 A, and
       the gate can ring past the pad through Lg, Cblk and Ct.
     - serious
     - The ``cdm`` bench sweeps a 50 ohm line pulse on 14 levels from 20 mA to 8 A and bisects to
       the crossing six times. A lowest level that fails or a highest that passes prints its peaks
       and marks the figure as a bound.
     - ``cdm_*`` stretch rows; ``tests/test_cdm.py``
   * - 40
     - The pad junction's P+ ring was on li and met the SCR's left tap column where that column was
       bare diffusion, so about 205 ohm sat between the ``vss`` label and the junction, where the
       benches assumed 20 ohm.
     - serious
     - The ring is on met1 and the tap column is contacted over the ring's height, so both ends meet
       ``vss`` metal. The drawn resistance of every protection device is measured by ``make
       resistance`` and written into the extracted netlist that every row simulates.
     - ``make resistance``; ``tests/test_resistance.py`` and ``tests/test_series.py``; every row
   * - 41
     - Each trigger junction was tapped along one edge (about 258 ohm for the string), each anode
       finger's well side was about 32 ohm from the well capacitor, and the ``nw`` strap was a 1 um
       met2. With these in a scratch netlist the 2 ns pad peaks rose to 8.5 to 10.1 V and the
       low-power noise figure passed its row.
     - serious
     - Each trigger junction is three 80 um by 4 um fingers tapped on both sides (25 ohm for the
       string), and the strap is 3.7 um wide. The anode's well side is in the design notes.
     - ``noise``, ``lowpower_nf`` and ``nf_penalty`` rows on the netlist with the drawn resistance;
       ``hbm`` rows
   * - 42
     - The bench SCR's PNP emitter sat on the pad in parallel with the kit anode, so the anode
       conducted twice the kit's current, and its 300 ohm ``rsub`` let the NPN turn on early.
     - serious
     - The junction correction zeroes the kit anode fingers' saturation currents, found by size and
       counted, and keeps their capacitance. ``rsub`` is 13.1 ohm from the drawn emitter-to-tap
       spacing and the kit's P-well sheet resistance.
     - ``hbm``, ``overdrive`` and ``cdm`` benches, which stop on a wrong count
   * - 43
     - The discharge runs ended at 150 ns with 0.49 A flowing. Run to 600 ns, ND's pad jumped to
       -11.6 V at about 467 ns once the rail clamp's 0.385 us RC let its gate go. The source's window
       (1.1 to 1.5 A) was wider than JS-001's.
     - serious
     - ``hbm`` runs to 600 ns and prints the rail and M1's gate-drain peaks. The clamp's RC is
       0.96 us (five MIM squares), with an 8 us supply ramp in ``function``. The window is JS-001's
       1.20 to 1.47 A.
     - ``hbm`` rows with ``hbm_pd_rail``, ``hbm_nd_rail``, ``hbm_pd_gate_drain`` and
       ``hbm_nd_gate_drain``; ``function`` and ``standby`` rows
   * - 44
     - The RF rating read the kit's model range as a damage limit, was measured once at tt with
       40 mV of margin, and the recovery row ran 8 dB above it.
     - serious
     - The kit's range of valid model voltages (1.95 V), named as such, is a conservative limit for
       M1's gate-source and gate-drain and the shunt switch's drain-gate. A sweep at every corner put
       +2 dBm over it at slow_cold. The burst rows run at +1 dBm in the default mode.
     - ``overdrive_m1_gate_source``, ``overdrive_m1_gate_drain``, ``overdrive_shunt_drain_gate``,
       ``overdrive_recovery`` and ``overdrive_scr`` rows at every corner
   * - 45
     - At +1 dBm the cascode M2's drain-source peak exceeds 1.95 V at every corner and no row holds
       M2, so the RF rating failed its own criterion.
     - serious
     - No RF input level is rated.
     - the datasheet's pin table
