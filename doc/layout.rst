RX core layout
==============

The RX core is the RX series stack, the RX shunt device and the zap detector (``rx_series``,
``rx_shunt`` and ``detector`` in ``ip/rx_core.spice``), drawn as one cell, ``rx_core``. The
script ``layout/rx_core.py`` draws it with gdstk and takes every size from the schematic, so
the layout follows the schematic whenever you rebuild it.

.. image:: rx_core_layout.png
   :width: 45%

Building it
-----------

Run ``make layout``. It writes four files; none is committed.

============================================= ==================================================
File                                          What it is
============================================= ==================================================
``build/layout/rx_core.gds``                  the drawn cell, by ``layout/rx_core.py``
``build/layout/rx_core_lvs.spice``            the schematic that LVS compares, by
                                              ``layout/netlist.py``
``build/layout/magic/rx_core_magic.spice``    Magic's flat extraction with capacitance, by
                                              ``layout/extract.tcl``
``build/layout/rx_core_extracted.spice``      the netlist that the whole switch simulates, by
                                              ``layout/extracted.py``
============================================= ==================================================

The schematic is ``ip/rx_core.spice`` (rx_core, rx_series, rx_shunt) and ``ip/detector.spice``;
the detector has a file of its own because the det bench also takes it alone.

``make all`` runs the same target, so CI builds the layout before it signs off. To redraw the
picture above, run ``python3 layout/rx_core.py --png doc/rx_core_layout.png``.

Checking it
-----------

``signoff run signoff/rx_core.toml`` runs Magic's and KLayout's DRC, netgen's LVS, Magic's
extraction with wire resistance (``parasitics = "rc"``) and the core bench ``benches/core.sp``
at the four corners of the locked row ``core_rx_nf``. ``signoff extract signoff/rx_core.toml
rx_core`` writes the extracted netlist to ``build/extracted/rx_core.spice`` in about two minutes.

How the script reads the schematic
----------------------------------

``layout/netlist.py`` reads the three blocks from both files, checks every line (kit model, node
count, a positive ``w`` and ``l``), flattens them under ``rx_core`` and merges the nodes that an
estimated wire joins. The script then takes the switch devices by walking from ANT to VSS
through the nfets of ``rx_series`` and ``rx_shunt``; every other device goes where its body net
says:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Schematic device
     - Drawn as
   * - nfet on the chain from ANT to VSS
     - one row of the switch column, in its block's deep n-well
   * - other nfet or resistor whose body is a p-well net (one with a pw2dn diode)
     - a p-well island with a p-tap ring on that net, in a deep n-well of the detector row
   * - nfet whose body is a deep n-well net
     - a p-well island on that net in a deep n-well of the same net
   * - resistor whose body is a deep n-well net
     - a resistor over an n-well tied to that net
   * - nfet or resistor on VSS
     - a substrate island with a VSS tap ring
   * - ``cap_mim_m3_1``
     - a MIM of the schematic's w by l; the top plate is the first node
   * - ``cap_mim_m3_2`` over a ``cap_mim_m3_1`` of its size with the plates swapped
     - one stacked MIM: met3, met4 and met5 plates
   * - plain R and C lines
     - nothing: the drawn wires and plates replace the estimates
   * - pw2dn and ps2dn diodes
     - nothing drawn apart: they are the wells' own junctions

Resistors longer than 40 um are drawn as equal segments in series, side by side; devices of one
kind sit side by side in the order of the schematic, so that matched resistors and the
threshold string's units share one row. An added device, a new size or a new MIM needs no edit
of the script; a device that fits none of the rows above stops it with the reason.

The schematic that LVS compares
-------------------------------

``layout/netlist.py`` writes ``build/layout/rx_core_lvs.spice`` from ``ip/rx_core.spice``, and
says so in its first lines. It keeps the four subcircuits and every kit device, drops the plain
R and C lines and the kit's well diodes, and names each pair of nodes that an estimated wire
joined as one net. An estimated wire between two ports stops it, since the drawn cell cannot
short two ports. LVS then compares devices, sizes and wiring; resistor bodies are not compared.

Reading the layout
------------------

From the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Region
     - Contents
   * - switch column
     - the VSS strap; the shunt's row in its own deep n-well; the RX bus; the five RX series rows
       in one deep n-well, the 2.5 mm devices below the 3 mm one; the ANT strap. Each deep
       n-well has an n-tap ring and a substrate ring. Gates, bodies, stack nodes and well rings
       rise in the margin on the right.
   * - routing channel
     - one met2 track a net; met3 risers from the column below, met1 risers from the row above,
       met5 risers from the MIMs
   * - detector row
     - the detector's deep n-wells (string, follower, hold diode and other p-wells), the
       n-well under the resistors whose body is ZDNW, the substrate resistors and nfets, each
       in its tap ring
   * - MIM shelves
     - every MIM; stacked MIMs take the top shelves, since their met5 plates leave no way down
       for the risers of MIMs above them

Each switch device is one row of fingers, ``w/nf`` wide and ``nf x m`` of them, drains up. The
rows are stacked so that the bus between two rows is the node that they share: the sources of
one row and the drains of the row below land on the same met2 and met3 bus, and the zap current
crosses the bus on its short side. Drain strips end in a via1 landing under the bus above their
row; source strips reach into the bus below. Each strip is met1 over li with a contact column
along its whole length. The gate bar runs above the drains in poly with li and a met1 strap
over its whole length, and leaves the row on the right. A body tap stands every 56 fingers and
at both ends, so that no diffusion lies 15 um or more from a tap (LU.2.1); the p-well is the row
itself, 0.35 um beyond its diffusion. Each bus keeps its vias in short clusters (see "The zap
path").

Ports and net names
-------------------

Every net of the channel carries its schematic name on its met2 track: ports as pins (69/16),
inner nets as plain text (69/5), with the block's instance joined by an underscore
(``xdetector_p`` for the detector's node ``p``). Magic names the extracted nets by these labels,
which is how ``layout/extracted.py`` finds each device's schematic twin. The nodes between two
stacked devices of the RX series stack are rx_core nets of their own (``node1``, ``upper``,
``mid``, ``node4``) so that the benches can probe them in either netlist.

.. list-table::
   :header-rows: 1
   :widths: 18 37 45

   * - Port
     - Where it is labelled
     - Notes
   * - ANT
     - met5 of the ANT strap, at its middle
     - the zap enters here; the level above joins its pad to the strap
   * - RX
     - met3 of the RX bus, at its middle
     - between the series stack and the shunt
   * - VSS
     - met5 of the VSS strap, at its middle
     - the shunt's source; the substrate rings join it through the channel
   * - GSERIES, GSHUNT
     - met2 track
     - gate buses from the select drivers
   * - ZDNW
     - met2 track
     - series and detector deep n-wells, the resistor n-well
   * - VDD
     - met2 track
     - the deep n-well bias resistors

ANT, RX and VSS carry no second label on the channel: the extraction with wire resistance takes
a port where its label stands, and the zap current enters and leaves at the straps.

The zap path
------------

The 1.2 A path runs ANT strap, the five series rows and the buses between them, the RX bus,
the shunt's row, VSS strap. Lateral current flows only in the two straps; everywhere else it
crosses a bus. The densities below take the drawn widths and SKY130's thicknesses (met1 and met2
0.36 um, met3 and met4 0.845 um, met5 1.26 um).

============================== ===================================== ========== ===============
Segment                        Metal and section                     Current    Density
============================== ===================================== ========== ===============
ANT strap, each side           met2 to met5 over 3 um, met5 over 6   0.6 A      34 mA/um^2
VSS strap, each side           met2 to met5 over 3 um, met5 over 24  0.6 A      15 mA/um^2
bus between two rows           met2 + met3 across 235 um             1.2 A      4 mA/um^2
strip of a series device       met1, 0.26 um, 5 um long              4.8 mA     51 mA/um^2
strip of the shunt             met1, 0.26 um, 5 um long              8 mA       85 mA/um^2
============================== ===================================== ========== ===============

``make metal`` prints the wiring's resistance in the path (see "The netlist that the switch
simulates"): 1.15 ohm at tt, 1.38 V at 1.2 A, against 1.46 ohm on the first drawing. Its node
voltages put 0.15 ohm in the ANT strap, 0.14 to 0.15 ohm in each of the four buses between
series rows, 0.23 ohm in the RX bus and 0.17 ohm in the VSS strap. Within a bus nearly all of it
lies between each finger's terminal and its strip: the extraction puts 39 to 117 ohm there, once
for each finger and side. Wider metal cannot take that out; more contacts a finger or fewer,
wider fingers would.

The extraction with wire resistance joins two metal layers at one point for each connected via
array. A bus whose vias fill one band along its whole length therefore conducts in its lowest
layer only: the first column drawing, with such bands, read 5.04 ohm. The vias now stand in
clusters of three columns with a gap, each cluster joining the layers where it stands.

What the extraction carries
---------------------------

The extracted netlist has the kit devices with drawn junction areas, every wire as resistors
and capacitors, and no inductance. The well junctions that the schematic draws as pw2dn and
ps2dn diodes come out as linear capacitors: Magic counts 120 aF/um^2 for a p-well over its deep
n-well and for a deep n-well over the substrate, with no voltage dependence and no diode. The
kit's cards carried no forward current in ngspice either. Areas as Magic counts them, against
the schematic's:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Junction
     - Drawn
     - Schematic diode
   * - p-well to ZDNW, each 2.5 mm series device
     - 1292 to 1328 um^2
     - pw2dn, 1375 um^2
   * - p-well to ZDNW, 3 mm top series device
     - 1704 um^2
     - pw2dn, 1650 um^2
   * - ZDNW to VSS: the stack's deep n-well, the resistor n-well and the detector's deep n-well
     - 22,640 um^2
     - ps2dn, 12,600 um^2
   * - shunt p-well to its deep n-well
     - 827 um^2
     - pw2dn, 825 um^2
   * - shunt deep n-well to VSS
     - 1685 um^2
     - ps2dn, 1600 um^2

The first drawing's p-wells were 1.8 times the schematic's, since they held the buses between
its rows of fingers and a tap ring. ZDNW still carries the 160 x 46 um n-well under the
resistors whose body the schematic puts on the deep n-well.

Two more figures that the schematic does not have:

- The strips add 0.47 to 0.64 pF from drain to source across each series device, and 0.38 pF
  across the shunt (RX to VSS): li and met1 strips 0.18 to 0.27 um apart along every finger,
  about 0.16 fF for each um of facing edge. The feed-forward MIMs were graded against the
  schematic's wire estimates of 5 to 20 fF, so the TX-mode share of the off stack needs the
  extracted core.
- Magic counts the MIM's met4 top-plate straps against the met3 plate too, and adds about 0.75%
  of each MIM's value between its plates. The straps cover only a band every 20 um for this
  reason; a full met4 plate added 4%. A stacked MIM has full plates on all three layers, whose
  extra capacitance lies between its own two nets.

Results
-------

``core_rx_nf`` from ``signoff run signoff/rx_core.toml`` on the extracted layout (2026-12-21),
against the same bench on the first drawing and, through ``signoff sim ... --schematic`` on a
copy of that configuration whose schematic is ``ip/rx_core.spice``, on the schematic:

========== ================= =================== ==================
Corner     Column (dB)       First drawing (dB)  Schematic (dB)
========== ================= =================== ==================
tt         1.06              0.75                0.28
ss_hot     1.31              0.96                0.40
ss_cold    0.83              0.58                0.21
ff_hot     1.30              0.94                0.38
========== ================= =================== ==================

The row's limit is 1.6 dB, and the sign-off run passes. With the repaired RX arm and the
stacked feed MIMs (``signoff run signoff/rx_core.toml`` on commit 6936341) the column gives 0.97,
1.21, 0.77 and 1.20 dB at tt, ss_hot, ss_cold and ff_hot. The gate nets' channel tracks are 0.6 um
wide: 2 um tracks gave 0.77 to 1.22 dB but added 0.034 pF at ANT. The rest of the rise over the
first drawing comes with the gate straps, which now run the length of a 235 um row from one end
(not isolated further).

The antenna capacitance
-----------------------

``make capacitance`` runs the sp bench at tt on the sign-off configuration (schematic) and on
``doc/extracted.toml`` (drawn core), each into a run folder of its own, and prints the
effective capacitance at ANT of both and their difference, in RX and TX mode at 0.9 and 1.8
GHz. The capacitance is Im(Y)/w of the admittance into ANT with TX and RX on 50 ohm, less the
100 fF pad; the antenna spiral stays in, so only the difference between the two netlists is the
layout's. ``CORNER=ss_hot make capacitance`` takes another corner. On 2026-12-21 at tt:

======== ========= ================= ================= ==============
Mode     GHz       Schematic (pF)    Drawn core (pF)   Added (pF)
======== ========= ================= ================= ==============
RX       0.9       -3.66             -2.22             +1.44
RX       1.8       0.89              2.33              +1.44
TX       0.9       -4.57             -3.91             +0.65
TX       1.8       -0.03             0.62              +0.65
======== ========= ================= ================= ==============

With the stacked feed MIMs and the repaired RX arm of commit 8c897c9 the same print gives 1.34 /
2.94 pF in RX mode at 1.8 GHz (schematic / drawn, +1.61 pF) and 0.55 / 1.16 pF in TX mode
(+0.61 pF). The first drawing added 1.74 pF in RX mode and 0.83 pF in TX mode. Removing classes of Magic's
capacitance from the drawn netlist one at a time gives the shares of what was left in RX mode at
1.8 GHz with 1.48 pF added (before the ANT strap and the ANT and RX tracks were narrowed): the
gate nets' capacitance to VSS 0.76 pF (the feed MIMs' plates, which the schematic has too, most
of it), the off shunt's strips from RX to VSS 0.35 pF, ANT and the stack nodes to VSS 0.29 pF,
the feed MIMs' top-plate nets to VSS 0.18 pF, and everything on ZDNW 0.07 pF.

The whole switch on the drawn core
----------------------------------

``signoff sim doc/extracted.toml BENCH --corner C --samples 0`` ran every bench that a row reads
on the whole switch with this core's extracted netlist (capacitance only, wire resistance left
out), on 2026-12-21: sp, nf, mode and esd at the four corners, idd, det and p1db at tt. The
schematic column is the sign-off configuration's run of the same benches with the circuit of the
first drawing. Mismatch samples were not run on the drawn core. These runs took the circuit
and benches from before the RX arm's repairs and the converged det and p1db decks: the det
figures there read the solver's gate current at reltol 1e-3 (design notes, "Gate means that
were the integrator's"), and the whole switch was not run again on the drawn core with the
repaired circuit. Worst over the corners run:

================================================ ======== ===================== ====================
Row (bench)                                      Limit    Drawn core            Schematic
================================================ ======== ===================== ====================
RX noise figure at 1.8 GHz (nf)                  1.6 dB   0.65 dB, ss_hot       0.69 dB, ss_hot
TX loss at 1.8 GHz (sp)                          1.5 dB   1.34 dB, ss_hot       1.10 dB, ss_hot
ANT to RX isolation, TX mode (sp)                20 dB    50.0 dB, ss_hot       52.0 dB, ss_hot
antenna return loss, 0.9 to 1.8 GHz (sp)         10 dB    4.83 dB, ss_hot       5.75 dB, ff_hot
whole-circuit loss after a select edge (mode)    2 dB     3.21 dB, ss_hot       1.62 dB, ss_hot
zap: ANT peak (esd)                              6 V      6.70 V, ff_hot        7.15 V, ff_hot
zap: largest terminal pair (esd)                 3.6 V    4.60 V, ff_hot        4.89 V, ff_hot
zap: well forward bias (esd)                     0.5 V    0.85 V, ss_cold       0.85 V, ss_cold
zap: every RX device on (esd)                    10 ns    3.45 ns, ss_hot       3.31 ns, ss_hot
hold time constant (esd)                         1 us     1.71 us, ff_hot       1.61 us, ff_hot
supply current at tt (idd)                       1 uA     0.004 uA              0.003 uA
TX 1 dB compression at 0.9 GHz (p1db), tt       20 dBm   above 23.98 dBm       above 23.98 dBm
detector threshold (det), tt                     6 V      0.60 V                1.49 V, ss_cold
detector margin at 20 dBm (det), tt              0 V      -2.03 V               -1.39 V, tt
================================================ ======== ===================== ====================

The drawn core still misses the two function rows, which the schematic meets: the mode bench's
loss, all of it in RX mode at 1.8 GHz, is 2.50 dB at tt and 2.21 to 3.21 dB over the corners
(2.48 to 3.65 dB on the first drawing). With the repaired RX arm, the stacked feed MIMs and the
9.9 nH spiral (circuit of commit 8c897c9, ``signoff sim doc/extracted.toml mode sp``, four
corners) it is 2.81 to 3.82 dB, the RX loss at 1.8 GHz 2.67 to 3.32 dB, the TX loss 1.33 to
1.54 dB (over its 1.5 dB row at ss_hot) and the return loss 3.6 to 4.4 dB. The zap figures leave out the wiring's 1.38 V at 1.2 A
(``make metal``). The rows of ``signoff/riesel_guard.toml`` therefore stay on the schematic.

What the first layouts showed
-----------------------------

**Drain and source strips through every row.** The first switch device ran each met1 strip
through all rows, so drain and source strips faced each other over the whole device. The off
shunt then put 465 fF from RX to VSS and the core's noise figure was 1.72 dB at ss_hot, over the
row. Each strip now reaches only its own bus: 1.28 dB.

**Gate wiring in series with the feed MIM's plate.** Each feed MIM's met3 plate, about 240 fF to
the substrate, sits on its gate, as the schematic intends. Reached through li gate bars fed from
one end, a 0.4 um collector and a 0.6 um track, that plate made the gate wiring 10.6% of the
output noise. Collectors at both ends of every bar, a 0.41 um li bar, 0.6 um collectors, 2 um
tracks for the gate nets and MIM risers placed near their gates brought it to 4.7% with 1.2 um
tracks (0.98 dB), and 2 um tracks to 0.95 dB.

The netlist that the switch simulates
-------------------------------------

``doc/extracted.toml`` judges the rows on the drawn core: its ``[[cell]]`` entry names
``build/layout/rx_core_extracted.spice``, which ``make layout`` writes from Magic's extraction
with capacitance only. ``layout/extracted.py``

- merges each device's fingers into one instance with ``m`` (about 3,000 fingers become 41
  transistors), takes each finger's junction areas at the schematic's drain and source, and
  fails when a device's drawn width differs from the schematic's by more than 1%;
- keeps resistor segments as drawn, between nets that end in ``_joint1``, ``_joint2`` and so on;
  the first segment keeps the schematic's name;
- names every device as in the schematic and keeps it under its block's instance
  (``xdut.xcore.xrxseries.xm1``), so that the well settings of ``benches/wells.inc`` and the
  benches' probes hold in both netlists; every net lies at the top of rx_core;
- puts the kit's pw2dn and ps2dn diodes back where the schematic has them, with the area that
  Magic counted between their two nets (its 120 aF/um^2), in place of Magic's linear
  capacitance. The kit's cards give 382 aF/um^2 for a p-well over deep n-well and 77 aF/um^2 for
  a deep n-well over the substrate at zero bias, so the diodes carry more capacitance than Magic
  counts for the p-wells.
- keeps every other capacitance as wiring capacitors.

Wire resistance is left out. Magic's extraction with resistance has 63,000 resistors and 3,000
finger transistors; an operating point of it with 1.2 A into ANT did not converge in 30 minutes,
and the transient benches would take hours a run. ``make metal`` measures what that leaves out:
it forces 1.2 A into ANT of both extractions of the same layout, with every transistor as a
resistor of 1 kohm um over its width, and prints the difference. On this layout at tt the wiring
adds 1.38 V at 1.2 A, 1.15 ohm, to the zap path (1.46 ohm on the first drawing); the zap figures
of the switch leave it out. The core's noise row in ``signoff/rx_core.toml`` still runs on the
extraction with resistance.

signoff's own ``layout`` key in a copy of the sign-off configuration (``[[cell]]`` rx_core with
``layout`` and ``parasitics = "c"``) runs the sp bench on Magic's flat extraction: about 3,000
finger transistors named X0, X1 and so on, and the well junctions as Magic's linear 120 aF/um^2.
It gave 1.38 pF added in RX mode at tt, against 1.48 pF with the kit's diodes on the same
drawing. It carries
neither the kit's well diodes nor the schematic's instance names that the benches probe and that
``benches/wells.inc`` sets, so ``layout/extracted.py``'s netlist stays the one to judge the rows
on, through the ``netlist`` key.

What is not done
----------------

- The drawn core adds 1.44 pF at ANT in RX mode and 1.15 ohm to the zap path, against 0.3 pF
  and 0.3 ohm meant (third review, W2). The shares above say where each lies.
- The detector row and the MIM shelves are still placed by the script's general placer and
  joined by its routing channel; only the switch devices are drawn by hand.
- Density and antenna rules were not run.
- The whole switch simulates the core without wire resistance (see above).
- The pads and the connections to the TX arm are not drawn; the ports are labelled where the
  level above joins them.
- Mismatch was not simulated on the extracted core.
