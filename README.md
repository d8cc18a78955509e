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
`lna_die` is the core that will be drawn, and contains `lna_core`, `lna_bias`, `esd_scr` and
`rail_clamp`. `lna_top` adds the passives, the coils and the estimated wire loads.

| Cell | Contents |
|---|---|
| `lna_core` | M1 input and M2 cascode (45 fingers of 5.3 um by 0.15 um each), and the reference pair of one M1 finger under one M2 finger |
| `lna_bias` | reference entry through a low-Vt pfet enable switch, switched `vcas` divider, enable inverter, bias pull-down, RF bypass |
| `esd_scr` | SCR as kit junction diodes, three `diode_pd2nw_05v5` trigger diodes, MIM well capacitor |
| `rail_clamp` | `res_high_po` and MIM trigger RC, three inverters, 2.4 mm nfet_01v8 clamp |
| `lna_passives` | MIM DC block, 36 kohm gate-bias resistor, MIM gate-source capacitor, MIM tank capacitor, de-Q resistor |
| `coil` | lumped coil with a Q of 10 at 2.44 GHz and the DC resistance of a real winding |
| `lna_die` | the assembled core |
| `lna_top` | the IP, `lna_die` with the passives and coils |
| `lna_top_noesd` | the same netlist without the SCR and Lsh, with the match retuned, for the clamp's noise cost |

## Pins

| Pin | Direction | Description |
|---|---|---|
| `rfin` | in | RF input pad, driven from 50 ohm, DC at ground through Lsh |
| `rfout` | out | LC tank output to the mixer input pair, DC at `vdd` |
| `iref` | in | reference current sink, 100 uA, at most 1.1 V, open when `en` is low |
| `en` | in | enable, active high, CMOS level of `vdd` |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `nw` | test | the SCR's N-well, used only by the human-body-model testbench; open in use |

## Set-up

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT` and the sign-off command
`signoff`. A run's last line is its verdict, and only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

You need two commands:

    make sim      # every bench at one corner (CORNER=tt by default), on the schematic
    make test     # gm/ID tables, Python tests, then signoff run on each configuration

`make test` creates a Python environment in `.venv` with the packages of `requirements.txt`.
`.ci/run` installs the system packages and then calls `make test`.

## Results

Every figure below is on the schematic, with estimated wire loads and junction areas, from
`signoff run signoff/lna.toml` (`build/signoff/lna/spec/table.md` holds the full table). The
core is not drawn yet, so no figure is extracted. The model is not built yet, so no figure
comes from it.

| Row | Limit | tt | Worst corner | Worst |
|---|---|---|---|---|
| Voltage gain at 2.44 GHz | at least 14 dB | 19.6 dB | slow_hot | 18.8 dB |
| Voltage gain over 20 mismatch samples | at least 14 dB | | slow_hot | 18.5 dB |
| Noise figure at 2.44 GHz | at most 4.5 dB | 2.40 dB | slow_hot | 3.20 dB |
| S11, 2.40 to 2.48 GHz | at most -9 dB | -19.0 dB | fast_cold | -13.7 dB |
| Rollett K, 0.1 to 20 GHz | above 1 | 21.2 | fast_cold | 17.2 |
| Input 1 dB compression | at least -20 dBm | -8.5 dBm | tt only | |
| Standby current at 1.98 V, 125 C | at most 30 uA | 2.7 uA | fast_cold | 10.5 uA |
| Supply power | at most 16 mW | 8.5 mW | tt only | |
| Supply power over 20 mismatch samples | at most 16 mW | | tt | 9.2 mW |
| Whole circuit from power-up, gain | at least 14 dB | 19.2 dB | slow_hot | 18.2 dB |
| Noise-figure cost of the protection (stretch) | at most 0.4 dB | 0.16 dB | slow_hot | 0.18 dB |
| `iref` voltage at 100 uA (project row) | at most 1.1 V | 0.89 V | slow_cold | 0.96 V |
| Current delivered into `iref` (project row) | at least 95 uA | 98.8 uA | slow_cold | 96.3 uA |
| Lsh against the value implied by C_scr (project row, tt) | within 5 % | 0.4 % | tt only | |

The model's rows are not measured yet. The human-body-model rows are stretch rows and gate
nothing. `signoff run` runs their unpowered bench at every corner: at a 10 ns rise every mode
stays under 5 V, and at a 2 ns rise none does (pad 12.2 V in ND at slow_hot and gate 10.1 V
in ND at slow_hot, from `signoff run signoff/lna.toml`, schematic). `make hbm` runs the same
bench on its own at every corner, for a look at the discharges while designing.
Everything that is not met stands in `signoff/pending` with its reason, and `make test`
prints that list before the sign-off.

## Documents

- `doc/design_review.rst` holds the faults found in the plan, with their fixes and the rows
  that cover them.
- `doc/design_notes.rst` holds each design failure met so far, with its cause and fix.
