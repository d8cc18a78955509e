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

- 19.1 dB voltage gain at 2.44 GHz into a mixer input pair, 2.7 dB noise figure at typical
- pad protection included, costing 0.18 dB of noise figure at typical
- input match better than -16 dB from 2.40 to 2.48 GHz at every corner, Rollett K of at least 15
  from 0.1 to 20 GHz
- input 1 dB compression at -8.1 dBm at typical
- 8.5 mW from a 1.8 V supply, under 11 uA when disabled
- drawn core of 323 um by 124 um; the coils and the MIM and resistor passives are placed
  outside it

The figures of this datasheet come from ``signoff run signoff/lna.toml`` and ``signoff run
signoff/core.toml`` at commit fc483d4, the circuits, benches and model of this datasheet. The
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
     - in
     - RF input pad, driven from 50 ohm, DC at ground through Lsh
   * - ``rfout``
     - out
     - LC tank output to the mixer input pair, DC at ``vdd``
   * - ``iref``
     - in
     - reference current sink, 100 uA, at most 1.1 V, open when ``en`` is low
   * - ``en``
     - in
     - enable, active high, CMOS level of ``vdd``
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``nw``
     - test
     - the SCR's N-well, used only by the human-body-model testbench; leave it open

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
     - 19.36 dB
     - 2.55 dB
     - -8.37 dBm
     - 3.3 dBm
   * - slow_hot
     - 18.38 dB
     - 3.55 dB
     - -12.68 dBm
     - -2.2 dBm
   * - slow_cold
     - 19.26 dB
     - 2.14 dB
     - -12.72 dBm
     - -2.0 dBm
   * - fast_cold
     - 19.27 dB
     - 1.83 dB
     - -6.05 dBm
     - 4.9 dBm

The transistors give 19.13 dB of gain and 2.69 dB of noise figure at tt, and 18.16 dB and
3.59 dB at slow_hot (extracted). At tt the model's P1dB at the seven step powers of the
transistor transient is -8.02 dBm against the transistors' -8.11 dBm. The IIP3 comes from a1 and
a3 of the DC sweep, so it leaves out the RF compression of the stage and is likely optimistic by
about 2 dB.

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

The human-body-model rows are reported only (``hbm`` bench in the same run, extracted). The
bench discharges 100 pF at 2 kV through 1.5 kohm into the unpowered IP in four modes, at a 2 ns
and a 10 ns rise. At a 10 ns rise the pad stays under 5 V in every mode. At a 2 ns rise, which
the standard allows, the shunt coil's L dI/dt takes the pad to about 11 V in the ND mode. The
table above gives each mode's larger peak.
