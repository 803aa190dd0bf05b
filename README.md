# riesel-guard

riesel-guard is the single-pole double-throw transmit/receive antenna switch of a 900 and 1800 MHz
cellular-IoT transceiver on SKY130. It carries a 20 dBm TX signal to the antenna, gives the
receiver a low-loss path, and takes a positive zap on the antenna through its own RX
transistors, which frequency feeds from the antenna and an all-NMOS detector turn on. Every
switch transistor is a stacked nfet_01v8 in deep n-well with its own res_high_po gate resistor
and body resistor; the top RX series device's p-well also has a tie to the node below it that
conducts only in RX mode and in a zap. The design ports the stacked
series-shunt switch and the transient detector of the 0.18 um thesis "ESD Protection Design of
900-1800 MHz High-Power CMOS T/R Switch for GSM Cellular Applications" (chapter 3, type 1) to
SKY130's 1.8 V devices.

```
            TX o---[tx_series 3 x 0.7 mm]---+---[rx_series 3 mm + 4 x 2.5 mm]---o RX
                |                           |                                |
          [tx_shunt 6 x 0.3 mm]            ANT---[ant_match 9.9 nH]    [rx_shunt 1.5 mm]
                |                           |                                |
               VSS                     [detector]--feeds R_k, C_k--> RX gates
TXEN -> [seldrv] -> TX series gates, RX shunt gate (each through its own resistor)
RXEN -> [seldrv] -> RX series gates, TX shunt gates (each through its own resistor)
rx_core = rx_series + rx_shunt + detector, drawn (layout/rx_core.py)
```

## Results

These figures come from one sign-off run, `signoff run signoff/riesel_guard.toml` on commit
8c897c9 on 2026-12-21, at the four locked corners (tt; ss_hot and ss_cold at 1.62 V; ff_hot at
1.98 V) and ten mismatch samples at ff_hot, and from `signoff run signoff/rx_core.toml` on
commit 6936341 for the drawn core's row. The specification holds its rows after extraction, but
the riesel_guard rows judge the schematic (junction areas, kit well diodes, estimated wire
capacitance and strap resistance); the rx_core row judges the drawn RX core's extracted layout.
Where a row gives a figure "on the drawn core", it comes from `signoff sim doc/extracted.toml mode
sp` at the four corners on commit 8c897c9's circuit, which takes the drawn core's wiring
capacitance but not its wire resistance, so the chip's losses are higher still. Rows marked
"project row" are the project's own checks, and rows marked "design figure" are printed by the
sp bench and judged by no row. A row that failed is listed in `signoff/pending` with its reason.

| row | limit | worst | where | status |
|---|---|---|---|---|
| RX noise figure at 1.8 GHz (nf, .noise) | at most 1.6 dB | 0.64 dB on the schematic | ss_hot | met on the schematic; higher on the drawn core: its core alone, extracted with wire resistance, gives 1.21 dB at ss_hot |
| RX noise figure, stretch | at most 1.2 dB | 0.64 dB on the schematic | ss_hot | missed on the drawn core (its core alone gives 1.21 dB at ss_hot); met on the schematic |
| TX insertion loss at 1.8 GHz (sp) | at most 1.5 dB | 1.54 dB on the drawn core | ss_hot | missed on the drawn core (1.54 dB at ss_hot); 1.08 dB on the schematic |
| TX insertion loss at 0.9 GHz (sp, design figure) | none | 1.42 dB on the schematic | ff_hot | 1.20 to 1.42 dB on the schematic; 1.11 to 1.33 dB on the drawn core |
| RX insertion loss at 1.8 GHz (sp, design figure) | none | 1.49 dB on the schematic | ss_hot | 1.11 to 1.49 dB on the schematic; 2.67 to 3.32 dB on the drawn core |
| RX insertion loss at 0.9 GHz (sp, design figure) | none | 0.91 dB on the schematic | ff_hot | 0.78 to 0.91 dB on the schematic; 0.74 to 0.84 dB on the drawn core |
| ANT to RX isolation in TX mode at 1.8 GHz (sp) | at least 20 dB | 52.0 dB on the drawn core | ss_hot | met (52.3 dB on the schematic) |
| antenna return loss, both modes, 0.9 to 1.8 GHz (sp) | at least 10 dB | 3.59 dB on the drawn core | ss_hot | missed at every corner: 3.59 to 4.41 dB on the drawn core, 7.69 to 9.78 dB on the schematic |
| TX input 1 dB compression at 0.9 GHz (p1db) | at least 20 dBm | above 23.98 dBm | every corner | met (no 1 dB compression up to the last step) |
| zap: antenna peak (esd) | at most 6 V | 7.29 V on the schematic | ff_hot | missed at ss_hot and ff_hot on the schematic; the drawn core's zap-path wiring adds 1.38 V at 1.2 A (`make metal`) |
| zap: largest terminal pair, transistors, wells, resistor bodies and MIM plates (esd) | at most 3.6 V | 5.00 V | ff_hot | missed at tt, ss_hot and ff_hot |
| zap: largest forward bias of any junction (esd, project row) | at most 0.5 V | 1.58 V | ss_cold | missed at every corner |
| zap powered in TX mode: largest terminal pair (zaptx, project row) | at most 3.6 V | 3.89 V | ff_hot | missed at ff_hot |
| zap: every RX device conducting (esd) | at most 10 ns | 3.49 ns | ss_hot | met |
| hold node time constant (esd) | at least 1 us | 1.61 us | ff_hot | met |
| junction forward bias at 20 dBm TX, 0.9 GHz (p1db, project row) | at most 0.5 V | 0.72 V | ss_cold | missed at ss_cold |
| junction forward bias at 20 dBm TX, 1.8 GHz (det, project row) | at most 0.5 V | 0.71 V | ss_cold | missed at ss_cold |
| detector margin at 20 dBm (det) | at least 0 V | at least 3.66 V | ff_hot | met |
| detector margin under mismatch (det) | at least 0 V | at least 3.66 V | ff_hot, sample 5 | met in all ten samples |
| detector threshold (det) | at most 6 V | above 6.72 V | tt | missed at every corner (above 6.47 to 6.72 V) |
| supply current (idd) | at most 1 uA | 0.003 uA | tt | met |
| whole-circuit loss 1 us after each select edge, tt (mode) | at most 2 dB | 1.36 dB on the schematic | tt | missed on the drawn core (2.81 to 3.82 dB over the corners); met on the schematic |
| the same at every corner (mode) | at most 2 dB | 1.84 dB on the schematic | ss_hot | missed on the drawn core (2.81 to 3.82 dB); met on the schematic |
| model against transistors, RX loss | at most 0.3 dB | no figure | | the model is not built yet |
| drawn RX core alone: RX noise figure at 1.8 GHz (rx_core, extracted) | at most 1.6 dB | 1.21 dB | ss_hot | met (0.77 to 1.21 dB); DRC clean, LVS matched |

The switch devices of the RX core are drawn a second time, as one column of rows that share
their buses (`doc/layout.rst`). The drawn core still adds 1.61 pF over its schematic at ANT in
RX mode at 1.8 GHz and 0.61 pF in TX mode (`make capacitance`, tt, commit 8c897c9), against
0.3 pF meant, and its zap path has 1.15 ohm of wiring (`make metal`), against 0.3 ohm. That is why
the drawn core misses the rows that the table marks so, and why the riesel_guard rows stay on
the schematic; `doc/design_notes.rst` ("The drawn RX core, second drawing") records the
attempts.

The RX arm takes the zap through frequency feeds from ANT to every RX gate. On the schematic,
which leaves out the drawn core's 1.15 ohm of zap-path wiring (1.38 V at 1.2 A, `make metal`),
ANT stays under 6 V at tt and ss_cold and reaches 6.61 V at ss_hot and 7.29 V at ff_hot, where
the top RX series device, whose gate cannot rise above ANT, runs saturated; with the wiring's
drop added, tt misses 6 V as well. The det and p1db benches run at a tolerance where the gate
means behind the feeds' resistors no longer move (reltol 1e-6 with trtol 7000). There no node
rises 20 mV under a 20 dBm tone, and none up to the highest step of 6.5 to 6.7 V of ANT peak:
the threshold string takes ANT through a 10 ns low-pass and never conducts under a tone, so the
margin is met and the threshold row, read from tones, is missed. The string's own drop at 2 uA,
the zap's threshold, is 5.39 V at ss_cold. Every junction at 20 dBm stays under 0.5 V at tt,
ss_hot and ff_hot; at ss_cold the on TX series arm's p-wells and the deep n-well limit stand
0.60 to 0.72 V forward on the shared deep n-well's swing. The kit spiral at ANT is the 9.9 nH
one. `doc/design_notes.rst` reads the zap device by device and records each attempt.

A zap on ANT while the switch is powered in TX mode reaches the power amplifier: the TX pin
follows ANT through the on TX series arm and peaks at 4.5 V at tt and 5.1 V at ff_hot (4.2 to
5.1 V over the corners) for the pulse's 100 ns, with TX on 50 ohm (zaptx bench, schematic,
sign-off run of 8c897c9). Size the amplifier's output protection for it. In that zap the
largest terminal pair inside the switch is 3.55 V at tt and 3.89 V at ff_hot, against 3.6 V. In
RX mode (`make zaprx`, TX on 50 ohm) the TX pin stays under 0.1 V and the largest pair is 3.8 to
4.5 V.

The nf bench prints two figures at 1.8 GHz in RX mode. `rx_nf_1g8_db`, the row's figure, is
ngspice's .noise figure with both ports referred to 290 K. `rx_nf_passive_1g8_db` is the figure
that a passive network reaches at the corner's temperature, 1 + (1/G_A - 1) T/T0, from the same
deck's available gain: 0.41 to 0.68 dB over the corners on the schematic. The kit's nfet_01v8
makes only 78 to 83% of its thermal noise at V_DS = 0, so .noise reads 0.03 to 0.04 dB low here;
quote the passive figure. See "RX noise figure below the passive bound" in
`doc/design_notes.rst`.

The crossings that the specification's ranges allow beyond the four locked corners were run once
outside CI; `doc/crossings.rst` records them.

## Ports

| pin | kind | notes |
|---|---|---|
| ANT | RF, DC at 0 V | antenna pad; a zap enters here |
| TX | RF, DC at 0 V | from the power amplifier, up to 20 dBm |
| RX | RF, DC at 0 V | to the low-noise amplifier |
| TXEN, RXEN | CMOS inputs, 0 or VDD | TX mode is (1, 0), RX mode (0, 1), isolation (0, 0); (1, 1) is not allowed |
| VDD | 1.62 to 1.98 V | select drivers and deep n-well bias only |
| VSS | ground | shunt returns, hold network, substrate |

## Use

You need the sign-off tool `signoff` on your PATH, ngspice 45 and the sky130A kit under
$PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

Set up and run the sign-off:

    python3 -m pip install -r requirements.txt
    make signoff

Test it (the build, the measurement tests, then `signoff run` on each configuration in signoff/):

    bash .ci/run

While you design, run one bench at one corner with `make sim BENCH=sp CORNER=tt`; `make zaprx
CORNER=tt` runs the zap powered in RX mode. `make layout`
draws the RX core into build/layout/ and extracts it (see `doc/layout.rst`); `signoff sim
doc/extracted.toml sp --corner tt` runs a bench on the whole switch with that extracted core,
`make capacitance` prints the effective antenna capacitance of the schematic and of the drawn
core in both modes and bands, and `make metal` prints the wiring drop of its zap path. `make
bound` prints the zap bound of each candidate sizing from the kit's output curves (a hand model,
not a simulation) beside the esd and sp figures of the last `make signoff`.

## Layout of the project

| folder | content |
|---|---|
| ip/ | hand-written subcircuits: riesel_guard.spice only instantiates the blocks; rx_core.spice holds the RX series stack and the RX shunt, and with detector.spice makes the RX core, drawn as one cell |
| layout/ | the RX core's gdstk script, the generator of its LVS schematic, Magic's extraction script and the generator of the extracted netlist that the whole switch can simulate |
| benches/ | ngspice decks and their Python post scripts |
| measure/ | the measurement code the post scripts use (raw reader, netlist reader, junction check, S-parameters, loss, compression) |
| tools/ | kit tables (kit_tables.py), first-cut sizing (sizing.py), the zap bound (bound.py) with its netlist reader (arm_netlist.py), the antenna capacitance print (antenna_cap.py) and the wiring drop of the drawn zap path (metal_drop.py) |
| tables/ | kit tables per corner, generated by tools/kit_tables.py |
| signoff/ | the sign-off configurations (riesel_guard, rx_core), the locked limits and the pending list |
| doc/ | design review table, design notes, the layout guide, the crossing corners, the configuration that runs the switch on the drawn core, and a picture of the layout |
| tests/ | tests of the measurement code, the post scripts, the tables, the sizing, the bound and the layout script |

## Benches

| bench | analysis | figures |
|---|---|---|
| sp | AC, both modes, 0.5 to 3 GHz, three excited ports; scikit-rf reads the runs | TX and RX loss, isolation, antenna return loss |
| nf | .noise at 1.8 GHz in RX mode, ports referred to 290 K, noiseless load, and AC for the available gain | RX noise figure from .noise and the passive bound |
| share | AC at 0.9 GHz in TX mode | each off device's swing share and gate offset |
| arms | AC of each TX stack alone and of the RX core in each mode at 1.8 GHz | shunt capacitance and on-resistance |
| p1db | transient at 0.9 GHz, TX mode, detector live, 0/20/22/24 dBm steps of 1.2 us, then every node over the 20 dBm step's last 300 ns | input 1 dB compression, bus and gate shifts, drift at each step's end, the top gate's mean and current, every junction's forward bias at 20 dBm |
| esd | 1.2 A, 100 ns zap into ANT, every other pin floating | ANT peak, largest terminal pair, largest forward bias of any junction, turn-on time, H's rise and hold time constant |
| zaptx | the same zap, powered in TX mode: VDD through 2 ohm with 1 nF, TX and RX on 50 ohm | ANT, TX and RX peaks, the RX shunt gate's peak, largest terminal pair, largest junction forward bias |
| det | TX tone in five 1.2 us steps at each of 0.9 and 1.8 GHz, from 20 dBm to above 6 V of ANT, TX mode, powered; then every node over a 20 dBm tone's last 300 ns | detector threshold (both ends of its step) and margin, string drop, the top gate's mean and current, every junction's forward bias at 20 dBm |
| idd | transient in TX, RX and isolation modes, 12 us each, the last microsecond read | supply current |
| mode | transient TX to RX to TX with tones | loss 1 us after each select edge |
| core (rx_core) | .noise at 1.8 GHz of the extracted RX core alone, RX mode | RX noise figure of the drawn core |

The share and arms benches are design aids that no row reads, so `signoff run` does not run them.
The det and p1db benches run at reltol 1e-6 with trtol 7000, where the gate means behind the
feeds' resistors no longer move (see "Gate means that were the integrator's" in
`doc/design_notes.rst`). Every AC and noise bench includes the wells' settings
(`benches/wells.inc`, `benches/wells_arms.inc`).
