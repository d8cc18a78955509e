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
schematic). The bench source was widened to 80 um at L = 1 um for the same reason.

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
