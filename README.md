# leanpad-lna

leanpad-lna is a 2.44 GHz low-noise amplifier on SKY130 with its own pad ESD protection, for
the Bluetooth Low Energy receiver of an automotive body-control chip. A diode-triggered SCR
clamps the RF pad, and a shunt coil from the pad to ground resonates the SCR's capacitance at
2.44 GHz, so the clamp costs little noise while the coil carries negative discharges. Behind
the pad, a cascode common-source stage with inductive source degeneration drives an LC load,
which feeds the input pair of the receiver's mixer. A current mirror biases the stage from a
reference current, an enable pin turns it off, and an RC-triggered NMOS clamps the supply.

```
              Lg          Cblk                        rfout -- mixer input pair
 rfin --+---- coil ------||----+-- g +----------+ d --+----------+
        |                      |     | lna_core |     |          |
   +----+----+  Lsh          Rbias   |  M1, M2  |   Ld coil   Ctank, Rdeq
   | esd_scr |  coil to vss    |     +----------+     |          |
   | SCR and |                 |       s |  vcas      vdd -------+
   | 3 diodes|             vbias|    Ls coil |
   +----+----+           +-----+-----+ to vss|
       vss               | lna_bias  +--------+
                         | mirror, en|
                         +-+---+---+-+        rail_clamp between vdd and vss
                         iref  en  vdd
```

## Cells

Every cell is a hand-written SPICE subcircuit in `cells/`, using the PDK's devices only.
`lna_die` is the drawn core, and contains `lna_core`, `lna_bias`, `esd_scr` and `rail_clamp`.
`lna_top` adds the passives, the coils and the estimated wire loads of the nets outside
`lna_die`.

| Cell | Contents |
|---|---|
| `lna_core` | M1 input and M2 cascode (45 fingers of 5.3 um by 0.15 um each), the two reference pairs of one M1 finger under one M2 finger, and the low-gain degeneration and gate shunt with their switches |
| `lna_bias` | reference entry through a low-Vt pfet enable switch, switched `vcas` divider, enable inverter, bias pull-down, RF bypass |
| `esd_scr` | SCR as kit junction diodes, three `diode_pd2nw_05v5` trigger stages of 960 um2 drawn as three fingers each, an 11 V N+ junction from `vss` to the pad, MIM well capacitor, 7.4 kohm well bleed to `vss` |
| `rail_clamp` | `res_high_po` and MIM trigger RC of 0.96 us, three inverters, 2.4 mm nfet_01v8 clamp, 2000 um2 reverse diode from `vss` to `vdd` |
| `lna_passives` | MIM DC block, 18 kohm gate-bias resistor, MIM gate-source capacitor, MIM tank capacitor, de-Q resistor |
| `coil` | lumped coil with a Q of 10 at 2.44 GHz and the DC resistance of a real winding |
| `lna_die` | the assembled core |
| `lna_top` | the IP, `lna_die` with the passives and coils |
| `lna_top_noesd` | the same `lna_die` with its pad pin on `vss` and no Lsh, with the match retuned, for the clamp's noise cost |

## Pins

| Pin | Direction | Description |
|---|---|---|
| `rfin` | in | RF input pad, driven from 50 ohm, DC at ground through Lsh |
| `rfout` | out | LC tank output to the mixer input pair, DC at `vdd` |
| `iref` | in | reference current sink, 100 uA, at most 1.1 V, open when `en` is low |
| `en` | in | enable, active high, CMOS level of `vdd` |
| `lowgain` | in | low-gain mode, active high, CMOS level of `vdd`; held low inside while `en` is high, so an open pin gives the default mode |
| `lowpower` | in | low-power mode, active high, CMOS level of `vdd`; held low inside as `lowgain` is |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `nw` | test | the SCR's N-well, used only by the human-body-model testbench; open in use |

## Layout

`layout/` mirrors `cells/`: one gdstk script draws each block (`lna_core.py`, `esd_scr.py`,
`lna_bias.py`, `rail_clamp.py`), `devices.py` holds the kit-device drawings they share, and
`lna_die.py` places and wires the four blocks, side by side on a common `vss` rail, with a
`vdd` rail over the bias block and the supply clamp. It is 493.7 um by 124 um. Every port is
labelled on met3 in the top cell, `nw` too. The GDS files of `lna_die` and of each block are
built by `make gds` into `build/gds/` and are never committed. `layout/lna_die.py --out
build/gds scratch` writes the scratch cell of one device of each kind (`layout/scratch.py`).

![lna_die layout](doc/lna_die_layout.png)

The picture is written from the GDS by `make layout-png` (`layout/plot_layout.py`, KLayout's
Python module named by `PYTHON_EXE`).

| Block | Size | Layout |
|---|---|---|
| `esd_scr` | 152.9 um by 60.3 um | four anode fingers in their wells, each with its N+ strip on `nw` and an N+ cathode on `vss` outside the well, the 11 V N+ pad junction to `vss` under the pad pin in a met1 ring, the trigger string of three stages of three 80 um by 4 um fingers tapped on both sides, the three well capacitors and the well bleed |
| `lna_core` | 71.9 um by 69 um | M1 row of three groups of 15 fingers with a reference finger between each two and a dummy at each end, M2 row above it in the same order, the low-gain switch of 40 fingers of 10 um under M1 on a source bus of its own, the two halves of Rdeg, the gate shunt (16 um MIM, 200 ohm, its switch), and a column with the reference fingers' degeneration resistors and switches |
| `lna_bias` | 168 um by 84 um | the two bypass MIMs, the divider resistors, the five transistors of the enable and bias, and the mode logic (the en-gated pull-downs, two nand gates and their inverters, the vcas pull-up and the second reference gate's switches) |
| `rail_clamp` | 87.2 um by 98 um | 96 clamp fingers of 25 um in a tap ring, the trigger RC, the inverters and the driver, and at the right the reverse diode from `vss` to `vdd`, five N+ strips of 4.2 um by 95.2 um between P+ tap columns |

Magic extracts the core, and netgen matches it to `cells/lna_die.spice`. `make extract` then
merges each transistor's parallel fingers into one instance with `nf` (`lna/fingers.py`),
which keeps every extracted capacitor and lets the long transients finish in time. The extraction
holds capacitance only, so `make extract` also runs `make resistance`, Magic's resistance
extraction of `esd_scr` and `rail_clamp` from `layout/resistance.toml`, reduces each block's
network to the resistance from every device terminal to the port it serves (`lna/resistance.py`,
a Laplacian solve), and writes those resistances into the merged netlist as plain resistors in
series with each device of the two blocks (`lna/series.py`). Every row of `signoff/lna.toml`
simulates that netlist. `signoff/core.toml` checks `lna_die` and its
blocks alone, with zero DRC errors in both decks, an LVS match and one row, the pad
capacitance of the unpowered core. The kit's nfet has no gate resistance model and the extraction
holds capacitance only, so `lna_top` and `lna_top_noesd` carry M1's gate resistance as an
estimate from the drawing, 6.6 ohm in series with the die's `g` pin (`doc/design_notes.rst`,
"Gate resistance of M1").

## Model

`lna/model.py` is the amplifier's behavioural model, and the `model` bench runs it at every
corner. It simulates the pins of the extracted `lna_die` at the corner (the pad's C(V) unpowered,
the gate, source and drain admittances and the drain noise with the bias running, a DC gate sweep
through Ls, and a 2.44 GHz drive of the gate into the drain load of `lna_top`), reads the
element lines of `lna_top`, and solves the input network, the transconductor and the loaded
stage with describing functions. It prints the gain, noise figure, input 1 dB compression and
two-tone IIP3. At tt it also runs the seven-step transient of the transistors and compares the
two compression points through the same measure. `doc/datasheet.rst` gives its figures at the
four corners.

## Set-up

The project needs ngspice, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT` and the
sign-off command `signoff`. A run's last line is its verdict, and only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list,
`signoff/pending`.

You need two commands:

    make sim      # every bench at one corner (CORNER=tt by default), on the extracted core
    make test     # gm/ID tables, Python tests, the layout and its extraction, then signoff run on each configuration

Targets outside `make test`:

    make crossings    # ac, noise, sparam, esd_ac and standby at the crossings of the ranges
    make datasheet    # plots and the row table of doc/datasheet.rst, from the last sign-off runs
    make touchstone   # build/touchstone/lna_CORNER.s2p at the four corners
    make layout-png   # doc/lna_die_layout.png, through KLayout's Python module
    make hbm          # the discharge bench at every corner
    make resistance   # the drawn wiring resistance of esd_scr and rail_clamp, into build/resistance/

`make test` creates a Python environment in `.venv` with the packages of `requirements.txt`.
`.ci/run` installs the system packages and then calls `make test`.

## Results

The figures below come from `signoff run signoff/lna.toml` and `signoff run signoff/core.toml`
in CI at commit 54f04ed. `core` ends `SIGNOFF PASS`. `lna` ends `SIGNOFF OPEN`, because the
low-power noise figure at slow_hot misses its row once the drawn resistance of the protection is
in the netlist, and that row stands in `signoff/pending`. The transistor rows are on the extracted
`lna_die` with the drawn resistance of `esd_scr` and `rail_clamp` in series with their devices,
the lumped coils, the schematic `lna_passives`, the estimated wire loads of `lna_top` and the
estimated gate resistance of M1, which is why `signoff` marks them "on the schematic". The model
rows come from `lna/model.py` through the `model` bench. `doc/datasheet.rst` gives the same rows
with their curves, a table of modes and a table of the protection's figures.

| Row | Limit | tt | Worst corner | Worst |
|---|---|---|---|---|
| Voltage gain at 2.44 GHz | at least 14 dB | 19.70 dB | slow_hot | 18.27 dB |
| Voltage gain over 20 mismatch samples | at least 14 dB | | slow_hot | 17.98 dB |
| Noise figure at 2.44 GHz | at most 4.5 dB | 2.83 dB | slow_hot | 3.87 dB |
| S11, 2.40 to 2.48 GHz | at most -9 dB | -13.4 dB | slow_hot | -12.3 dB |
| Rollett K, 0.1 to 20 GHz | above 1 | 14.6 | fast_cold | 12.6 |
| Input 1 dB compression | at least -20 dBm | -9.80 dBm | tt only | |
| Input 1 dB compression on the model | at least -20 dBm | -10.43 dBm | slow_cold | -14.51 dBm |
| Model against transistors, input 1 dB compression | within 1 dB | 0.03 dB | tt only | |
| Two-tone IIP3 on the model (stretch) | at least -10 dBm | 0.5 dBm | slow_hot | -3.8 dBm |
| Two-tone IIP3 on the transistors (project stretch row) | at least -10 dBm | 0.1 dBm | tt only | |
| Voltage gain on the model (project row) | at least 14 dB | 19.90 dB | slow_hot | 18.47 dB |
| Standby current at 1.98 V, 125 C, every mode pin combination | at most 30 uA | 2.8 uA | fast_cold | 11.3 uA |
| Supply power | at most 16 mW | 8.5 mW | tt only | |
| Supply power over 20 mismatch samples | at most 16 mW | | tt | 9.2 mW |
| Whole circuit from power-up, gain | at least 14 dB | 19.3 dB | slow_hot | 17.7 dB |
| Noise-figure cost of the protection (stretch) | at most 0.4 dB | 0.28 dB | slow_hot | 0.37 dB |
| Recovery after a +1 dBm burst in the default mode (project row) | at most 1 us | 0.008 us | every corner | 0.008 us |
| Clamp NPN current in that burst (project row) | at most 1 mA | 4.9e-8 mA | slow_hot | 3.4e-4 mA |
| M1 gate-source peak in that burst (project row) | at most 1.95 V | 1.76 V | slow_cold | 1.84 V |
| M1 gate-drain peak in that burst (project row) | at most 1.95 V | 1.68 V | slow_cold | 1.78 V |
| Low-gain shunt switch drain-gate peak in that burst (project row) | at most 1.95 V | 1.34 V | slow_hot | 1.35 V |
| `iref` voltage at 100 uA (project row) | at most 1.1 V | 0.90 V | slow_cold | 0.97 V |
| Current delivered into `iref` (project row) | at least 95 uA | 98.8 uA | slow_cold | 96.3 uA |
| Lsh against the value implied by the pad capacitance (project row, tt) | within 5 % | 0.49 % | tt only | |
| Pad capacitance of `lna_die` at 0 V (project row, `signoff/core.toml`) | 283 to 600 fF | 514 fF | slow_hot | 596 fF |
| Low gain: gain step (project row) | 10 to 16 dB | 13.25 dB | slow_hot | 12.58 dB |
| Low gain: S11 (project row) | at most -9 dB | -24.1 dB | slow_hot | -18.1 dB |
| Low gain: Rollett K (project row) | above 1 | 82.4 | fast_cold | 66.1 |
| Low gain: input 1 dB compression (project row) | at least -2 dBm | -1.57 dBm | tt only | |
| Low gain: input 1 dB compression on the model (project row) | at least -10 dBm | -1.95 dBm | slow_hot | -8.54 dBm |
| Low gain: noise figure (project stretch row) | at most 12 dB | 8.74 dB | slow_hot | 10.27 dB |
| Low power: supply power over 20 mismatch samples (project row) | at most 5.0 mW | | tt | 4.88 mW |
| Low power: gain (project row) | at least 14 dB | 17.04 dB | slow_hot | 15.61 dB |
| Low power: noise figure (project row), **unmet, pending** | at most 4.5 dB | 3.30 dB | slow_hot | 4.557 dB |
| Low power: S11 (project row) | at most -9 dB | -11.3 dB | slow_hot | -10.8 dB |
| Low power: Rollett K (project row) | above 1 | 19.3 | fast_cold | 16.5 |
| Gain settled within 0.5 dB after a `lowgain` edge (project row) | at most 500 ns | 311 ns | tt, slow_cold | 311 ns |
| Gain settled within 0.5 dB after a `lowpower` edge (project row) | at most 500 ns | 213 ns | slow_hot | 320 ns |

The low-power noise figure was 4.454 dB at slow_hot on the capacitance-only netlist. The drawn
resistance of the SCR's anode fingers on their well side, 9.1 ohm as a group in series with the
anode's 0.43 pF, adds about 0.1 dB. Three redraws of the anode could not lower it inside the
600 fF pad row, and the design notes ("Noise cost of the anode's well side") record them, so the
row stays open with its best figure.

The protection's rows are stretch rows and gate nothing. With the drawing's resistance in the
netlist, no discharge mode stays under 5 V at the 2 ns rise (pad peaks of 7.5 V in PS, 7.9 V in
NS, 10.5 V in PD and 10.0 V in ND at the worst corner), and at the 10 ns rise PS, NS and ND stay
under 5 V while PD reaches 6.0 V at the pad. The pad takes a 50 ohm line pulse of 100 ps rise and
1 ns width up to 0.20 to 0.22 A in either polarity before its peak or M1's gate reaches 5 V, against
a 2 A target. The datasheet gives every corner. `make hbm` runs the discharge bench on its own at
every corner. Everything that is not met stands in `signoff/pending` with its reason, and `make
test` prints that list before the sign-off.

No RF input level is rated: the datasheet's pin table, `rfin`, gives why.

## Documents

- `doc/datasheet.rst` is the datasheet: pins, operating range, every row with its figure at tt
  and at the worst corner, the model's figures and the main curves.
- `doc/design_review.rst` holds the faults found in the plan, with their fixes and the rows
  that cover them.
- `doc/design_notes.rst` holds each design failure met so far, with its cause and fix.
