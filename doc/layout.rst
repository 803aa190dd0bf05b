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

``layout/netlist.py`` reads the three blocks from both files, checks every line (kit model, node count, a
positive ``w`` and ``l``), flattens them under ``rx_core`` and merges the nodes that an
estimated wire joins. Each device then goes where its body net says:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Schematic device
     - Drawn as
   * - nfet of ``rx_series`` or ``rx_shunt``
     - a switch device in a p-well of its own, in its block's deep n-well; the stack is ordered
       from ANT by drain and source
   * - nfet or resistor whose body is a p-well net (one with a pw2dn diode)
     - a p-well island with a p-tap ring on that net, in a deep n-well of the detector row
   * - resistor whose body is a deep n-well net
     - a resistor over an n-well tied to that net
   * - nfet or resistor on VSS
     - a substrate island with a VSS tap ring
   * - ``cap_mim_m3_1``
     - a MIM of the schematic's w by l; the top plate is the first node
   * - plain R and C lines
     - nothing: the drawn wires and plates replace the estimates
   * - pw2dn and ps2dn diodes
     - nothing drawn apart: they are the wells' own junctions

A switch device has its fingers (``w/nf`` wide, ``nf x m`` of them) in about twelve rows with
shared diffusion. Resistors longer than 40 um are drawn as equal segments in series, side by
side; devices of one kind sit side by side in the order of the schematic, so that matched
resistors and the threshold string's units share one row. An added device, a new size or a
new MIM needs no edit of the script; a device that fits none of the rows above stops it with
the reason.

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
   * - switch stacks
     - ANT spine, the five RX series devices in one deep n-well, the RX spine, the shunt in its
       own deep n-well, the VSS spine. Each device has a p-tap ring on its body net; each deep
       n-well has an n-tap ring and a substrate ring.
   * - routing channel
     - one met2 track a net; met3 risers from the stacks below, met1 risers from the row above,
       met5 risers from the MIMs
   * - detector row
     - the detector's deep n-well (string, follower and hold-diode p-wells), the n-well under the
       resistors whose body is ZDNW, the substrate resistors and the four bus-path nfets, each in
       its tap ring
   * - MIM shelves
     - every MIM; the gate feeds' MIMs take the lowest shelves

Inside a switch device, drain and source strips alternate in met1 over the fingers. Each strip
reaches only into the bus of its own kind; the buses between rows are met2 and met3, and run
out to the spines of met3, met4 and met5 between devices. The gate fingers join a poly bar with
li along it, contacted in met1 at both ends of every row.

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
     - met5 of the ANT spine, met2 track
     - the zap enters at the spine
   * - RX
     - met5 of the RX spine, met2 track
     - between the series stack and the shunt
   * - VSS
     - met5 of the VSS spine, met2 track
     - the shunt's source and every substrate ring
   * - GSERIES, GSHUNT
     - met2 track
     - gate buses from the select drivers
   * - ZDNW
     - met2 track
     - series and detector deep n-wells, the resistor n-well
   * - VDD
     - met2 track
     - the two deep n-well bias resistors

The zap path
------------

The 1.2 A path runs ANT spine, series devices, RX spine, shunt, VSS spine. Met1 carries it only
along the 5 um strips over the fingers; the lateral current is in upper metal. The densities
below take the drawn widths and SKY130's thicknesses (met1 and met2 0.36 um, met3 and met4
0.845 um, met5 1.26 um).

============================== ===================================== ========== ===============
Segment                        Metal and width                       Current    Density
============================== ===================================== ========== ===============
ANT, RX and VSS spines         met3 + met4 + met5, 14 um             1.2 A      29 mA/um^2
spines between devices         met3 + met4 + met5, 7.4 um            0.2 A      9 mA/um^2
bus between two rows           met2 + met3, 3 um                     0.2 A      56 mA/um^2
strip over a finger pair       met1, 0.26 um, 5 um long              4 to 5 mA  43 to 51 mA/um^2
============================== ===================================== ========== ===============

The extraction carries the path's metal, contact and via resistance, so the zap figures of the
extracted core include it.

What the extraction carries
---------------------------

The extracted netlist has the kit devices with drawn junction areas, every wire as resistors
(about 43,000) and capacitors, and no inductance. The well junctions that the schematic draws
as pw2dn and ps2dn diodes come out as linear capacitors: Magic counts 120 aF/um^2 for a p-well
over its deep n-well and for a deep n-well over the substrate, with no voltage dependence and
no diode. The kit's cards carried no forward current in ngspice either. From the sign-off run:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Junction
     - Extracted
     - Schematic diode
   * - p-well to ZDNW, each 2.5 mm series device
     - 297 fF
     - pw2dn, 1375 um^2
   * - p-well to ZDNW, top series device (its p-well is UPPER)
     - 374 fF
     - pw2dn, 1650 um^2
   * - ZDNW to VSS: both deep n-wells and the resistor n-well
     - 3.23 pF
     - ps2dn, 9600 um^2 (the stack's only)
   * - shunt p-well to its deep n-well
     - 220 fF
     - pw2dn, 825 um^2
   * - shunt deep n-well to VSS
     - 271 fF
     - ps2dn, 1600 um^2

The drawn p-wells are larger than the schematic's areas, since they hold the buses between
rows, the gate collectors and the tap ring; ZDNW also carries the 160 x 46 um n-well under the
resistors whose body the schematic puts on the deep n-well.

Two more figures that the schematic does not have:

- The strips and buses add 0.47 to 0.59 pF from drain to source across each series device, and
  0.33 pF across the shunt (RX to VSS). The feed-forward MIMs were graded against the schematic's
  wire estimates of 5 to 20 fF, so the TX-mode share of the off stack needs the extracted core.
- Magic counts the MIM's met4 top-plate straps against the met3 plate too, and adds about 0.75%
  of each MIM's value between its plates. The straps cover only a band every 20 um for this
  reason; a full met4 plate added 4%.

Results
-------

``core_rx_nf`` from ``signoff run signoff/rx_core.toml`` on the extracted layout (2026-12-21,
with every inner net labelled, which moves the extraction's resistor network slightly: 0.73 dB
at tt before), against the same bench run by ``signoff sim ... --schematic`` on a copy of that
configuration whose schematic is ``ip/rx_core.spice``, estimates and well diodes included:

========== ================= ==================
Corner     Extracted (dB)    Schematic (dB)
========== ================= ==================
tt         0.75              0.28
ss_hot     0.96              0.40
ss_cold    0.58              0.21
ff_hot     0.94              0.38
========== ================= ==================

The row's limit is 1.6 dB, and the sign-off run passes. A run of the same bench at ss_hot that
wrote every element's share (1.2 um gate tracks, 0.98 dB) put 80% of the output noise on the
source, 4.7% on the wiring of the switch gates, about 5% on the wiring along the path and 2% on
the kit resistors.

The whole switch on the drawn core
----------------------------------

``signoff sim doc/extracted.toml sp nf mode idd esd p1db det --corner tt,ss_hot,ss_cold,ff_hot
--samples 0`` ran every bench that a row reads on the whole switch with this core's extracted
netlist (capacitance only, wire resistance left out), on 2026-12-21, with the circuit of this
commit; the schematic column is the sign-off configuration's run of the same benches on the same
day. Mismatch samples were not run on the drawn core. Worst over the four corners:

================================================ ======== ===================== ====================
Row (bench)                                      Limit    Extracted core        Schematic
================================================ ======== ===================== ====================
RX noise figure at 1.8 GHz (nf)                  1.6 dB   0.67 dB, ss_hot       0.69 dB, ss_hot
TX loss at 1.8 GHz (sp)                          1.5 dB   1.44 dB, ss_hot       1.10 dB, ss_hot
ANT to RX isolation, TX mode (sp)                20 dB    49.0 dB, ss_hot       52.0 dB, ss_hot
antenna return loss, 0.9 to 1.8 GHz (sp)         10 dB    4.18 dB, ss_hot       5.75 dB, ff_hot
TX 1 dB compression at 0.9 GHz (p1db)            20 dBm   above 23.98 dBm       above 23.98 dBm
whole-circuit loss after a select edge (mode)    2 dB     3.65 dB, ss_hot       1.62 dB, ss_hot
zap: ANT peak (esd)                              6 V      6.71 V, ff_hot        7.15 V, ff_hot
zap: largest terminal pair (esd)                 3.6 V    4.59 V, ff_hot        4.89 V, ff_hot
zap: well forward bias (esd)                     0.5 V    0.85 V, ss_cold       0.85 V, ss_cold
zap: every RX device on (esd)                    10 ns    3.45 ns, ff_hot       3.31 ns, ss_hot
hold time constant (esd)                         1 us     1.71 us, ff_hot       1.61 us, ff_hot
detector threshold (det)                         6 V      0.77 V, tt            1.49 V, ss_cold
detector margin at 20 dBm (det)                  0 V      -1.98 V, ss_cold      -1.39 V, tt
supply current at tt (idd)                       1 uA     0.005 uA              0.003 uA
================================================ ======== ===================== ====================

The drawn core misses the two function rows, which the schematic meets: the mode bench's loss,
all of it in RX mode at 1.8 GHz, is 2.86 dB at tt and 2.48 to 3.65 dB over the corners. The TX
loss meets its row with 0.06 dB to spare. The layout adds about 1.6 pF at the antenna and RX node in
RX mode; "The switch on the drawn RX core" in ``doc/design_notes.rst`` breaks it down and records
the attempts. The zap figures lie within 0.45 V of the schematic's, but they leave out the
wiring's 1.76 V at 1.2 A. The rows of ``signoff/riesel_guard.toml`` therefore stay on the
schematic until the switch devices are drawn again.

The det bench took about 29 minutes a run on the extracted core with four runs in parallel,
against its 30 minute limit; its first attempt, with eight runs sharing the machine, stopped at
that limit and was run again with the det bench alone.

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

The rows of ``signoff/riesel_guard.toml`` are judged on the drawn core: its ``[[cell]]`` entry
names ``build/layout/rx_core_extracted.spice``, which ``make layout`` writes from Magic's
extraction with capacitance only. ``layout/extracted.py``

- merges each device's fingers into one instance with ``m`` (3,093 fingers become 41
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
  counts for the p-wells; the drawn p-wells are 1.5 to 1.8 times the schematic's estimates.
- keeps every other capacitance: 981 wiring capacitors, 10.7 pF in all.

Wire resistance is left out. Magic's extraction with resistance has 63,000 resistors and
3,000 finger transistors; an operating point of it with 1.2 A into ANT did not converge in 30
minutes, and the transient benches would take hours a run. ``make metal`` measures what that
leaves out: it forces 1.2 A into ANT of both extractions of the same layout, with every
transistor as a resistor of 1 kohm um over its width, and prints the difference. On this layout
at tt the wiring adds 1.76 V at 1.2 A, 1.46 ohm, to the zap path; the zap figures of the switch
leave it out. The core's noise row in ``signoff/rx_core.toml`` still runs on the extraction with
resistance.

What is not done
----------------

- Density and antenna rules were not run.
- The whole switch simulates the core without wire resistance (see above).
- The pads and the connections to the TX arm are not drawn; the ports are labelled where the
  level above joins them.
- Mismatch was not simulated on the extracted core.
