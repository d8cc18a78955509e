Design notes
============

Each design failure met while building leanpad-lna is kept here with its cause and fix.
Figures are on the schematic unless stated, from the run named beside them.

Reference pin above its compliance
----------------------------------

The first cut took the reference current through a pfet enable switch and the cascode
resistor before it reached the replica stack, so ``iref`` sat at 1.30 V at tt and 1.36 V at
slow_cold. The bench's pfet source on a 1.62 V supply then ran out of headroom and delivered
about 87 uA at slow_hot.

``iref`` now enters at the replica stack's drain, one Vgs above ``vss``, and ``vcas`` comes
from its own divider of 0.7 of ``vdd`` with an nfet enable switch at its foot. Two switch
devices failed on the way:

- An nfet_01v8 switch with its gate at ``vdd`` and its source at 0.83 V had a threshold of
  0.85 V from body effect, so it dropped 0.49 V at tt and left ``iref`` at 1.32 V (1.60 V at
  slow_cold, where the reference starved and the gain fell to 8.7 dB).
- A pfet_01v8 switch in its own well, gate at ``vss``, still dropped 0.21 V at tt because its
  threshold is near 0.78 V at L = 0.15 um, which left ``iref`` at 1.19 V at slow_cold.

A pfet_01v8_lvt of 20 um by 0.35 um in its own well tied to ``iref`` drops under 0.1 V, so
``iref`` is 0.84 to 0.97 V over the four corners with 98 to 99.7 uA delivered (run:
``signoff sim signoff/lna.toml ac --corner tt,slow_cold,slow_hot,fast_cold --samples 0``,
schematic, with the first bench source). The bench source was widened for the same reason, and
reached its final form later (see below).

Shunt coil row at every corner
------------------------------

The row that holds the shunt coil to the value implied by the SCR's measured capacitance
missed by 17.5 % at slow_hot and 14.4 % at fast_cold, because the anode junction moves with
process and temperature (476 fF and 347 fF against 404 fF at tt) while the coil does not. The
row is a tuning check of the nominal design, so it runs at tt alone, and the effect of the
junction's spread on match and noise is judged by the ``s11`` and ``noise_figure`` rows at
every corner.

Compression test cases
----------------------

Two tests of the compression measurement failed. A negative ``--start`` was read by argparse
as an option, so the tests now pass it as ``--start=VALUE``. The expected spacing message of
the wrong-step-size case assumed exactly 3.0 dB, but the generated case settles after each
step, which the measurement sees as 2.9 dB, so the expectation was corrected to the figure
the generator produces.

Compression point far above the plan
------------------------------------

The plan expected an input 1 dB compression point near -16 dBm at tt, so the first stepped
transient started at -24 dBm and its gain fell only 0.41 dB by -12 dBm, which leaves the
measurement undecided. The stage compresses at -8.5 dBm at tt (run: ``signoff sim
signoff/lna.toml p1db --corner tt --samples 0``, schematic), because the tank's swing limit
was estimated for a larger gain. The steps now start at -18 dBm, and the 1 dB point falls
between the fifth and the sixth step.

Noise-optimal gate coil
-----------------------

With Lg of 7.8 nH the S11 minimum of ``lna_top`` sits at 2.52 GHz, not 2.44 GHz. Centring it
with 8.2 nH improves the worst in-band S11 from -19.0 to -23.2 dB at tt but raises the noise
figure from 2.40 to 2.45 dB at tt and from 3.19 to 3.28 dB at slow_hot (runs: ``signoff sim
signoff/lna.toml ac noise sparam --corner tt,slow_hot,fast_cold --samples 0``, schematic),
because the noise match lies below the power match. Lg stays at 7.8 nH. The netlist without
protection is tuned by the same rule, with its S11 minimum also at 2.52 GHz (Lg of 7.7 nH),
so that the noise penalty compares like with like.

Two noise analyses in one deck
------------------------------

After a one-point ``noise`` run ngspice keeps only the spectrum plot, so two runs leave
``noise1`` and ``noise2``, and ``inoise_spectrum[0]`` fails with "indexing a scalar". The
penalty bench reads the plot-qualified scalars (``noise1.inoise_spectrum``) instead.

Time-step collapse in the long transients
-----------------------------------------

With trapezoidal integration, or with gear at steps of 1 ns, numerical noise grew from about
1e-17 V at the SCR's trigger-string nodes and at ``rfin`` until the time step fell to
femtoseconds, and a 1.2 us transient took over five minutes. A current kick injected at
``rfout`` died out within 5 ns, so the amplifier itself is stable and the growth is
numerical. ``rshunt`` and a larger ``gmin`` did not stop it. The ``function`` and ``power``
benches use gear with steps of at most 0.2 ns, and ``function`` adds ``trtol=1``, which holds
the carrier near 30 points a cycle where gear's own damping is small. That brought the tt
run from 102 s to 47 s and its gain from 17.1 dB (gear's damping at 40 ps steps) to 19.3 dB.

Whole circuit stalls at fast_cold
---------------------------------

At fast_cold the ``function`` transient stalled in the supply ramp, near 0.5 us, at 13 to 30
Newton iterations a time point. It finished in under 2.5 s to 1.2 us when either the SCR
anode or the third trigger diode was removed, so the cause is the loop of pad, Lsh, anode
junction and trigger string, whose junctions carry almost no current at -40 C. Bleed
resistors on the string's nodes, a larger ``gmin``, ``rshunt``, ``chgtol``, ``abstol`` and a
1 uV offset on the source did not cure it. An estimated well-to-substrate capacitance on the
two inner string nodes let one value (35 fF) run the whole transient in 40 s, but 37 fF
stalled again, so that was not adopted. Trigger diodes widened to 168 um let the fast_cold
run complete in 119 s (gain 19.3 dB), but with them the operating points of the small-signal
benches no longer converged within a minute, so the 30 um string was kept.

The cause lies in the kit's junction models. They give the series resistance as 600e-12 (P+
to N-well) and 981e-12 (P-well to N+) ohm per square micron, so each SCR junction has picohms
in series, an internal node that the solver cannot settle. The ``function`` bench now sets
600 and 981 ohm um2 with ``altermod`` before the transient, and folds each junction's
sidewall capacitance into its bottom capacitance, which keeps C_scr at 0 V. With that the
bench completes at all four corners in 39 to 43 s, with gain of 19.2 dB at tt and 19.3 dB at
fast_cold (runs: ``signoff sim`` of a copy of the bench at each corner, then ``signoff sim
signoff/lna.toml function --corner fast_cold``, schematic). The 1.1 ohm now in series with the
anode's 0.4 pF limits its Q to about 150 at 2.44 GHz, so the small-signal benches keep the
kit's values. With the correction, trapezoidal integration no longer collapsed at fast_cold,
but at the default ``trtol`` it took steps longer than a tenth of a carrier cycle, so the
bench keeps gear.

Discharge bench stalls
----------------------

The first ``hbm`` deck stopped at tt with "timestep too small" in the SCR's regenerative
bench model. With the kit's picohm series resistance the PS run at a 10 ns rise fails that
way, and with only the series resistance corrected the NS run stalls, until the sidewall
capacitance is also folded into the bottom junction (runs: ``signoff sim`` of copies of the
deck at tt, schematic). The bench corrects both, as ``function`` does. At the default
``reltol`` the bench stalls at fast_cold, so it runs at 3e-3, which moves the peaks at tt
by less than 0.2 %.

An ideal 2 kV step would start the discharge current's slope at its full value and ring the
pad's tank, so the source closes as a raised cosine over 1 ns, which stands for the
tester's own bandwidth. The series coil of the discharge network then sets the 2 ns and 10 ns
rises (1.413 uH and 8.904 uH).

Bench sources below ground during the ramp
------------------------------------------

The first bench reference source sank an ideal 100 uA out of a diode-connected pfet. While
its supply was below the pfet's threshold, the sink drove the mirror's gate to -0.9 V, and
the 80 um output device coupled ``iref`` 0.16 V below ``vss``, so the rail check of the
``function`` bench failed. The mixer's ideal tail did the same to its tail node. Both now
take their set current through an nfet mirror fed from their own supply, so no node goes
below ground. The nfet mirror's output sits lower than its diode, which cost up to 6 uA at
slow_cold at first. Longer devices (nfet 40 um by 4 um, pfet 160 um by 2 um) hold the
delivered current at 96.3 to 99.4 uA over the four corners (run: ``signoff sim
signoff/lna.toml ac --corner tt,slow_hot,slow_cold,fast_cold --samples 0``, schematic).

Standby leakage of the reference switch
---------------------------------------

With ``en`` low at 1.98 V and 125 C, the low-Vt pfet that opens ``iref`` still passes
10.2 uA at ff, against the 2 uA that the standby budget gives ``lna_bias`` with ``iref``. The
total of 10.5 uA meets the specification's 30 uA (run: ``signoff sim signoff/lna.toml standby
--corner tt,slow_hot,slow_cold,fast_cold --samples 0``, schematic), so the switch is kept. A
longer channel would cut the leakage if the margin is needed later.

Fast negative discharges
------------------------

At a 2 ns rise the 10.5 nH shunt coil carries all of a negative discharge while its current
climbs fastest, so the pad reaches 10.6 V in NS and 12.1 V in ND,
and the gate 9.9 V (run: ``make hbm``, schematic, tt). At a 10 ns rise every mode stays
under 5 V, with 4.6 V on the pad in ND the highest. The plan's budget holds the coil to the
10 ns rise, and an added N+ to P-well diode from the pad to ``vss`` was not adopted because
the specification gives negative discharges to the coil. The hbm rows are stretch rows and
gate nothing, and ``signoff run`` prints their figures.

Rail clamp slow to take a discharge
-----------------------------------

With the clamp's driver pfets at L = 0.35 um the pad reached 5.5 V in a 10 ns ND discharge at
tt, since the longer pfets drive the clamp gate more slowly. At L = 0.18 um the peak is 4.6 V
(runs: ``signoff sim`` of the ``hbm`` bench at tt with a copy of the cells that differs only
in that length, then ``make hbm``, schematic). Standby current stays
at 10.6 uA at worst (``signoff run signoff/lna.toml`` in CI, schematic).


Device recognition in the layout
--------------------------------

Before any block was drawn, one scratch cell with one device of each kind (``layout/scratch.py``,
written by ``layout/lna_die.py --out build/gds scratch``) went through ``signoff extract``
and both DRC decks, and matched its schematic. What it settled:

- A ``res_high_po`` of 0.35 or 0.69 um is extracted as ``sky130_fd_pr__res_high_po_0p35``
  or ``_0p69`` with ``l`` equal to the drawn POLYRES body, and LVS matches it against the
  schematic's ``sky130_fd_pr__res_high_po`` of the same w and l.
- A ``cap_mim_m3_1`` takes its ``w`` and ``l`` from the CAPM rectangle, with the met4 top
  plate as its first terminal.
- A ``diode_pd2nw_05v5`` or ``diode_pw2nd_05v5`` takes its area and perimeter from the
  diode-marked diffusion, so each is drawn to the schematic's figures.
- Every finger of a transistor is extracted as its own device, and netgen merges them, so a
  schematic ``w=238.5 nf=45`` matches 45 fingers of 5.3 um.

Three rules failed on the way, and ``mos()``, ``diode()`` and ``ring()`` now keep them: Magic
wants a via1 in a met1 strip of at least 0.26 um, li must enclose a diffusion contact by
0.08 um on two sides, and a tap contact at a ring corner needs 0.12 um of tap in one direction.

Pad capacitance of the drawn clamp
----------------------------------

The schematic's clamp gave 404 fF at the pad at tt. The extracted ``lna_die`` gives 460 fF
(run: ``signoff sim signoff/lna.toml esd_ac --corner tt --samples 0``, extracted), because
the pad's metal adds about 43 fF to ``nw``, which the well capacitor holds at AC ground, and
18 fF to ``vss``. The SCR's anode metal is held 0.4 um inside the P+ edge, which took about
12 fF of that load off. The shunt coil of ``lna_top`` was retuned from 10.5 to 9.25 nH, so
``lsh_tuning`` reads 0.15 %, and the smaller coil lowers the pad peak of a 2 ns ND discharge
from 12.1 to 10.8 V at tt.

Long transients on the extracted core
-------------------------------------

Magic writes each finger as its own transistor, so the extracted ``lna_die`` has 233
instances against 25 in the schematic, and the ``function`` transient had not finished after
two minutes at tt (run: ``signoff sim signoff/lna.toml function --corner tt --samples 0``,
extracted). ``make extract`` therefore merges each group of parallel fingers of one size and
one set of nets into a single instance with ``nf`` (``lna/fingers.py``), as the schematic
writes them, and keeps every extracted capacitor. ``signoff/lna.toml`` simulates that
netlist. The bench then finishes in 27 s at tt and 29 s at fast_cold. The merge moves the gain at tt from 19.41 to
19.34 dB and the noise figure from 2.46 to 2.50 dB (runs: ``signoff sim signoff/lna.toml ac
noise --corner tt --samples 0``, extracted, without and with the merge), because the kit's
model treats ``nf`` fingers slightly differently from separate devices.

Discharge bench on the extracted core
-------------------------------------

With the extracted core the PD discharge at fast_cold stalled with trapezoidal integration and
ran for over ten minutes in ``signoff run``. With gear it finishes in under 8 s. Gear also
changed the PD pad peak at tt from 7.24 to 8.37 V, closer to the schematic's 8.41 V (runs:
``signoff sim signoff/lna.toml hbm --corner tt --samples 0`` and a copy of the bench limited to
PD at fast_cold, extracted), so the trapezoidal figure was taken as the numerical outlier.

Gate resistance of M1
---------------------

The kit's nfet has ``rgatemod = 0`` and the extraction holds capacitance only, so M1's gate
resistance is not in the extracted netlist. It is estimated from the drawing, with 48.2 ohm/sq of poly and
152 ohm a poly contact:

.. list-table::
   :header-rows: 1

   * - Part
     - Estimate
   * - 45 fingers of 5.3 by 0.15 um, contacted at both ends (finger resistance over 12)
     - 3.2 ohm
   * - 0.2 um of poly from each diffusion edge to its gate bar
     - 0.7 ohm
   * - 128 poly contacts
     - 1.2 ohm
   * - met1 gate bars and the met3 feed
     - about 1.5 ohm
   * - Total
     - 6.6 ohm

``lna_top`` and ``lna_top_noesd`` carry this estimate between the
passives' gate node (``gate_in``) and the die's ``g`` pin, so every row simulates it. The
fingers and their extensions (3.9 ohm) are 0.0805 squares of the kit's
``sky130_fd_pr__res_generic_po`` at 10 um by 0.805 um, which follows the resistor corner and
temperature. The contacts and metal are a plain 2.7 ohm. With it the noise figure is 2.69 dB at
tt and 3.59 dB at slow_hot, against 2.50 and 3.36 dB without it, and the gain at slow_hot falls
from 18.38 to 18.16 dB (``signoff run signoff/lna.toml`` at the commit that added the resistor,
extracted).

One redraw was tried to lower it: M1 and M2 as 90 fingers of 2.65 um with a two-finger
reference pair, a second row of gate contacts and four gate links. Its gate resistance was
2.7 ohm, which costs 0.08 dB, but the noise figure without it rose to 3.53 dB at slow_hot
(same runs, extracted). Halving the finger width alone cost 0.05 dB through the kit's model
bin for 2.65 um, and the longer gate bars and their feed added 7 fF from gate to source,
13 fF to ``vss`` and 6 fF to the cascode node. With each drawing's own gate resistance the
redraw came to 3.62 dB against 3.57 dB, so the 5.3 um fingers were kept.

SCR without an emitter
----------------------

The first ``esd_scr`` drawing followed the plan, in which the only N+ in the substrate is the
strip wired to ``nw`` that stands for the well junction. That leaves a PNP from the anode
through the well to the substrate, triggered by the diode string, with no NPN emitter, so the
structure could not latch as an SCR. An N+ strip on ``vss`` now sits between each ``nw`` strip
and its substrate tap. It carries no diode marker, so it adds no device to the extraction, and
the pad capacitance moved by 0.5 fF. The regenerative path of the ``hbm`` bench assumes this
emitter.

Crossings
---------

The crossings of the specification's ranges were run with ``make crossings``
(``scripts/crossings.py`` on ``crossings/lna.toml``, which adds each crossing as a corner of
``signoff/lna.toml``), first at the commit that added the target and again once the clamp was
redrawn with its pad junction, its wider trigger string and the reverse diode between the rails
(05fa0b5). The figures below are from the second run. Every run is on the extracted ``lna_die``
with M1's gate-resistance estimate, and the coils and ``lna_passives`` from their schematics. The
25 runs took 147 s on a loaded machine. Standby current is taken at 1.98 V and 125 C at every
crossing, as its row sets.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - NF (dB)
     - S11 worst in band (dB)
     - K minimum
     - Standby (uA)
     - Clamp C (fF)
     - Lsh implied (nH)
     - Rows missed
   * - ``ss_cold_high_supply``: ss, high R and C, 1.98 V, -40 C (supply and temperature of fast_cold)
     - 19.43
     - 2.247
     - -22
     - 20.46
     - 0.5643 (125 C, 1.98 V)
     - 509.6
     - 8.348
     - none
   * - ``ff_hot_low_supply``: ff, low R and C, 1.62 V, 125 C (supply and temperature of slow_hot)
     - 17.1
     - 3.522
     - -20.5
     - 17.12
     - 10.6 (125 C, 1.98 V)
     - 515.6
     - 8.252
     - none
   * - ``ff_hot_high_supply``: ff, low R and C, 1.98 V, 125 C
     - 17.63
     - 3.359
     - -20.18
     - 16.48
     - 10.6 (125 C, 1.98 V)
     - 515.6
     - 8.252
     - none
   * - ``ss_low_passives``: ss, low R and C, 1.62 V, 125 C (supply and temperature of slow_hot)
     - 17.71
     - 3.513
     - -18.15
     - 24.94
     - 0.5643 (125 C, 1.98 V)
     - 584.6
     - 7.277
     - ``lsh_tuning`` 14.7409 % (at most 5)
   * - ``ff_high_passives``: ff, high R and C, 1.98 V, -40 C (supply and temperature of fast_cold)
     - 19.7
     - 2.134
     - -22.1
     - 14.77
     - 10.6 (125 C, 1.98 V)
     - 449.3
     - 9.469
     - ``lsh_tuning`` 11.8135 % (at most 5)

Every binding row is met at every crossing. The lowest gain is 17.1 dB, ff at 125 C and
1.62 V, and the highest noise figure is 3.52 dB, ff at 125 C and 1.62 V. Against the first run
the gain and noise figure moved by at most 0.04 dB, and S11 by at most 0.6 dB.

The only miss is ``lsh_tuning``, a tt row, at the two crossings of passives against
transistors: 14.7 % with ss and low passives and 11.8 % with ff and high passives, against
5 % (13.9 % and 11.0 % before the pad junction). The unpowered clamp moves with process and
temperature while the coil does not (510 fF at ss and -40 C, 585 fF at ss and 125 C), and the
capacitor corner moves it by under 2 %. The sign-off corners spread further, from 444 fF at
fast_cold to 593 fF at slow_hot, so no fixed coil can meet 5 % across the range. The match
holds at both crossings (S11 of -18.2 and -22.1 dB), so the coil stays tuned to the nominal
junction and the row stays at tt. A trimmable shunt element would be the only fix, and none is
planned.

Model compression at RF
-----------------------

The first model took the stage's compression from DC sweeps of ``lna_die``: a gate sweep
through Ls fitted with a1 to a5, and a drain sweep at each gate step for the cascode's headroom.
Its P1dB at tt was -7.15 dBm (model) against -8.11 dBm from the transistors (extracted), an
error of 0.96 dB, in ``signoff run signoff/lna.toml`` at the commit that added the model, and at
every step it compressed about 30 % less than the transistors. A copy of the seven-step transient
with the inner nodes saved showed where. The DC shifts within a step stay under 2.6 mV, the
mixer input and M2 stay linear within 0.05 dB, and the model's input network reproduces the
measured gate swing within 4 % once it is given the measured compression. M1's own current over
its gate swing falls by 3.02 dB from the first step to the last, where the quasi-static model
gives 1.78 dB. The extraction holds 62 fF from the drain to the cascode node and 61 fF from the
source to it, so at 2.44 GHz the cascode node swings 1.12 times vgs in near antiphase, and M1
reaches triode on the gate peaks. No DC sweep can see that.

The model now drives a second instance of the die at 2.44 GHz, with its gate stepped in
amplitude and its drain in the load that ``lna_top`` places (Ld, the tank of ``lna_passives``,
the wire load and the mixer input), and takes the stage's compression from the drain swing over
the gate-source swing at each step. The second-harmonic fold uses the describing functions of
the swept DC curve in place of the small-signal a2. The attempts at tt, each a ``signoff sim`` of
the ``model`` bench on a scratch copy of the model, model figures against the extracted
transistors' -8.11 dBm:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model P1dB at the steps
     - Error
   * - DC sweeps with the headroom table (first model)
     - -7.15 dBm
     - 0.96 dB
   * - f0 drive of the die, small-signal a2 in the fold
     - -8.41 dBm
     - 0.30 dB
   * - f0 drive and the swept curve's fold
     - -8.02 dBm
     - 0.09 dB

The two-tone IIP3 still comes from a1 and a3 of the DC gate sweep, referred to the source
through the small-signal input network, so it leaves out the mechanism above. At tt it lies
11.6 dB above the model's P1dB (3.26 against -8.37 dBm, model, ``signoff run
signoff/lna.toml`` at fc483d4), where a pure cubic gives 9.6 dB, so it is likely optimistic by
about 2 dB. The row is a stretch row with over 7 dB of margin at its worst corner.

Simulator traps in the model bench
----------------------------------

Three ngspice traps were met while writing the model's block simulations. ``ac lin 2 f1 f2``
returns a single point, so the admittances are taken with ``ac lin 3`` from f0 to 3 f0. A
two-source ``dc`` sweep of the powered die restarts from the far end of the inner sweep at every
outer step and stalled at fast_cold for over 100 s. The first model stepped the outer source
with ``alter`` in a loop instead, and the present one needs no two-source sweep. The operating point of the unpowered pad at +-0.5 V stalled at slow_hot, so
the clamp's C(V) is fitted from -0.3 to +0.3 V.

Layout split into one file a block
----------------------------------

The layout script was split to mirror ``cells/``: ``layout/devices.py`` holds the kit-device
drawings that the blocks share, ``lna_core.py``, ``esd_scr.py``, ``lna_bias.py`` and
``rail_clamp.py`` each draw one block, ``scratch.py`` draws the scratch cell, and
``lna_die.py`` places and wires the blocks and writes the GDS files. Only code moved. KLayout's
XOR of every layer of the five GDS files that ``signoff/core.toml`` reads (``lna_die`` and its
four blocks) and of the scratch cell, written before and after the split, found no differing
polygon and no differing label, and each file holds the same cells (run once by hand with
KLayout's Python module on ``build/gds`` of 0263042 and of the split). The planted
``replica_drain_via`` fault was regenerated against ``layout/lna_core.py``, which now holds the
via stack it removes, and LVS of ``lna_die`` reports it again (``signoff run
signoff/core.toml``).

Step in the noise curve near 2.11 GHz
-------------------------------------

The ``noise`` curve steps down by about 0.01 dB between 2.11 and 2.12 GHz at every corner. No
element causes it. The die's pad, gate and source admittances, each passive and each coil are
smooth through that band when measured alone or in the circuit, and the voltage gain of
``ac`` has the same step. The cause is numerical. The kit gives the SCR's junctions a series
resistance of picohms (600e-12 and 981e-12 ohm um2 over the junction's area), so each junction
adds an internal node joined by about 1e12 S, and the matrix is ill-conditioned. Between 2.115
and 2.12 GHz the sparse solver changes its pivot order, and the solution moves by about 0.5 %.
Inserting a zero-volt source at the die's pins moves it too, by 0.2 %.

With the same junctions at ``rs = 0``, which keeps their physics and drops the internal node,
the curve has no step (its largest second difference falls from 0.0133 to 0.0004 dB), and the
noise figure at 2.44 GHz is 2.675 dB against 2.685 dB (runs: copies of the ``noise`` deck at tt
on the extraction, with and without ``altermod`` of the junctions' ``rs``, outside the
sign-off). So the small-signal benches carry a numerical error of about 0.01 dB in the noise
figure at the carrier and up to 0.02 dB over the band. The ``hbm`` and ``function`` benches,
which set the series resistance to the kit's figures read as ohm um2, are not affected.

Two-tone intercept on the transistors
-------------------------------------

The first version of ``lna.twotone`` accepted a run with one tone and printed an IIP3 of
-71 dBm, because a missing tone still projects to a small line that is not zero. It now
requires both tones within 20 dB of each other and each third-order product above a floor of
-90 dBc under its tone. The deck's own floor, from a run with the second tone off, is -103 dBc
at 2.43 GHz and -93 dBc at 2.46 GHz, 38 to 47 dB under the products (``signoff sim
signoff/lna.toml twotone --corner tt --at second=0``, extracted). ``signoff sim --at`` sets only
a parameter that the deck writes in braces, so the tone switch appears as ``{second}`` in the
source's expression.

At tt the transistors' IIP3 is 2.79 dBm (2.66 dBm from the lower product, 2.91 dBm from the
upper), and the model's is 3.26 dBm, 0.48 dB higher (``signoff sim signoff/lna.toml BENCH
--corner tt --samples 0`` for ``twotone`` and for ``model``, extracted and model). With the
redrawn clamp the CI run at 359c60f gives 2.96 dBm on the transistors against 3.28 dBm on the
model.

Bench SCR with the kit's emitter junctions
------------------------------------------

The bench's regenerative path gave both transistors is = 1e-14 A and n = 1, so the PNP's emitter
conducted about 45 times the kit anode's current at 0.7 V and stood in parallel with it as a second
anode. Each emitter now takes is and n from the kit junction that it shares: the PNP from the P+ anode
(``diode_pd2nw_05v5``, 537.6 um2 and 361.6 um, is = 3.02e-13 A, n = 1.3632), the NPN from the N+
strips on ``vss`` (``diode_pw2nd_05v5`` figures over the drawn 67.2 um2 and 339.2 um, is = 3.88e-13 A,
n = 1.2928). ngspice scales a BJT's is with eg and xti but without the 1/n that its diode model applies,
so the models carry the kit's eg and xti over n, with the kit's tref of 30 C. A diode and a PNP with these
values gave the same current at -40, 30 and 125 C within 0.1 % (scratch deck, model). Note that the PNP's
emitter still adds is (1 + 1/bf) beside the kit junction, because the kit junction already holds the
anode's whole current.

The positive modes rose by 0.3 to 0.6 V at the 2 ns rise, and the negative modes did not move. Pad and
gate peaks before and after (runs: ``signoff sim signoff/lna.toml hbm`` at each corner on a copy of the
project with the old model, then ``make hbm``, extracted):

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - 2 ns pad (V)
     - 2 ns gate (V)
     - 10 ns pad (V)
     - 10 ns gate (V)
   * - tt, PS
     - 6.24 / 6.63
     - 5.60 / 6.02
     - 2.34 / 2.50
     - 2.12 / 2.27
   * - tt, NS
     - 9.36 / 9.36
     - 8.67 / 8.67
     - 2.06 / 2.06
     - 1.89 / 1.89
   * - tt, PD
     - 8.37 / 8.80
     - 5.60 / 5.96
     - 3.94 / 4.11
     - 2.10 / 2.26
   * - tt, ND
     - 10.78 / 10.78
     - 8.65 / 8.65
     - 4.55 / 4.55
     - 1.88 / 1.88
   * - slow_hot, PS
     - 5.97 / 6.53
     - 5.50 / 6.09
     - 2.36 / 2.72
     - 2.19 / 2.52
   * - slow_hot, NS
     - 9.43 / 9.43
     - 8.86 / 8.86
     - 2.06 / 2.06
     - 1.90 / 1.90
   * - slow_hot, PD
     - 8.39 / 9.00
     - 5.45 / 6.05
     - 4.16 / 4.38
     - 2.17 / 2.51
   * - slow_hot, ND
     - 10.93 / 10.93
     - 8.83 / 8.83
     - 4.78 / 4.78
     - 1.91 / 1.91
   * - slow_cold, PS
     - 6.52 / 6.81
     - 6.06 / 6.28
     - 2.32 / 2.35
     - 2.10 / 2.13
   * - slow_cold, NS
     - 9.43 / 9.43
     - 8.85 / 8.85
     - 2.07 / 2.07
     - 1.91 / 1.91
   * - slow_cold, PD
     - 8.57 / 8.88
     - 6.08 / 6.29
     - 3.95 / 3.99
     - 2.09 / 2.12
   * - slow_cold, ND
     - 10.90 / 10.90
     - 8.82 / 8.82
     - 4.64 / 4.64
     - 1.91 / 1.91
   * - fast_cold, PS
     - 6.41 / 6.68
     - 5.84 / 6.04
     - 2.38 / 2.39
     - 2.12 / 2.13
   * - fast_cold, NS
     - 9.27 / 9.27
     - 8.47 / 8.47
     - 2.06 / 2.06
     - 1.87 / 1.87
   * - fast_cold, PD
     - 8.35 / (stalled)
     - 5.85 / (stalled)
     - 3.95 / (not run)
     - 2.11 / (not run)
   * - fast_cold, ND
     - 10.64 / (not run)
     - 8.43 / (not run)
     - 4.22 / (not run)
     - 1.85 / (not run)

With the new model the PD discharge at fast_cold stalls with gear integration and did not finish in
over 20 minutes, so the fast_cold figures of PD and ND are missing. The same copy limited to PD
finishes with trapezoidal integration (pad 7.29 V and gate 5.14 V at the 2 ns rise, with the wider
trigger string below), and tighter ``reltol`` (1e-3) did not help. The bench now uses trapezoidal
integration, with which every mode completes at all four corners in about 6 s, and whose peaks with the
wider string agree with gear's within 0.05 V at tt, slow_hot and slow_cold (runs: ``signoff sim
signoff/lna.toml hbm`` at each corner on a copy with ``method=trap``, extracted). The fast_cold figures of
the new model are those of the wider string below.

Wider trigger string
--------------------

Until the SCR latches, a positive discharge runs through the trigger string, so its series resistance
sets the 2 ns peak. On a copy of the extraction with the three junctions scaled at tt, twice their area
gave PS 5.61 V and PD 7.83 V at the pad, four times gave 4.97 V and 7.28 V. The string is now drawn as
three junctions of 80 um by 6 um (480 um2 each) in the same place under the well capacitor, and the
cell keeps its size. The first attempt at a wider string (168 um) stopped the small-signal operating
points at fast_cold, and with this string they converge at every corner. The ``power`` transient at
slow_cold stalled instead, still running after 7 minutes where it took 25 s with the first string. It
now corrects the kit junctions' series resistance and sidewall capacitance as ``function`` and ``hbm``
do, and finishes at all four corners with the same power as before (7.56 mW at slow_cold, runs:
``signoff sim signoff/lna.toml power`` at each corner, extracted). The ``p1db`` bench is undecided at
fast_cold (the gain falls 0.95 dB by the last step) with the first string too, and its row is at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - PS pad / gate, 2 ns (V)
     - PD pad / gate, 2 ns (V)
   * - tt
     - 5.01 / 4.90
     - 7.31 / 4.85
   * - slow_hot
     - 4.59 / 4.44
     - 7.18 / 4.40
   * - slow_cold
     - 5.27 / 5.29
     - 7.42 / 5.30
   * - fast_cold
     - 5.22 / 5.13
     - stalled (7.29 / 5.14 with trapezoidal integration)

The figures are from ``signoff sim signoff/lna.toml hbm`` on the extraction with the wider string.
The pad capacitance moved from 460.7 to 461.4 fF at tt, so the shunt coil stays at 9.25 nH
(``lsh_tuning`` 0.32 %). PD still peaks near 7.2 V at the pad, because its current also crosses the
rail clamp.

Negative discharges at the 2 ns rise
------------------------------------

A junction from ``vss`` to the pad takes NS and the pad side of ND beside the shunt coil. Three were
tried at tt on copies of ``lna_top`` with the junction at the top level (extracted core, new bench
SCR), each about 50 fF at 0 V from the kit's junction capacitance:

.. list-table::
   :header-rows: 1

   * - Attempt
     - NS pad / gate (V)
     - ND pad / gate (V)
   * - ``diode_pw2nd_05v5`` of 36 um2 with 981 ohm um2 (27 ohm)
     - 7.19 / 6.48
     - 8.78 / 6.47
   * - ``diode_pw2nd_11v0`` of 55 um2 with 981 ohm um2 (17.8 ohm)
     - 6.31 / 5.69
     - 7.95 / 5.68
   * - the kit's RF ESD cell (``diode_pw2nd_05v5_esd_v5`` in the simulated kit, 11 V junction, 1.11 ohm), area 34
     - 1.81 / 1.64
     - 4.11 / 1.63

Only the RF ESD cell reaches 5 V, and only because its model puts a fixed 1.11 ohm in front of a junction
of any area. It cannot be drawn here: Magic's sky130A tech file lists ``esd_rf_diode_pw2nd_11v0`` among
the devices that it does not extract, the kit on this machine holds no layout for it, and the kit's
``esd_rf_diode_pw2nd_11v0_*`` subcircuits are not in the model files that ``signoff`` includes (the
equivalent there is ``diode_pw2nd_05v5_esd_v5``). A drawn 11 V N+ diode extracts as
``diode_pw2nd_11v0`` (model ``ndiode_h``), and the junction that was placed is described in "Drawn pad
junction" below.

SCR transit times
-----------------

With both transit times doubled (tf 2 ns for the PNP, 0.4 ns for the NPN) on a copy of the new model,
the 2 ns peaks with the 120 um2 trigger string rose in PS and PD and stayed in NS and ND (run:
``signoff sim signoff/lna.toml hbm`` at each corner on a copy of the project, extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - PS pad / gate (V)
     - NS pad / gate (V)
     - PD pad / gate (V)
     - ND pad / gate (V)
   * - tt
     - 7.02 / 6.51
     - 9.36 / 8.67
     - 9.24 / 6.47
     - 10.78 / 8.65
   * - slow_hot
     - 6.86 / 6.42
     - 9.43 / 8.86
     - 9.38 / 6.38
     - 10.93 / 8.83
   * - slow_cold
     - 7.26 / 6.65
     - 9.43 / 8.85
     - 9.37 / 6.64
     - 10.90 / 8.82
   * - fast_cold
     - 7.10 / 6.51
     - 9.27 / 8.47
     - stalled
     - not run

With the 480 um2 trigger string and the same doubled transit times, PS rose from 5.01 to 5.27 V at the
pad and PD from 7.31 to 7.63 V at tt, and at slow_cold PS from 5.27 to 5.51 V and PD from 7.42 to
7.78 V (gate 5.43 and 5.42 V). NS and ND did not move (runs: ``signoff sim signoff/lna.toml hbm`` at tt
and slow_cold on a copy of the project, extracted).

Overdrive bench
---------------

The first post-processing read the source 0.3 dB off in the windows beside the burst. The
burst's steep cycles are interpolated linearly across simulator steps of 12 to 20 ps into the
first and last grid points of a window, so the window before the burst now ends one cycle
early, and the source check after it starts one cycle late. Gear integration at a ``trtol`` of
1 took 110 s at fast_cold, and gear at its default ``trtol`` read the gain 0.8 dB low from its
own damping. Trapezoidal integration with steps of at most 20 ps runs in 44 to 54 s a corner and
reads the gain at tt within 0.14 dB of ``ac`` (18.998 against 19.133 dB, extracted). A scratch
deck that held ``nw`` at a DC voltage failed to converge until the kit junctions' picohm series
resistance was corrected as in the other transient benches.

The well's shift depends on the integration method. At tt it was 30.2 mV with gear at a
``trtol`` of 1, 35.6 mV with trapezoidal integration and 45.3 mV with gear at the default
``trtol`` (runs on the first bench SCR, extracted), so it is good to about 20 %.

Drawn pad junction
------------------

The pad junction is one ``diode_pw2nd_11v0`` of 7 um by 7 um (49 um2 and 28 um), N+ under the
medium-voltage marker (``hvi``) in the substrate, with the pad as its cathode and ``vss`` as its anode. It
sits under the pad pin of ``esd_scr`` between the second and third SCR anodes. Its P+ ring is on li only
and closes on the SCR's left tap column, so little ``vss`` metal faces the pad. The 11 V junction was
chosen over the 5 V one because it has 0.85 against 1.35 fF/um2 of bottom capacitance at the same
981 ohm um2, so it gives more area, and less series resistance, for the pad capacitance left.

Recognition was settled on the scratch cell first. Diffusion, ``nsdm`` and the diode marker under ``hvi``
(75/20), as the kit's Magic input rules make ``mvndiode``, are extracted as
``sky130_fd_pr__diode_pw2nd_11v0`` with the drawn area and perimeter, and netgen compares both against the
schematic (an area of 12 against 9 drawn fails, and a ``diode_pw2nd_05v5`` in the schematic fails as
another device). Both DRC decks pass with the marker 0.18 um around the N+ and every other diffusion
0.18 um outside it (runs: ``signoff extract`` and ``signoff run --only drc,lvs`` on a scratch analog
configuration). ``lna/junctions.py`` corrects the new junction's series resistance in the benches
as the kit's 981 ohm um2 (``rs_int`` of ``ndiode_h``), so the benches now correct 12 kit junctions.

Its size is set by the core's ``pad_capacitance`` row at slow_hot. The pad capacitance rose from 461.4
to 509.4 fF at tt and from 534 to 591.7 fF at slow_hot (508.9 fF at slow_cold and 443.7 fF at
fast_cold), 48 and 58 fF with the ring, which leaves 8 fF under the 600 fF row (runs: ``signoff sim
signoff/core.toml pad_cap`` at each corner, extracted). The shunt coil was retuned from 9.25 to
8.35 nH, and ``lsh_tuning`` reads 0.03 % (``esd_ac`` at tt). ``lna_top_noesd`` ties the die's pad to
``vss``, which shorts the junction, so the NF penalty still compares the same extraction with and
without the whole protection.

Peaks of the extracted core with the junction (runs: ``signoff sim signoff/lna.toml hbm`` at each
corner, extracted; fast_cold was run later, with the whole bench, see below):

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - 2 ns pad / gate (V)
     - 10 ns pad / gate (V)
   * - tt, PS
     - 4.87 / 4.77
     - 2.23 / 2.02
   * - tt, NS
     - 6.11 / 5.51
     - 1.68 / 1.51
   * - tt, PD
     - 7.16 / 4.75
     - 3.89 / 2.01
   * - tt, ND
     - 7.72 / 5.50
     - 3.94 / 1.51
   * - slow_hot, PS
     - 4.46 / 4.33
     - 2.44 / 2.25
   * - slow_hot, NS
     - 6.12 / 5.56
     - 1.67 / 1.53
   * - slow_hot, PD
     - 7.04 / 4.29
     - 4.19 / 2.24
   * - slow_hot, ND
     - 7.87 / 5.55
     - 4.08 / 1.52
   * - slow_cold, PS
     - 5.16 / 5.24
     - 2.12 / 1.91
   * - slow_cold, NS
     - 6.11 / 5.54
     - 1.68 / 1.53
   * - slow_cold, PD
     - 7.27 / 5.25
     - 3.80 / 1.90
   * - slow_cold, ND
     - 7.71 / 5.54
     - 4.05 / 1.52

At the 2 ns rise NS fell from 9.36 to 6.11 V at the pad at tt and ND from 10.78 to 7.72 V, and M1's
gate from 8.67 to 5.51 V in both. Neither reaches 5 V, because at 981 ohm um2 the junction has 20 ohm
of series resistance and a larger one does not fit under the pad capacitance row. PS and PD moved by
less than 0.2 V. The other rows kept their margins (runs: ``signoff sim signoff/lna.toml BENCH`` at each corner,
extracted): gain 18.14 dB at slow_hot, NF 3.61 dB at slow_hot, NF penalty 0.23 dB at slow_hot,
S11 -17.29 dB and K 15.59 at fast_cold, standby 10.57 uA, power 9.85 mW at fast_cold, ``function`` gain 17.47 dB at slow_hot, and
P1dB -8.05 dBm at tt.

Trigger string doubled again
----------------------------

With the pad junction in place, PS still peaked at 5.16 V on the pad and 5.24 V on the gate at
slow_cold. On copies of the extraction with the three trigger junctions scaled at slow_cold, 720 um2
gave PS 4.94 / 5.08 V (pad / gate) and 960 um2 gave 4.82 / 4.99 V (runs: ``signoff sim
signoff/lna.toml hbm --corner slow_cold`` on a copy, extracted). The string is now drawn as three
junctions of 80 um by 12 um, and ``esd_scr`` grows from 42.7 to 51.3 um in height, inside the height
of ``lna_die``. The small-signal operating points converge at fast_cold, where a wider string once
stopped them, and ``function`` completes there (gain 18.96 dB). At fast_cold PS is 4.82 / 4.86 V
and at slow_cold 4.83 / 4.99 V, and the pad capacitance is 592.8 fF at slow_hot (runs: ``signoff
sim`` of ``ac``, ``noise``, ``sparam``, ``standby``, ``power``, ``nf_penalty``, ``hbm`` and
``function`` at fast_cold and slow_cold, and of ``pad_cap`` at every corner, extracted).

Reverse diode between the rails
-------------------------------

In the PD discharge the current runs from the pad through the SCR into ``vss`` and then through the
rail clamp to ``vdd``, so the pad peaked at 7.31 V at the 2 ns rise at tt against 5.01 V in PS. A
``diode_pw2nd_05v5`` from ``vss`` (anode) to ``vdd`` (cathode) now takes that current in one forward drop.
It sits in ``rail_clamp`` as five N+ strips of 4.2 um by 95.2 um (1999.2 um2 and 994 um of edge), each
between P+ tap columns on ``vss``. The columns run down on met1 and met2 to the ``vss`` rail, the strips
up to the ``vdd`` rail, and the block grew from 56 to 87.2 um in width, so ``lna_die`` is now 354.2 um
by 124 um. Netgen merges parallel junctions and adds their areas and perimeters, so the schematic holds
one instance of the total, and a schematic area of 1500 um2 was reported as a mismatch (run:
``signoff extract signoff/core.toml rail_clamp``). ``lna_die`` is clean in both DRC decks and matches
in LVS (run: ``signoff run signoff/core.toml --only drc,lvs``). The extraction holds no resistance, so
the metal of the bank is not simulated. From the kit's sheet resistances the tap columns and strips add
roughly 0.5 ohm in series, against the junction's own 0.49 ohm.

The size was chosen on copies of the extraction with one junction added under the die, at tt (runs:
``signoff sim signoff/lna.toml hbm --corner tt``, extracted plus the added junction):

.. list-table::
   :header-rows: 1

   * - Area (um2)
     - PD pad, 2 ns (V)
     - ND pad, 10 ns (V)
   * - none
     - 7.31
     - 4.61
   * - 1000
     - 6.52
     - 4.76
   * - 2000
     - 6.17
     - 4.98
   * - 3000
     - 6.05
     - 5.06

PD cannot fall below PS plus one forward drop, and past 2000 um2 the gain flattens while the cost in
the ND 10 ns peak keeps growing. The 5 new junctions are found and corrected with the others
("correcting 16 kit junctions" at every corner). Peaks of the drawn diode at every corner, before and
after (runs: ``signoff sim signoff/lna.toml hbm`` at each corner on a copy of the project without the
diode, then on the project, extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - PD pad / gate, 2 ns (V)
     - PD pad / gate, 10 ns (V)
     - ND pad / gate, 10 ns (V)
   * - tt
     - 7.31 / 4.90 to 6.17 / 4.90
     - 4.09 / 2.27 to 3.37 / 2.26
     - 4.61 / 1.88 to 4.99 / 1.90
   * - slow_hot
     - 7.17 / 4.44 to 5.69 / 4.47
     - 4.39 / 2.45 to 3.41 / 2.46
     - 4.85 / 1.90 to 5.22 / 1.91
   * - slow_cold
     - 7.43 / 5.31 to 6.45 / 5.31
     - 3.97 / 2.14 to 3.26 / 2.10
     - 4.72 / 1.91 to 5.07 / 1.92
   * - fast_cold
     - 7.29 / 5.14 to 6.43 / 5.14
     - 3.97 / 2.14 to 3.30 / 2.11
     - 4.27 / 1.85 to 4.60 / 1.88

PS and NS do not move by more than 0.01 V, nor ND at the 2 ns rise by more than 0.04 V. The ND peak at
the 10 ns rise now passes 5 V at slow_hot and slow_cold. That peak comes in the first nanosecond, at
about 60 mA, before the clamp conducts. The clamp's driver runs from the rails, and the junction adds
about 2.7 pF between them, so ``vss`` falls more slowly, the clamp gate reaches 0.6 V about 0.1 ns later,
and the pad spike through the shunt coil grows from 4.85 to 5.22 V (run: the ``hbm`` bench limited to
ND at the 10 ns rise, slow_hot, with the rails and the clamp gate written out, on both copies). The
spike's size follows the 1 ns closing of the bench's source, so it is as much the tester's edge as the
circuit's.

Standby current rose from 10.57 to 10.60 uA at fast_cold (at 125 C and 1.98 V), and the small-signal
benches (``ac``, ``noise``, ``sparam``, ``nf_penalty``) gave the same figures at every corner to the
printed digits, because the junction sits between the rails, which are AC ground.

Discharge peaks of the drawn clamp
----------------------------------

With the pad junction, the trigger string of 960 um2 a junction and the reverse diode together,
the ND peak at the 10 ns rise falls back under 5 V at every corner (4.38 V at slow_hot), since the
pad junction takes the pad side of ND. Every peak, pad / gate in volts (run: ``signoff sim
signoff/lna.toml hbm --corner tt,slow_hot,slow_cold,fast_cold --samples 0``, extracted, 17 kit
junctions corrected):

.. list-table::
   :header-rows: 1

   * - Corner
     - PS 2 ns
     - NS 2 ns
     - PD 2 ns
     - ND 2 ns
     - PS 10 ns
     - NS 10 ns
     - PD 10 ns
     - ND 10 ns
   * - tt
     - 4.57 / 4.57
     - 6.11 / 5.53
     - 5.75 / 4.56
     - 7.72 / 5.52
     - 2.23 / 2.03
     - 1.68 / 1.52
     - 3.11 / 2.01
     - 4.20 / 1.52
   * - slow_hot
     - 4.04 / 4.00
     - 6.11 / 5.57
     - 5.16 / 4.00
     - 7.87 / 5.57
     - 2.44 / 2.27
     - 1.68 / 1.53
     - 3.21 / 2.26
     - 4.38 / 1.53
   * - slow_cold
     - 4.83 / 4.99
     - 6.11 / 5.56
     - 6.05 / 5.01
     - 7.70 / 5.56
     - 2.11 / 1.91
     - 1.68 / 1.53
     - 3.04 / 1.88
     - 4.25 / 1.53
   * - fast_cold
     - 4.82 / 4.86
     - 6.11 / 5.47
     - 6.03 / 4.84
     - 7.60 / 5.46
     - 2.14 / 1.91
     - 1.68 / 1.51
     - 3.07 / 1.89
     - 3.87 / 1.50

At the 10 ns rise every mode stays under 5 V, and at the 2 ns rise PS does. NS, PD and ND at the
2 ns rise stay above 5 V after three recorded attempts each:

- NS and ND: a ``diode_pw2nd_05v5`` of 36 um2 (NS 7.19 V at tt), a ``diode_pw2nd_11v0`` of 55 um2
  (6.31 V, drawn at 49 um2 as the pad junction, 6.11 V), and the kit's RF ESD cell (1.81 V, which
  Magic cannot extract). The pad capacitance row leaves 8 fF at slow_hot, so the drawn junction
  cannot grow, and the rest of the peak is Lsh dI/dt through the coil beside it.
- PD: the trigger string at four times its first area (7.31 V at tt, 7.27 V at slow_cold with the
  pad junction), at eight times (7.05 V at slow_cold), and the reverse diode between the rails
  (5.75 V at tt, 5.16 to 6.05 V over the corners). PD cannot fall
  below PS plus one forward drop of that diode.

M1's gate stays at or under 5.0 V wherever the pad is inside 5 V, so no secondary clamp is placed
at the gate. The gate passes 5 V only where the pad does (NS and ND, up to 5.57 V) and by 9 mV in
PD at slow_cold, where the pad is at 6.05 V.

Overdrive and the well
----------------------

A +10 dBm burst of 200 ns at 2.45 GHz leaves the gain within 0.5 dB of its value before the burst
from the first 20-cycle window after it, 8.2 ns, at every corner, and the bench NPN carries at most
0.38 nA (run: ``signoff sim signoff/lna.toml overdrive --corner tt,slow_hot,slow_cold,fast_cold
--samples 0``, extracted, with the clamp as drawn at 05fa0b5):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain before (dB)
     - Recovery (us)
     - Well 1 us after (mV)
     - NPN peak (mA)
     - Anode peak (mA)
     - M1 Vgs (V)
     - M1 Vds max (V)
     - Pad (V)
   * - tt
     - 18.98
     - 0.0082
     - 17.6
     - 2.0e-6
     - 16.9
     - -2.35 to 3.67
     - 1.12
     - -1.02 to 0.93
   * - slow_hot
     - 17.86
     - 0.0082
     - 310.2
     - 3.8e-4
     - 12.1
     - -2.17 to 3.55
     - 0.95
     - -0.98 to 0.80
   * - slow_cold
     - 18.73
     - 0.0082
     - 1.9
     - 8.9e-11
     - 12.5
     - -2.18 to 3.64
     - 0.89
     - -1.03 to 0.98
   * - fast_cold
     - 19.15
     - 0.0082
     - 1.0
     - 8.5e-11
     - 12.5
     - -2.62 to 3.72
     - 1.53
     - -1.05 to 1.00

The well is charged through the anode junction on every positive peak and discharged only by
junction leakage, which is largest at 125 C, so it holds most at slow_hot (327 mV at the end of
the burst, 310 mV a microsecond later). A long strong signal keeps charging the well until the
anode no longer conducts, so the well can approach the pad's positive peak, about 1 V. With the
well held at 1.0 V and at 1.5 V, S11 stays at or under -18.1 dB at every corner, against half-margin
bounds of -17.2 dB (tt), -17.1 dB (slow_hot), -15.7 dB (slow_cold) and -13.1 dB (fast_cold), and
the gain moves by at most 0.04 dB (run: a scratch deck that held ``nw`` at 0, 1.0 and 1.5 V through
1 H, with a gain copy and an S-parameter copy of ``lna_top``, at every corner on a copy of the
project, extracted). No bleed path from the well to ``vss`` is needed.

The largest RF input is set by M1's gate, not by the well or the clamp. The kit's documentation
(SkyWater SKY130 PDK, Device Details, 1.8V NMOS FET, "Operating Voltages where SPICE models are
valid") gives V_GS from 0 to 1.95 V for nfet_01v8. The burst swept at tt gave peak gate-source
voltages of 1.60, 1.85, 2.01 and 2.18 V at 0, +2, +3 and +4 dBm with the bench SCR on ``nw``, and
the same within 3 mV without it (runs: ``signoff sim signoff/lna.toml overdrive --corner tt
--samples 0 --at pburst=0,2,3,4`` and the same with ``--at scr=0``, extracted). The rating was
therefore set at +2 dBm; the note "RF input rating" gives why no level is rated now. The negative
gate swing at +2 dBm is -0.46 V, outside the documented range's lower end, and is left as the
model's validity rather than a stress limit.

Compression transient under the detuned-tank fault
--------------------------------------------------

Once the clamp held its pad junction and the wider trigger string, the planted ``tank_cap_tenth``
fault was no longer caught: the model bench's copy of the ``p1db`` transient stopped at 224 ns
with a time step of 1e-23 s, and a crash is not a catch (CI run at 0999e6a). The ``p1db`` bench
alone stopped the same way under the fault. It now corrects the clamp's kit junctions as
``function``, ``power`` and ``hbm`` do, and completes under the fault (P1dB -7.63 dBm at tt). The
model bench gives its copy of the deck the project root in place of ``$ROOT``, as ``signoff``
does for its own decks. Without the fault the transistors' P1dB at tt moved from -8.045 to
-8.052 dBm, and the model's error is 0.047 dB (runs: ``signoff sim signoff/lna.toml p1db model
--corner tt`` with and without the fault patched into a copy, extracted and model). Under the
fault the model's gain is 10.8 dB at tt and 9.8 dB at slow_hot.

SCR transit times on the drawn clamp
------------------------------------

The 2 ns discharges were run once more on the clamp as drawn at 05fa0b5 with both transit times of
the bench SCR doubled (tf 2 ns for the PNP, 0.4 ns for the NPN), on a copy of the model outside the
project (run: ``signoff sim signoff/lna.toml hbm --corner tt,slow_hot,slow_cold,fast_cold`` on a copy,
extracted). PS and PD rose by 0.13 to 0.22 V, and NS and ND did not move, since the SCR does not
carry them:

.. list-table::
   :header-rows: 1

   * - Corner
     - PS pad / gate (V)
     - PD pad / gate (V)
     - NS and ND
   * - tt
     - 4.72 / 4.68 (4.57 / 4.57)
     - 5.94 / 4.66 (5.75 / 4.56)
     - unchanged
   * - slow_hot
     - 4.17 / 4.08 (4.04 / 4.00)
     - 5.32 / 4.08 (5.16 / 4.00)
     - unchanged
   * - slow_cold
     - 4.99 / 5.06 (4.83 / 4.99)
     - 6.26 / 5.06 (6.05 / 5.01)
     - unchanged
   * - fast_cold
     - 4.97 / 4.90 (4.82 / 4.86)
     - 6.22 / 4.89 (6.03 / 4.84)
     - unchanged

The figures in brackets are those of the model's own transit times. With the doubled times PS at
slow_cold reaches 5.06 V at the gate, so the PS margin at the 2 ns rise rests on the bench SCR's
transit times, which are estimates.

Low-gain mechanism
------------------

With Lg fixed and the match kept, the voltage at the gate node is set by Lg's L-match, since the
gate branch must present the same admittance after Lg in either mode. A shunt at the gate alone
therefore cannot cut M1's swing. A sweep of an ideal model of the input network (Lg 7.8 nH, Cblk
5.1 pF, Ct 0.6 pF, Ls 0.67 nH, gm set so that gm Ls / Ct is 50 ohm) found no shunt conductance and
susceptance at the gate, with or without a lower gm, that held S11 under -12 dB while cutting the
gate-source swing by more than 1.7 dB. A resistance R in M1's source adds R (1 - j fT / f) to the
gate branch, so the gate-source swing falls by 4.9, 6.8, 9.0 and 10.7 dB at 20, 30, 45 and 60 ohm,
and a series R and C from the gate to vss then restores S11 under -29 dB in that model.

Series switches in the gate path were rejected. A gate-side switch sits at the 0.5 V gate bias
and needs about 600 um for 1.5 ohm, and its channel adds near 0.9 pF to a gate whose whole Ct is
0.6 pF. In M1's source the switch sits at 0 V, 400 um gives 1.6 ohm at tt (635 ohm um, kit nfet,
1.8 V gate), and its capacitance lands on a node that Ls holds at 10 ohm.

On the transistors the degeneration first failed. Rdeg carries M1's 4.5 mA, so M1's source rose
by 0.27 V at 60 ohm, while M1's drain stayed at vcas - Vgs2, about 0.44 V, and the source follows
the gate through the resistor. M1 then reached triode on every peak. At tt on the schematic
(``signoff sim`` of ``p1db`` at lowgain = 1 on scratch copies) the low-gain P1dB stayed between
-8.1 and -8.2 dBm for Rdeg from 40 to 60 ohm, against -9.0 dBm in the default mode. The same deck
with an ideal 1 uH DC path across Rdeg, and with vcas raised to 1.51 V instead, both gave about
-4.9 dBm at 40 ohm, so the cause was M1's drain headroom and not the average-current feedback of
the resistor. ``xmcasup`` now pulls vcas to vdd in low gain, where M2's drain at vdd leaves it
room. With vcas at vdd, the low-gain gain and P1dB at tt were:

.. list-table::
   :header-rows: 1

   * - Rdeg
     - Gain
     - P1dB, transistors
   * - 40 ohm
     - 10.8 dB
     - -3.7 dBm
   * - 50 ohm
     - 9.8 dB
     - -3.2 dBm
   * - 60 ohm
     - 8.8 dB
     - -2.9 dBm
   * - 75 ohm
     - 7.6 dB
     - -2.8 dBm

(schematic, tt, Csh 0.3 pF, Rsh 400 ohm; default-mode gain 18.8 dB)

Rdeg alone then stopped helping: at 60, 75 and 90 ohm the P1dB stayed near -2.6 to -2.9 dBm,
because at the 1 dB point M1's drain-source voltage still fell to 0.11 V while its gate-source
voltage peaked at 1.1 V. The gate shunt was made stronger instead, which takes gate swing from M1
by loading the gate node past the match and costs S11 margin. The attempts at tt (schematic,
``signoff sim`` of ``ac``, ``sparam`` and ``p1db`` at lowgain = 1 on scratch copies):

.. list-table::
   :header-rows: 1

   * - Rdeg, Csh, Rsh
     - Gain step
     - P1dB, transistors
     - S11
   * - 60 ohm, 0.3 pF, 400 ohm
     - 9.9 dB
     - -2.6 dBm
     - -18.2 dB
   * - 75 ohm, 0.3 pF, 400 ohm
     - 11.2 dB
     - -2.6 dBm
     - -16.9 dB
   * - 90 ohm, 0.3 pF, 400 ohm
     - 12.3 dB
     - -2.9 dBm
     - -16.0 dB
   * - 75 ohm, 0.5 pF, 250 ohm
     - 12.8 dB
     - -1.2 dBm
     - -21.0 dB
   * - 75 ohm, 0.8 pF, 250 ohm
     - 13.0 dB
     - -0.8 dBm
     - -17.7 dB
   * - 75 ohm, 0.5 pF, 150 ohm
     - 13.9 dB
     - +0.1 dBm
     - -14.4 dB

The mode keeps 75 ohm, 0.5 pF and 200 ohm. The ideal-network sweep above, where a shunt alone
could not cut the swing, held S11 under -12 dB; the stronger shunt spends S11 margin down to the
row's -9 dB instead, which the sweep did not allow. A pfet from M1's drain to the output in low gain, to
steer current, was rejected: its 117 ohm left M2 nearly off and the gain fell to 0.9 dB.

The switch costs the default mode gain. Its 1.6 ohm in M1's source took 0.6 dB at tt and 0.8 dB
at slow_hot on the schematic, and Ls was first lowered from 0.67 to 0.55 nH to return it, where a
retune of Lg from 7.2 to 8.4 nH did not. On the extraction Lg and Ls moved again, to 6.9 and
0.4 nH (see "Low-power noise figure on the drawn core"). The cost to the default mode's compression could not be held to 0.3 dB. At tt
on the schematic, P1dB fell from -8.24 dBm before the modes to -9.52 dBm (``p1db``, default mode).
With Ls back at 0.67 nH, shorting the switch returned 0.42 dB of P1dB and 0.82 dB of gain, and
removing the gate shunt as well changed neither by more than 0.05 dB. A switch of 800 or 1200 um
returned P1dB to -8.72 and -8.34 dBm, but its own capacitance on M1's source then took the gain to
18.66 and 18.51 dB, against 19.38 dB before. These are the three recorded attempts on the schematic. The final figures on the extraction are
in "Default-mode budget".

Low-power share
---------------

In low power ``lowpower`` switches the second reference finger (``xm1r2`` under ``xm2r2``) into the
mirror, so the 100 uA reference splits over two fingers and M1 runs at half its current. The share was
chosen from two bounds. Power must stay under the 5.0 mW row at the worst of the 20 mismatch samples,
and Re(Zin) = gm Ls / Ct must hold the match at slow_hot, where gm is lowest.

The mirror's spread sets the first bound. In the default mode supply power is 8.47 mW at tt and spans
7.33 to 9.24 mW over the 20 samples, so the worst sample is 9.1 % above nominal (run: ``signoff sim
signoff/lna.toml power --corner tt --samples 20``, folder ``/tmp/lowpower_power_mc_default``,
schematic). With the second finger on, power is 4.40 mW at tt and spans 4.02 to 4.85 mW, the worst
sample 10.2 % above nominal (same bench with ``--at lowpower=1``, folder ``/tmp/lowpower_power_mc``,
schematic). Two fingers add their own mismatch to M1's, so the relative spread does not shrink with
the current. The reference's own 0.18 mW does not scale, and M1's share of the rest is 0.51 of the
default mode's. Half the current leaves 0.15 mW to the row, and any smaller cut fails it.

The match sets the second bound. The table gives M1's gm and Cgs + Cex at the operating point, with
gm Ls / Ct for the 0.67 nH of Ls, and the real part of the input impedance at the pad at 2.44 GHz
(run: a scratch copy of the ac deck at tt and slow_hot, folder ``/tmp/lowpower_zin``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - gm (mS)
     - Ct (fF)
     - gm Ls / Ct (ohm)
     - Re(Zin) at the pad (ohm)
   * - tt, default
     - 50.9
     - 387
     - 88.1
     - 53.2
   * - tt, low power
     - 32.5
     - 379
     - 57.4
     - 43.7
   * - slow_hot, default
     - 43.4
     - 415
     - 70.1
     - 48.1
   * - slow_hot, low power
     - 28.1
     - 406
     - 46.3
     - 41.1

At half the current gm falls to 0.65 of its default value, not to 0.5, because M1 moves towards weak
inversion. The match keeps 41 ohm at slow_hot. A smaller share was not simulated, since gm Ls / Ct
at slow_hot is already under the source's 50 ohm at half the current.

The low-power rows all hold on the schematic at every corner (runs: ``signoff sim`` of ``ac``,
``noise`` and ``sparam`` with ``--at lowpower=1`` at the four corners, folders
``/tmp/lowpower_small_corners`` and ``/tmp/lowpower_small_corners2``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
     - Worst S11 (dB)
     - Least K
   * - tt
     - 16.55
     - 3.14
     - -20.8
     - 31.3
   * - slow_hot
     - 15.49
     - 4.29
     - -18.7
     - 42.2
   * - slow_cold
     - 16.84
     - 2.66
     - -21.1
     - 36.3
   * - fast_cold
     - 16.91
     - 2.29
     - -18.6
     - 26.0

The narrowest margin is the noise figure at slow_hot, 0.21 dB under its 4.5 dB limit, and next the
power over mismatch. These runs predate the drawn core and the retune of Lg and Ls, and on the
extraction the noise figure at slow_hot rose past the limit (see "Low-power noise figure on the
drawn core").

Standby in every mode
---------------------

The standby bench holds four copies of the IP in one transient, one for each combination of
``lowgain`` and ``lowpower``, each with its own supplies and with ``en`` low. A mode pin driven high
feeds the IP as ``vdd`` does, so its source's current is counted with the supply current. The
largest is 11.37 uA at fast_cold, and the four combinations differ by under 1 nA at every corner,
because the pull-downs and the nand gates are all gated by ``en`` (run: ``signoff sim
signoff/lna.toml standby`` at the four corners, folder ``/tmp/lowpower_standby_corners``, schematic).
The first draft of this bench failed its own freshness check, because a mode pin's source carries a
few picoamperes of either sign in standby and the sentinel that marks a failed measure was 0 A. The
sentinel is now 10 A.

Low-power noise figure on the drawn core
----------------------------------------

On the first extraction of the drawn modes, with Ls at 0.55 nH and Lg at 7.8 nH, the low-power
noise figure at slow_hot was 4.68 dB, over its 4.5 dB row, and the default mode's was 3.97 dB
against 3.61 dB before the modes (``signoff sim`` of ``noise`` at slow_hot on the extraction). The
switch in M1's source is most of the cost. On the schematic at slow_hot, shorting it took the
default mode from 3.64 to 3.43 dB and the low-power mode from 4.23 to 3.99 dB. A low-Vt switch gave
3.63 dB, and switches of 600 and 800 um gave 3.61 and 3.62 dB, since their own capacitance on M1's
source takes back what their lower resistance returns. The drawing adds the rest: the extraction
holds 63 fF on the gate against 33 fF before (the shunt's capacitor and its feed), 136 fF on pin
``s`` against 80 fF (the wide bus under the switch) and 199 fF on M1's own source ``sm``. Halving
Rbias moved the noise figure by under 0.02 dB on the extraction (4.67 dB at 36 kohm).

Lg and Ls were then swept on the extraction at slow_hot (``noise``, ``ac`` and ``sparam`` on
scratch copies):

.. list-table::
   :header-rows: 1

   * - Ls, Lg
     - NF, default
     - S11, default
     - NF, low power
     - S11, low power
   * - 0.55 nH, 7.8 nH
     - 3.97 dB
     - -17.2 dB
     - 4.68 dB
     - -13.4 dB
   * - 0.55 nH, 7.2 nH
     - 3.85 dB
     - -17.0 dB
     - 4.55 dB
     - -14.1 dB
   * - 0.45 nH, 7.2 nH
     - 3.81 dB
     - -14.6 dB
     - 4.51 dB
     - -12.3 dB
   * - 0.4 nH, 7.2 nH
     - 3.79 dB
     - -13.4 dB
     - 4.49 dB
     - -11.5 dB
   * - 0.4 nH, 6.9 nH
     - 3.77 dB
     - -12.4 dB
     - 4.46 dB
     - -10.9 dB
   * - 0.4 nH, 6.6 nH
     - 3.74 dB
     - -11.4 dB
     - 4.44 dB
     - -10.1 dB

A lower Lg loses less in the coil, and a lower Ls raises the gain, while both move the S11 minimum
above the band. The IP takes 0.4 and 6.9 nH, which puts the S11 minimum at 2.6 GHz at tt and keeps
S11 under -12 dB in the default mode and under -10.8 dB in low power across the band. The default
mode's S11 margin is spent for it (see "Default-mode budget"). ``lna_top_noesd`` follows with Lg at
6.55 nH, interpolated from runs at 6.7, 6.8 and 6.9 nH whose S11 minima at tt lay at 2.570, 2.550
and 2.535 GHz.

Mode settling
-------------

Both modes step vbias, by about +0.29 V into low gain and -0.06 V into low power, and M1's gate
follows only through Rbias against the DC block and the gate, a time constant near 200 ns at
36 kohm. On the schematic the low-power rising edge at slow_hot then took 615 ns to settle within
0.5 dB, and the low-gain falling edge 492 ns at tt (``modestep``, four corners). Rbias was halved
to 18 kohm, which brought every edge under 280 ns at every corner on the schematic.

The first mode-change bench ran with gear integration, as ``function`` does, and took about 56 s
for each 0.9 us of tone, so a 3.5 us run passed its 2-minute limit. Trapezoidal integration with a
40 ps step is five times faster, and its gain reads 0.08 to 0.26 dB below gear's by the same amount
before and after each edge. The settled gain of each mode comes from a hold run after the step
run. Those runs change their drivers with ``alter`` in place, because ``alterparam`` and ``reset``
reload the kit junctions at their picohm series resistance and undo the bench's correction.

Gain-step rerun
---------------

The ac deck reruns its own ac analysis in low gain and prints the difference. Its first draft
compared against ``vdd_v``, a vector of the operating-point plot, which is gone once the ac plot is
current, so the comparison failed. The deck now keeps the mode and the default-mode gain in
``set`` variables.

Drawing the modes
-----------------

The mode logic in ``lna_bias`` first failed DRC twice. The nfet ring's tie stack overlapped the
first pull-down's ``vss`` riser, so their via2 cuts merged (via2.1a_b), and the tie moved 1.5 um to
the left. A 0.42 um wide device leaves its via1 short of met2 enclosure (m2.4 and m2.5), so each
column now has a met2 patch the width of the device.

In ``lna_core`` the 10 um switch fingers under M1 sat 15.3 um from the ring's bottom tap, which
breaks Magic's latch-up rule LU.2, and tap strips in the row's gaps fixed it. Widening pin ``s``
past 3 um brought in the wide-met3 spacing of 0.4 um (m3.3cd, met3.3d), and the bus edge moved from
4.3 to 4.45 um. A 5.73 um ``res_high_po`` is extracted under its own name with the drawn body as its
length and matches the schematic's generic name, so every new resistor is one straight segment at
its schematic length, with one contact head at each end as its model has. Every recognition was
settled on the scratch cell first.

The core's middle group of M1 was at first contacted at its top gate bar only, because the
reference fingers' bottom gate bars blocked the met1 link beneath it, and the first reference
finger's source drop on met2 and the vbias riser on met3 blocked the layers above. A hand estimate
put that about 1 ohm above the 6.6 ohm of gate resistance that ``lna_top`` carries. A met4 jumper
of 2.76 um, with a met1-to-met4 stack in each gap, now joins the middle group's bottom bar to the
first group's, so all 45 fingers are contacted at both ends as the estimate assumes. The jumper
carries about a sixth of the gate current, and at the kit's via and met4 resistances it adds about
0.1 ohm, which no netlist carries. It adds 2.5 fF on the gate in the extraction, and the low-power
noise figure at slow_hot rose by 0.011 dB for it (``noise`` at slow_hot before and after,
extracted).

In ``lna_die`` the gap between the core and the bias block grew from 3.6 to 6.6 um for the three
mode controls. Each runs on its own met4 lane, in the order ``lg``, ``lgb``, ``vbias2`` from the
core, so that no run towards the bias block crosses a later lane, and ``vcas`` takes the last lane
on met3.

Overdrive with the gate shunt
-----------------------------

After the modes the default mode's recovery from the +10 dBm burst rose from 8 ns to 115 ns at tt
(66 to 115 ns over the corners, still under the 1 us row). A copy of the overdrive bench at tt that
also wrote the gate and the shunt's switch node ``gs2`` (extracted, at ab083ef) showed why. The
shunt's switch is open in the default mode, so ``gs2`` follows the gate through the 0.5 pF
capacitor, and on the burst's negative peaks the switch's drain junction conducts (``gs2`` down to
-0.96 V). That charges ``gs2`` to +2.2 V, and the current into the gate lifts the gate's DC by
45 mV, from 0.836 V to 0.881 V, just after the burst. The gate then returns through Rbias, 0.848 V
at 600 ns and 0.837 V at 1 us, and the gain stays up to 1 dB high meanwhile. During the +10 dBm
burst ``gs2`` peaks at 4.8 V, beyond the open switch's rating. At +2 dBm, then taken as the RF
input rating, it stays between -0.77 and +1.61 V while M1's gate-source peak is 1.91 V, so the shunt
did not set that rating.

Default-mode budget
-------------------

The modes were to cost every row of the default mode at most 0.3 dB of its margin. Against the CI
run at 359c60f, before the modes, the CI run at 0c8206b gives, at each row's worst corner
(extracted, model where marked):

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
     - Margin change
   * - Gain
     - 18.14 dB (slow_hot)
     - 18.34 dB (slow_hot)
     - +0.20 dB
   * - Noise figure
     - 3.61 dB (slow_hot)
     - 3.78 dB (slow_hot)
     - -0.17 dB
   * - S11
     - -17.27 dB (fast_cold)
     - -12.46 dB (slow_hot)
     - -4.81 dB
   * - Rollett K
     - 15.59 (fast_cold)
     - 12.78 (fast_cold)
     - -2.81
   * - P1dB, transistors
     - -8.05 dBm (tt)
     - -9.86 dBm (tt)
     - -1.81 dB
   * - P1dB, model
     - -12.69 dBm (slow_cold)
     - -14.58 dBm (slow_cold)
     - -1.89 dB
   * - IIP3, transistors (stretch)
     - 2.96 dBm (tt)
     - 0.32 dBm (tt)
     - -2.64 dB
   * - Noise-figure cost of the protection (stretch)
     - 0.23 dB (slow_hot)
     - 0.25 dB (slow_hot)
     - -0.02 dB
   * - Supply power over mismatch
     - 9.2 mW (tt)
     - 9.21 mW (tt)
     - about 0

S11, the compression point and the intercept miss the budget, and K falls but stays above 12.
Each follows from the low-gain switch in M1's source. Its resistance and its capacitance on the
source cost about 0.2 dB of noise figure at slow_hot on the schematic, which a wider or low-Vt
switch does not return (see "Low-power noise figure on the drawn core"), and Lg and Ls were then
moved to 6.9 and 0.4 nH to hold the low-power noise figure under its row. That raises the gate's
Q, which spends S11 margin and raises M1's gate swing at a given input, so the input P1dB and
IIP3 fall by about as much as the gain rises. The attempts that kept the budget for one row broke
it for another. With Lg at 7.8 nH and Ls at 0.55 nH, S11 kept -17.2 dB at slow_hot, but the
low-power noise figure failed its row at 4.68 dB, and P1dB at tt fell by 1.2 dB (-9.25 dBm,
``p1db`` at tt on the extraction). Switches of 800 and 1200 um returned P1dB to within
0.4 dB on the schematic but took 0.7 to 0.9 dB of gain. A switch at the ground end of Ls, where its
capacitance would be shorted by its own resistance in the default mode, was considered and not
built: in low gain its capacitance, open, sits across Rdeg, and an estimate with 1 pF at 2.44 GHz
gives the degeneration a capacitive part that M1's feedback turns into a negative input
resistance. Every row still holds, by 3.5 dB for S11 and by over 10 dB for P1dB.

Whole-circuit bench past its time limit
---------------------------------------

The first whole sign-off with the modes drawn failed ``function`` at every corner, because ngspice
had not finished after the bench's 2 minutes. The mode logic and the gate shunt add nodes to a
4.7 us gear transient, and the bench alone took 2 min 30 s at tt (``signoff sim`` of ``function``
at tt on a scratch copy with a longer limit, extracted). The bench now has 4 minutes, as
``overdrive`` has, and its figures are unchanged in kind: 19.38 dB at tt and 17.77 dB at slow_hot in
the CI run at 0c8206b.

Bench SCR on the kit anode
--------------------------

The bench SCR's PNP emitter sat on the pad beside the kit's four anode fingers, so in ``hbm`` and
``overdrive`` the anode conducted twice the kit's current, and its ``rsub`` of 300 ohm let the NPN
turn on at about 2.3 mA of PNP collector current. The junction correction of the discharge,
overdrive and pulse benches now finds the anode fingers by model and size (134.4 um2 and 90.4 um,
four of them), sets their ``js`` and ``jsw`` to zero and keeps their capacitance, and the bench
stops when it finds another count. ``rsub`` is 13.1 ohm: each of the four 42 um emitter strips is
0.4 um wide and 0.3 um from its P-tap, so the P-well under its centre is 0.5 um long, and
4.4 kohm/sq times 0.5 um over 42 um is 52.4 ohm a finger. The far edge of the emitter would give
18.3 ohm. The lower figure is kept, because the NPN then needs about 53 mA of PNP collector current
to turn on, which delays the latch and raises the pad's peak.

Both changes raised the positive peaks, on the capacitance-only extraction with the 150 ns window
(``signoff sim`` of ``hbm`` before and after, pad / gate in V):

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - 2 ns rise, before
     - 2 ns rise, after
     - 10 ns rise, before
     - 10 ns rise, after
   * - tt, PS
     - 4.58 / 4.45
     - 4.95 / 4.66
     - 2.22 / 2.02
     - 2.23 / 2.02
   * - tt, PD
     - 5.78 / 4.41
     - 6.13 / 4.64
     - 3.11 / 1.98
     - 3.13 / 1.99
   * - slow_cold, PS
     - 4.83 / 4.88
     - 5.19 / 5.07
     - 2.10 / 1.93
     - 2.19 / 2.01
   * - slow_cold, PD
     - 6.08 / 4.84
     - 6.42 / 5.04
     - 3.06 / 1.88
     - 3.17 / 1.98

With the anode's saturation currents zeroed and ``rsub`` left at 300 ohm, PS and PD at tt and the
2 ns rise read 4.72 and 5.85 V, so about a third of the rise comes from the anode and the rest from
``rsub``. With the +10 dBm burst that ``overdrive`` then ran, its NPN carried 2.2e-7 mA at tt
instead of 3.5e-6 mA (``signoff sim`` of ``overdrive`` at tt, capacitance-only extraction).

Discharge window and the clamp's hold
-------------------------------------

The discharge runs ended at 150 ns, one time constant of the 100 pF and 1.5 kohm source, with
0.49 A still flowing. Run to 600 ns with the old clamp (``signoff sim`` of ``hbm`` at tt,
capacitance-only extraction), ND's pad jumped to -11.6 V at about 467 ns at tt, with the
rail at 11.6 V and M1's gate-drain at 8.1 V, and stayed there: the rail clamp's 0.385 us trigger RC
let the clamp's gate go with about 59 mA still flowing, and the rails rose to the reverse diode's
breakdown. The RC had been held short so that the whole-circuit bench's supply ramp of six time
constants fitted its run.

The clamp now holds for the whole discharge by a longer RC, not by a latch. A latch in this chain
would start with the sense node low at power-up, which is the state that turns the clamp on, so it
could hold the supply shorted after a fast ramp. Three more 25 um MIM squares, drawn over the
reverse diode with their bottom plates on the ``vss`` rail, give 6.33 pF and 0.96 us at tt
(1.26 us at slow_hot). The clamp's gate then falls gradually once the rail is under about 0.8 V.
Runs to 2 us at tt and fast_cold gave the same peaks as runs to 600 ns. The whole-circuit bench
ramps the supply over 8 us, 8.3 time constants at tt and 6.3 at slow_hot, and took 69 s at tt; its
gain and wake-up time moved by under 0.01 dB and 2 ns. Standby at fast_cold stayed at 11.35 uA.
These runs are ``signoff sim`` of ``hbm``, ``function`` and ``standby`` on the capacitance-only
extraction, before the drawn resistance.

``hbm`` now runs to 600 ns with steps of at most 50 ps, saves only the nodes that it measures, and
prints the rail (``vdd`` against ``vss``) and M1's gate-drain peak of every mode, in about 30 s a
corner. The source's peak current must lie within 1.20 to 1.47 A, the window at 2 kV
of the waveform specification table of ANSI/ESDA/JEDEC JS-001 (Human Body Model, component level).

Drawn resistance of the protection
----------------------------------

The rows simulate a capacitance-only extraction, so the resistance of the drawn discharge paths
was in no bench, and LVS passes a tap or a ring on bare diffusion or li whatever its resistance.
``make resistance`` now runs Magic's resistance extraction of ``esd_scr`` and ``rail_clamp`` from
``layout/resistance.toml`` into ``build/resistance/``, and ``lna/resistance.py`` reduces each net's
resistor network, by a Laplacian solve, to the resistance from every device terminal to the port
that it serves. A group of identical devices in parallel is reduced with its terminals joined.
On an inner net (the trigger string's ``t1`` and ``t2``) each terminal takes half of the
resistance to the net's other terminals. ``make extract`` writes each group's figures into the
merged netlist as plain resistors in series with every device of the two blocks
(``lna/series.py``), so every row, the noise rows too, sees the drawing's resistance.

Resistance as drawn and after the mend, in ohms, each device group with its terminals joined, in
the order of its nets (``make resistance``, tt). On an inner net a figure is half the resistance
between the two stages, so the string's series resistance is the sum of its figures.

.. list-table::
   :header-rows: 1

   * - Group
     - Nets
     - As drawn
     - Mended
   * - pad junction, ``pw2nd_11v0`` 7 um by 7 um
     - ``vss``, pad
     - 205.4, 0.51
     - 51.2, 0.51
   * - anode, four ``pd2nw`` fingers
     - pad, ``nw``
     - 0.35, 8.96
     - 0.35, 9.13
   * - trigger string, three stages
     - ``nw`` to ``vss``
     - 258.4 in series
     - 25.0 in series
   * - cathode strips, four ``pw2nd_05v5``
     - ``vss``, ``nw``
     - 50.5, 2.44
     - 46.8, 2.61
   * - well capacitors, three MIMs
     - ``nw``, ``vss``
     - 0.32, 0.002
     - 0.33, 0.002
   * - rail clamp, 96 nfet fingers
     - ``vdd``, gate, ``vss``, body
     - 1.29, 28.5, 0.30, 6.18
     - unchanged
   * - reverse diode, five strips
     - ``vss``, ``vdd``
     - 15.1, 0.47
     - unchanged

The pad junction's P+ ring was on li and met the SCR's tap column where the column was bare
diffusion, so its return ran through unsilicided P+. The ring is now on met1, 1.5 um on its top
and bottom sides, and the tap column is contacted over the ring's height, so both ends meet ``vss``
metal between the pad bars. Almost all of the 51 ohm that remains is the substrate under the
square junction (rings of 0.5 to 2 um gave 73.9 to 50.3 ohm). Each trigger junction was one
80 um by 12 um diode tapped along one edge, so the current crossed up to 12 um of N-well. Each
stage is now three fingers of 80 um by 4 um with N-taps on both long sides, chained by 3 um met2,
and the ``nw`` strap to the string is 3.7 um wide instead of 1 um. The reverse diode's 15 ohm is
the P-substrate between its N+ strips and their tap columns.

Discharge peaks at the 2 ns rise, pad / gate in V, with the drawing's resistance in the netlist and
the bench SCR of "Bench SCR on the kit anode" (``signoff sim`` of ``hbm`` at tt, extracted). The
landed drawing was rebuilt from 1e8e5dc in a scratch worktree for the first column.

.. list-table::
   :header-rows: 1

   * - Mode
     - As drawn
     - Mended
   * - PS
     - 10.01 / 9.10
     - 7.25 / 6.51
   * - NS
     - 8.49 / 7.36
     - 7.94 / 6.84
   * - PD
     - 13.19 / 9.11
     - 10.34 / 6.43
   * - ND
     - 10.37 / 7.38
     - 9.87 / 6.78

Every mode is still far above 5 V at the 2 ns rise. The CI run's figures at every corner are in the
datasheet.

Well operating point
--------------------

With the drawn resistors in the netlist, the unpowered ``esd_ac`` bench read 722 fF at tt and
700 fF at slow_hot instead of 513 fF and 596 fF, and the noise figure at slow_hot rose from 3.87 to
3.97 dB (``signoff sim`` of ``esd_ac`` and ``noise``, extracted). The operating point had put ``nw`` at -0.564 V with every other node at 0 V. The well
reaches the rest of the circuit through junctions only, and the kit writes their series resistance
in picohms, so its DC solution is ill-conditioned, and the added series nodes moved ngspice to a
false solution. A ``.nodeset`` of 0 V, or 10 kohm to ``vss`` added by hand, restored 513.6 fF;
100 kohm and 1 Mohm did not. ``esd_scr`` now has a ``res_high_po`` bleed of 7.4 kohm (6.4 to
8.6 kohm over the corners) from ``nw`` to ``vss``, drawn beside the trigger ring away from the pad.
With it the operating point puts ``nw`` at 0 V, and ``esd_ac`` and ``noise`` give the same figures
as with the nodeset. It also drains the charge that an RF overdrive rectifies onto the well in
about 40 ns.

Noise cost of the anode's well side
-----------------------------------

With the operating point right, the drawn resistance raises the noise figure at slow_hot from 3.760
to 3.872 dB in the default mode and from 4.454 to 4.557 dB in low power, past the 4.5 dB row
(``noise`` at slow_hot, extracted). One group at a time, the anode's well side (9.1 ohm as a group,
in series with the anode's 0.43 pF) costs 0.099 dB, the pad junction 0.019 dB, the cathode strips
0.018 dB and the trigger string nothing, while the rail clamp's resistance returns 0.017 dB.
Magic places each anode's well terminal at the middle of its finger, so each finger carries about
27 ohm from there through 950 ohm/sq of N-well to the taps on both sides, and the taps are already
on both sides with dense contacts. The group's resistance falls about in proportion to the anode's
edge, and each micron of edge adds about 0.22 fF to the pad (0.0988 fF/um of sidewall and about
0.12 fF/um of coupling to the N-taps), against 4 fF left under the 600 fF pad row at slow_hot.
Three redraws were tried, each with the anode's 537.6 um2 kept (``make extract``, then ``pad_cap``
and ``noise`` at slow_hot, extracted):

.. list-table::
   :header-rows: 1

   * - Anode, pad junction
     - Anode well side
     - Pad at slow_hot
     - NF at slow_hot, default / low power
   * - four fingers of 3.2 um, 7 by 7 um (as landed)
     - 9.13 ohm
     - 593.6 fF
     - 3.872 / 4.557 dB
   * - eight fingers of 1.6 um, 7 by 3.2 um
     - 4.06 ohm
     - 645.5 fF, past the row
     - 3.828 / 4.519 dB, Lsh 11 % off
   * - five fingers of 2.56 um, 7 by 3.2 um
     - 6.74 ohm
     - 584.7 fF
     - 3.869 / 4.559 dB, NS and ND 0.3 V higher

Scratch extractions of seven more shapes (longer fingers, a 0.3 um tap gap, wider taps) gave
6.4 to 8.9 ohm at pad capacitances that were either past the row or no better. With the anode's
well-side resistors scaled to zero by hand in the five-finger run, the default noise figure at
slow_hot was still 3.775 dB, so the anode alone cannot meet the 3.8 dB budget with margin. The
landed shape is kept, and ``lowpower_nf`` stands in ``signoff/pending`` with its best figure,
4.557 dB. The levers left are less anode capacitance, which needs the discharge peaks rechecked,
and the low-power mode's own margin (its mirror spread and the low-gain switch in M1's source).

RF input rating
---------------

The absolute-maximum RF input had been read at tt alone, at +2 dBm with 40 mV of margin. No
document of the kit on this machine states an oxide or damage limit for nfet_01v8. Its
documentation gives only the range over which its models are valid (SkyWater SKY130 PDK, Device
Details, 1.8V NMOS FET, "Operating Voltages where SPICE models are valid"), 0 to 1.95 V for
V_DS and V_GS, and that range is used here as a conservative limit on M1's gate-source and
gate-drain voltages and on the low-gain shunt switch's drain-gate voltage. ``overdrive`` was run at
every corner with the burst at 0, +1, +2 and +3 dBm, with and without the bench SCR on ``nw``
(``signoff sim`` with ``--at pburst=0,1,2,3 --at scr=0,1``, on the capacitance-only extraction
before the drawn resistance). The two SCR cases agreed within 5 mV, and slow_cold set the limit
through M1's gate-source peak:

.. list-table::
   :header-rows: 1

   * - Burst
     - 0 dBm
     - +1 dBm
     - +2 dBm
     - +3 dBm
   * - M1's gate-source peak at slow_cold
     - 1.725 V
     - 1.844 V
     - 1.976 V
     - 2.126 V

So +2 dBm fails at slow_cold. The recovery and SCR rows run their burst at +1 dBm rather than
at +10 dBm, and three rows hold the three peaks under 1.95 V at every corner. A gate limiter was
not tried, because the noise figure at slow_hot already leaves no room in its budget. At +1 dBm
the gain is back within the first 20-cycle window, so the recovery row now checks little. In low gain the closed shunt switch holds its gate at ``vdd`` with its drain near ``vss``,
so at 1.98 V its drain-gate is past 1.95 V with no RF at all, as every switch with its gate at the
top of the supply range is. The rows run in the default mode, where the switch is open.

No RF input level is rated, although +1 dBm was rated at first. At +1 dBm the cascode M2's
drain-source peak exceeds 1.95 V at every corner, and its gate-drain peak exceeds it at tt and
fast_cold (a burst at the ``overdrive`` bench's conditions that saved M2's nodes, extracted,
outside CI). The tank swings ``rfout`` far above ``vdd`` while M2's gate and source stay near their
bias. The ``overdrive`` bench saves no node of M2, so its rows passed, and no row holds M2. The
criterion that set +1 dBm on M1 does not hold for the whole stage.

Pulse rating of the pad
-----------------------

No document on this machine holds the waveform table of ANSI/ESDA/JEDEC JS-002 for the small
verification module, so no charged-device network could be fitted. The ``cdm`` bench rates the pad
instead by the current of a 50 ohm line pulse between ``rfin`` and ``vss`` into the unpowered IP,
100 ps from 10 to 90 %, 1 ns wide at half amplitude, with the level given as the current that the
line drives into a short. It sweeps 14 levels from 20 mA to 8 A, evenly spaced in log, for each
polarity, and bisects six times between the last level that passes and the first that fails. A
level passes when the pad's peak against ``vss`` and M1's gate-source peak both stay within 5 V.

In the CI run at 54f04ed (extracted, with the drawn resistance) the rating is 0.20 to 0.22 A in
both polarities at every corner. In the negative polarity M1's gate reaches 5 V first, with the pad
near 4.5 V. In the positive polarity the pad and the gate reach 5 V at nearly the same current (at
tt 5.00 V on the pad and 4.97 V on the gate at 0.220 A). At a 100 ps edge the coils are open, the
pad's junctions take the whole current, and the gate rings through Lg, Cblk and Ct above the pad.
The rating is about ten times under the 2 A target. A pulse 5 ns wide at tt gave 0.214 A positive
and 0.211 A negative against 0.220 and 0.211 A at 1 ns (``signoff sim`` of ``cdm`` with
``--at width=5e-9``, extracted), so the edge sets the rating, not the pulse's energy. A secondary
clamp at M1's gate and a lower-resistance pad path would be the next steps, each against the pad
row and the noise budget.

The sweep first ran every level of the grid up to 8 A, and at fast_cold the 8 A positive pulse
stopped ngspice with a time step too small, so the bench failed although the crossing lay near
0.2 A. The sweep now climbs the grid for each polarity only until its first failing level.
