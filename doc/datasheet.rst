leanpad-lna datasheet
=====================

leanpad-lna is a single-ended 2.44 GHz low-noise amplifier on SKY130 for the Bluetooth Low
Energy receiver of an automotive body-control chip. It carries its own pad protection: a
diode-triggered SCR clamps the RF pad, and a shunt coil from the pad to ground resonates the
SCR's capacitance at 2.44 GHz and carries negative discharges. A cascode common-source stage
with inductive source degeneration drives an LC tank, which feeds the input pair of the
receiver's mixer. A current mirror biases the stage from a 100 uA reference, an enable pin
turns it off, and an RC-triggered NMOS clamps the supply.

Features
--------

- 19.7 dB voltage gain at 2.44 GHz into a mixer input pair, 2.8 dB noise figure at typical
- pad protection included, costing 0.28 dB of noise figure at typical with its drawn resistance
- input match better than -12 dB from 2.40 to 2.48 GHz at every corner, Rollett K of at least 12
  from 0.1 to 20 GHz
- input 1 dB compression at -9.8 dBm and two-tone IIP3 at +0.1 dBm at typical
- a low-gain mode 13 dB down with its input 1 dB compression at -1.6 dBm, and a low-power mode at
  half the current, 4.8 mW at the worst of 20 mismatch samples
- No RF input level is rated. At +1 dBm M1's peaks stay under 1.95 V at every corner, but the
  cascode M2's drain-source peak exceeds it.
- 8.5 mW from a 1.8 V supply, under 12 uA when disabled
- drawn core of 494 um by 124 um; the coils and the MIM and resistor passives are placed
  outside it

The figures of this datasheet come from ``signoff run signoff/lna.toml`` and ``signoff run
signoff/core.toml`` in CI at commit 54f04ed, the circuits, benches and model of this datasheet. The
features above are the extracted figures at tt from the table below.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - ``rfin``
     - no DC source; no RF input level is rated
     - the pad is held at ``vss`` through Lsh. The kit's documentation states no oxide limit for
       nfet_01v8, only the range over which its models are valid (SkyWater SKY130 PDK, Device
       Details, 1.8V NMOS FET, "Operating Voltages where SPICE models are valid"), 0 to 1.95 V,
       which is used as a conservative limit for M1's gate-source and gate-drain and for the
       low-gain shunt switch's drain-gate. At +2 dBm M1's gate-source peak reached 1.976 V at
       slow_cold (``overdrive`` at 0 to +3 dBm at every corner, capacitance-only extraction, outside
       CI). Rows ``overdrive_m1_gate_source``, ``overdrive_m1_gate_drain`` and
       ``overdrive_shunt_drain_gate`` run in the default mode (``lowgain`` and ``lowpower`` low) and
       hold those three peaks under 1.95 V at +1 dBm at every corner (table below). At +1 dBm the
       cascode M2's drain-source peak exceeds 1.95 V at every corner, and its gate-drain peak exceeds
       it at tt and fast_cold; no row holds M2. In low gain at 1.98 V the closed shunt switch, its
       gate at ``vdd`` and its drain near ``vss``, has its drain-gate past 1.95 V with no RF input
   * - ``rfout``
     - out
     - LC tank output to the mixer input pair, DC at ``vdd``
   * - ``iref``
     - in
     - reference current sink, 100 uA, at most 1.1 V in the default and low-power modes and at
       most 1.35 V in low gain, open when ``en`` is low
   * - ``en``
     - in
     - enable, active high, CMOS level of ``vdd``
   * - ``lowgain``
     - in
     - low-gain mode, active high, CMOS level of ``vdd``; held low inside while ``en`` is high, so an
       open pin gives the default mode
   * - ``lowpower``
     - in
     - low-power mode, active high, CMOS level of ``vdd``; held low inside as ``lowgain`` is
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``nw``
     - test
     - the SCR's N-well, used only by the human-body-model testbench; leave it open

Modes
-----

Two pins select the mode while ``en`` is high. With ``en`` low the IP is off in every combination
of them, and neither pin draws current.

.. list-table::
   :header-rows: 1

   * - ``lowgain``
     - ``lowpower``
     - Mode
     - What changes
   * - 0 (or open)
     - 0 (or open)
     - default
     - nothing
   * - 1
     - 0
     - low gain, for strong signals
     - a switch in M1's source opens, so 75 ohm degenerates M1; a 0.5 pF and 200 ohm shunt is
       switched from the gate to ``vss`` to hold the match; ``vcas`` goes to ``vdd`` so that M1 keeps
       its drain headroom; the reference fingers' own degeneration holds M1's current
   * - 0
     - 1
     - low power, for scanning
     - a second reference finger joins the mirror, so M1 runs at half its current
   * - 1
     - 1
     - both
     - both changes at once; no row covers this combination

In low gain the reference pin sits higher by the degeneration's drop, 1.24 V at tt and 1.34 V at
slow_cold, where the testbench's pfet source delivers 95.0 uA (``sparam`` at lowgain = 1 in the
same run, extracted). A reference source for this IP must keep its current to 1.35 V.

A mode change settles within 0.5 dB of the new mode's gain within 320 ns of either edge of either
pin at every corner (``modestep``, a -40 dBm tone, each pin driven through 1 kohm with a 1 ns
edge). The slowest edge is ``lowgain`` falling, because the gate then discharges the low-gain
mode's 0.29 V of extra bias through Rbias.

.. include:: datasheet_modes.rst

The transistor P1dB is given at tt only, as the specification takes it, and every other P1dB and
IIP3 is the model's. The low-power worst power is the highest of the 20 mismatch samples at tt.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - Supply ``vdd``
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - Reference current into ``iref``
     - 95 uA
     - 100 uA
     -
   * - Carrier frequency
     - 2.40 GHz
     - 2.44 GHz
     - 2.48 GHz

The rows are judged at four corners: tt (1.80 V, 27 C), slow_hot (ss, 1.62 V, 125 C, high
resistors and capacitors), slow_cold (ss, 1.62 V, -40 C, high) and fast_cold (ff, 1.98 V,
-40 C, low).

Absolute maximum ratings
------------------------

Beyond these ratings the IP may be damaged. They are not operating conditions. No run in the
project goes above the operating range of the supply or the temperature, so those ratings are the
range's own limits.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Quantity
     - Rating
     - Basis
   * - Supply ``vdd`` to ``vss``
     - -0.3 to 1.98 V
     - the operating range's upper limit; the reverse diode of the supply clamp conducts below
       ``vss``
   * - ``en``, ``lowgain``, ``lowpower`` and ``iref``
     - ``vss`` - 0.3 V to ``vdd`` + 0.3 V
     - the junctions of the enable switch and the reference pair
   * - ``rfin``
     - no DC source; no RF rating
     - at +2 dBm M1's gate-source peak exceeds 1.95 V at slow_cold, and at +1 dBm M2's drain-source
       peak exceeds it at every corner (pin table, ``rfin``). At +2 dBm M1's gate-source peak is
       1.91 V at tt, where the low-gain shunt's open switch sees at most 1.61 V (``overdrive`` at tt
       with the burst at +2 dBm, extracted, outside CI, at ab083ef). Before the modes the tt peak was
       1.85 V at +2 dBm and 2.01 V at +3 dBm, with and without the SCR's bench model on ``nw`` the
       same within 3 mV (``overdrive`` at tt, extracted, outside CI; design notes, "Overdrive and the
       well"). The pad is held at ``vss`` through Lsh
   * - ``rfout``
     - no DC source
     - the tank holds it at ``vdd`` through Ld
   * - ``nw``
     - leave open
     - test pin of the discharge bench
   * - Junction temperature
     - -40 to 125 C
     - the operating range; no run goes beyond it

Performance
-----------

The table is written by ``scripts/datasheet.py`` (``make datasheet``) from the ``spec/values.csv``
files of both sign-off runs. Each row gives its figure at tt and at its worst corner. Every
figure carries a tag:

- *extracted*: ``lna_die`` from its Magic extraction with its parallel fingers merged, with the
  lumped coils, the schematic ``lna_passives``, the estimated loads of the nets outside the die
  and the estimate of M1's gate resistance. The coils and passives are placed outside the drawn
  core, as the specification places them, and ``signoff`` prints these rows "on the schematic"
  only because the coils and passives have no layout.
- *schematic*: figures from netlists alone. No row of this datasheet is on the schematic alone.
- *model*: figures from the Python model (``lna/model.py``), whose parameters come from block
  simulations of the extracted core at the same corner.

.. include:: datasheet_rows.rst

Model
-----

The model (``lna/model.py``, run as the ``model`` bench) is a cascade of the input network, the
transconductor and the loaded stage. Its input network holds the source, Lsh with the clamp's
capacitance as a quadratic in pad voltage, Lg, the DC block, Cex, the wire loads, the gate
resistance in series with the die's own gate and source admittances, and Ls. The transconductor
holds a1, a3 and a5 from a DC gate sweep through Ls. The stage's compression comes from a drive
of the die at 2.44 GHz into the load that ``lna_top`` places. Every parameter is simulated at the
corner from the pins of the extracted ``lna_die``, and the element values of ``lna_top`` are read
from its netlist. The model's noise figure sums 4kT Re(Y) of each passive and the die's drain
noise, referred to the drain current. Its figures at the four corners (``model`` bench in the
same run, model):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Noise figure
     - Input P1dB
     - Two-tone IIP3
   * - tt
     - 19.96 dB
     - 2.53 dB
     - -10.50 dBm
     - 0.4 dBm
   * - slow_hot
     - 18.55 dB
     - 3.55 dB
     - -14.40 dBm
     - -3.9 dBm
   * - slow_cold
     - 19.83 dB
     - 2.09 dB
     - -14.58 dBm
     - -3.8 dBm
   * - fast_cold
     - 20.26 dB
     - 1.79 dB
     - -9.34 dBm
     - 1.6 dBm

These are the default mode's. The model gives each mode's gain, P1dB and IIP3 from block
simulations with the mode pins set, and the table of modes above carries them. The transistors
give 19.74 dB of gain and 2.76 dB of noise figure at tt, and 18.34 dB and 3.78 dB at slow_hot
(extracted). At tt the model's P1dB at the seven step powers of the transistor transient lies
0.02 dB from the transistors' -9.86 dBm. The model's IIP3 comes from a1
and a3 of the DC sweep, so it leaves out the RF compression of the stage. The ``twotone`` bench
measures the transistors' IIP3 at tt from two tones at 2.44 and 2.45 GHz of -25 dBm each over one
beat period: 0.32 dBm (0.20 dBm from the lower product and 0.43 dBm from the upper), 0.09 dB
under the model's 0.41 dBm (extracted and model).

Curves
------

Every curve is drawn by ``scripts/datasheet.py`` from the waveform files of the same sign-off
run; the script never simulates.

.. figure:: datasheet_sparam.png

   S11 and S21 with 50 ohm ports at the four corners, from the ``sparam`` bench (extracted).

.. figure:: datasheet_noise.png

   Noise figure against frequency at the four corners, from the ``noise`` bench (extracted).

.. figure:: datasheet_compression.png

   Gain against input power at tt: the seven-step transient of the transistors (extracted), with
   the model's curve over it (model), both from the ``model`` bench.

.. figure:: datasheet_hbm.png

   Pad and gate voltages of the worst discharge mode at the 2 ns and 10 ns rises, from the
   ``hbm`` bench (extracted).

.. figure:: lna_die_layout.png

   Layout of ``lna_die``, written from the GDS by ``make layout-png``.

Touchstone files
----------------

``make touchstone`` writes the two-port S-parameters of the IP with 50 ohm ports, 0.1 to 20 GHz,
at each of the four corners into ``build/touchstone/`` (``lna_tt.s2p`` and so on). They come from
the ``sparam`` bench on the extracted core and are not kept in the repository.

Estimates
---------

Two parts of every row are estimates rather than extraction. The extraction holds capacitance
only and the kit's nfet has no gate resistance model, so M1's gate resistance is estimated from
the drawing and placed in ``lna_top`` between the passives and the die's gate pin:

.. list-table::
   :header-rows: 1

   * - Part
     - Estimate
     - Simulated as
   * - 45 gate fingers of 5.3 um by 0.15 um, contacted at both ends
     - 3.2 ohm
     - kit poly resistor, with its corner and temperature
   * - poly from each diffusion edge to its gate bar
     - 0.7 ohm
     - kit poly resistor, with its corner and temperature
   * - 128 poly contacts
     - 1.2 ohm
     - plain resistor
   * - met1 gate bars and the met3 feed
     - about 1.5 ohm
     - plain resistor
   * - Total
     - 6.6 ohm
     -

The nets outside the drawn core (gate, source, drain, the node between Lg and the DC block, and
the pad) carry estimated wire loads of 10 to 20 fF, since the coils and passives are not drawn.

Protection
----------

The pad clamp is a diode-triggered SCR with a trigger string of three stages of 960 um2, each
drawn as three fingers, an 11 V N+ junction from ``vss`` to the pad beside the shunt coil, a
7.4 kohm bleed from the SCR's well to ``vss``, and a reverse diode of 2000 um2 from ``vss`` to
``vdd`` in the supply clamp. The supply clamp's trigger RC of 0.96 us at tt holds it on for the
whole of a 2 kV discharge. The extraction holds capacitance only, so the resistance of every
drawn path of ``esd_scr`` and ``rail_clamp`` is measured from Magic's resistance extraction and
placed in series with each of their devices in the netlist that every row simulates. The design
notes give those resistances.

The discharge rows are reported only (``hbm`` bench, extracted, with the drawn resistance). The
bench discharges 100 pF at 2 kV through 1.5 kohm into the unpowered IP in four modes, at a 2 ns
and a 10 ns rise, for 600 ns, and the source's peak current must fall within the 1.20 to 1.47 A
of JS-001 at 2 kV. The SCR's regenerative path is a bench model whose PNP emitter is the anode's
only DC path. The gate is given against ``vss``, the rail is ``vdd`` against ``vss``:

.. include:: datasheet_protection.rst

No charged-device voltage class is claimed. The field-induced test's waveform for the small
verification module (ANSI/ESDA/JEDEC JS-002) was not available, so the pad is rated instead by
the largest 50 ohm line pulse, into the unpowered IP from ``rfin`` to ``vss``, at which the
pad's peak and M1's gate-source peak both stay within 5 V. The pulse rises in 100 ps (10 to
90 %), is 1 ns wide at half amplitude, and its level is the current that the line drives into a
short. The table above gives it for each polarity (``cdm`` bench, extracted).

A strong RF signal does not fire the clamp. With a burst of 200 ns at +1 dBm at 2.45 GHz on top
of a -40 dBm carrier, in the default mode (``overdrive`` bench, extracted), the bench SCR's NPN
carries under 1 uA at every corner and the gain is back within 0.5 dB of its value before the
burst within the first 20-cycle window.
