Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete
cases through it by hand from the kit's model cards and reported only faults they could show. A
second round read the plan and the specification again. This table keeps the findings, what was
done about each, and the test or run that covers it. A name in the last column that starts with
``pending:`` is a key of ``signoff/pending`` and is not built yet.

The first round's fixes (D and S findings) describe the first cut's RX arm. That arm was rebuilt
on frequency feeds after the second round; where a second-round row answers the same case, it
supersedes the first round's fix, and the tests named in both still run.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - Zap at any corner with the RX gates fed only from below the string. The top RX series
       device becomes a source follower whose V_DS is the string drop plus its V_GS, over 3.6 V,
       and ANT reaches about 7.7 V at ss_cold with a 600 um shunt.
     - blocks esd_pair, esd_ant
     - The string only triggers. Feed-forward capacitors lift the floating gates during the edge,
       the gate resistors hold that charge, and isolating diodes from string taps and from H charge
       the series gates and the shunt gate directly. Widths come from Idsat, not Ron.
     - esd bench at every corner (rows esd_ant, esd_pair), printing V_DS, V_DG and V_GS of each RX
       device at ANT's peak and on the plateau
   * - D2
     - Zap at tt. The string carries a few uA at threshold but several mA to charge the gates and
       C_H within the edge, so its drop rises by 1.3 V or more.
     - blocks esd_ant, esd_turn_on
     - The string is sized for the charging current, and the threshold (ff_hot) and the zap drop
       (ss_cold) are budgeted apart.
     - det bench printing the string drop at threshold and at the charging current; esd t_on_ns
       at ss_cold (row esd_turn_on)
   * - D3
     - Unpowered zap at ss_cold, or a powered zap in RX mode. The top TX series device holds most
       of ANT, and body resistors to VSS put all of ANT across every top drain-to-body junction.
     - blocks esd_pair
     - Body resistors return to each device's own source. The off TX arm is three deep with a
       large gate resistor, so it holds ANT during the pulse.
     - esd bench on the whole top level with drivers and floating pins, pair_max_v over every
       transistor, body and well; pending: esd_powered_rx for the powered RX-mode zap
   * - D4
     - After a zap, unpowered select drivers whose rail was charged from the buses turn on and
       drain the gates and H through the select resistors, so tau_H is about 0.15 us.
     - blocks hold_tau
     - C_H, the select resistors and the drivers are sized together, and H feeds only the shunt
       gate through its own isolating diode.
     - esd bench run 5 us past the pulse with the drivers attached, fitting tau on H (row
       hold_tau)
   * - D5
     - ff_hot, TX at 0.9 GHz and 20 dBm. The TX loss is only 0.1 dB, so ANT peaks at 3.1 V rather
       than 2.85 V and the threshold had 0.08 V of margin.
     - degrades det_margin
     - The floor is the measured ANT peak plus 0.35 V, and the det bench takes the higher peak of
       0.9 and 1.8 GHz.
     - det bench at every corner and with 10 mismatch samples at ff_hot (rows det_margin,
       det_margin_mc)
   * - D6
     - ff_hot, TX, 20 dBm. Floating p-wells and a shared deep n-well load the lower nodes, so the
       top off device takes 34 to 42% of the swing and the stacks turn on below 20 dBm.
     - blocks tx_p1db
     - Graded feed-forward MIM capacitors in rx_series and tx_shunt, aiming at 0.2 of the swing
       on each off device.
     - share bench (each off device's share); p1db at ff_hot (row tx_p1db)
   * - D7
     - ss_hot, RX, 1.8 GHz. The on RX series stack's channel to p-well to deep n-well to
       substrate chain adds about 0.6 pF, and S11 comes to -7.5 to -9.8 dB.
     - blocks ant_rl
     - Compact deep n-wells, a narrow TX series arm, and the RX widths traded against the zap.
       The RX-mode return loss still misses at the slow corners and is pending.
     - sp at every corner with junction and well areas (row ant_rl); arms bench printing each
       stack's shunt capacitance
   * - D8
     - ff_hot, TX. Charging a 2 mm gate within 10 ns needs R_G of 1 to 2 kohm, which moves the
       upper off gates off their midpoints and loads the on RX path with R_G/N.
     - blocks tx_p1db or rx_nf, and esd_turn_on
     - R_G follows the floating and loss rules (50 kohm or more); turn-on comes from capacitive
       lift and direct diode charging.
     - nf at ss_hot (row rx_nf); p1db printing the largest gate shift; esd t_on_ns at ss_cold
   * - D9
     - ff_hot, TX, 20 dBm. The series bus carries 0.7 to 1 V of RF from the off gates, and a
       diode from H peak-detects it and lowers the real threshold by about 0.5 V.
     - blocks tx_p1db; the det bench misses it
     - Decoupling MIM on each select bus, and the threshold is measured with an RF tone in TX
       mode with every block attached.
     - p1db printing the H and bus shifts at 20 dBm; det bench with tones; pending:
       det_tone_steps for the recorded run stepping the tone from 18 to 23 dBm
   * - D10
     - CI time. With the detector live, each P1dB power step needs three hold time constants.
     - risks the 30 minute aim
     - Six power steps that bracket compression in one transient.
     - CI log of the sign-off run's per-bench times

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - Capacitance-only extraction leaves the metal, contact and via resistance of the 1.2 A path
       at 0 ohm. About 0.07 ohm a device adds 0.6 V to ANT at 1.2 A and a third to the RX
       series loss budget, and neither the noise nor the zap rows would see it.
     - degrades rx_nf, tx_il, esd_ant, esd_pair
     - The schematic carries an estimated strap resistance of 0.07 ohm at each RX series device
       and 0.06 ohm at each end of the RX shunt. The layout must be extracted with resistance
       along ANT, RX and VSS.
     - sp, nf and esd on the schematic; the rx_core configuration, extracted with wire
       resistance; pending: rx_core_extracted_rows for the whole switch
   * - S2
     - Isolating diodes wired from H straight to RF-floating series gates conduct on the gates'
       negative peaks in TX at 20 dBm (ff_hot) and pull H and the threshold down.
     - blocks det_margin, tx_p1db
     - H feeds only the shunt gate. Each series gate takes its own string tap, whose RF swing
       matches the gate's share of the off stack, and rx_series has a port per fed gate.
     - p1db printing each gate's shift at 20 dBm; det bench with tones (rows det_margin,
       det_margin_mc)
   * - S3
     - A DC sweep of ANT meets the threshold's definition but misses the RF rectification that
       lowers the real threshold by about 0.5 V, so the margin row can pass on a threshold that
       does not hold at RF.
     - degrades det_margin
     - threshold_v is the ANT peak of a 0.9 and a 1.8 GHz tone, raised until the settled mean of
       the RX series bus or of any RX series gate has risen by 20 mV.
     - det bench (rows det_margin, det_margin_mc, det_threshold)


Second round: the first cut's results
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Zap at tt: ANT peaks at 13.3 V (12.4 to 14.6 V over the corners); the top RX series
       device is a source follower and the tap-fed gates reach only about 2.1 V of V_GS.
     - blocks esd_ant, esd_pair
     - The RX arm is rebuilt on frequency feeds (design notes, "The zap clamp on frequency
       feeds"): ANT 5.8 to 7.2 V. The row stays open at ss_hot and ff_hot, where the saturated
       top device sets the bound.
     - esd bench at every corner (esd_ant, esd_pair); pending: riesel_guard:spec:esd_ant
   * - R2
     - TX at 20 dBm: the RX series gate means rise 0.4 V; the isolating diodes between string
       taps and RF-swinging gates rectify.
     - blocks det_margin
     - No diode joins H or a quiet node to an RX gate. The top gate's mean still rises up to
       0.15 V under a 1.8 GHz tone at 20 dBm, with the detector's H still; the row stays open.
     - det bench with tones at every corner and ten samples at ff_hot (det_margin,
       det_margin_mc)
   * - R3
     - Zap at tt: the deep n-well bias resistors charge the floating VDD to about 7 V, and the
       unpowered drivers drain H through the select resistors (tau 0.58 to 0.94 us).
     - blocks hold_tau, esd_pair
     - The deep n-wells sit at 0.55 of ANT through a band-pass feed, VDD stays under 1 V,
       and H drives only the zap-only paths' gates. hold_tau is 1.6 to 2.5 us.
     - esd bench 5 us past the pulse, hold_rise_v beside hold_tau_us (hold_tau)
   * - R4
     - Zap at tt: impact-ionisation current in the saturated top device lifts its p-well through
       50 kohm and puts 16.8 V across its deep n-well.
     - blocks esd_pair
     - The top p-well is tied straight to node 2; the kit's junctions carry no forward current
       in ngspice, so no body resistor can take this current.
     - esd pair table over transistors, wells, resistor bodies and MIM plates (esd_pair)
   * - R5
     - RX mode, ss_hot, 1.8 GHz: return loss 9.03 dB (1.40 pF).
     - blocks ant_rl
     - Three recorded attempts, the last with the kit spiral at ANT (5.6 to 6.2 dB). The zap's
       widths put 2.6 to 3.6 pF on ANT in RX mode, past the 2.36 pF any lossless shunt network
       matches over the octave; the row stays open for analysis.
     - sp at every corner (ant_rl); tools/bound.py; pending: riesel_guard:spec:ant_rl
   * - R6
     - p1db and det printed no figure at two or three corners (collapsed time steps on p-well
       nodes).
     - blocks tx_p1db, det_margin, det_threshold
     - The well diodes' sidewall charge is joined to the bottom junction's (benches/wells.py);
       the p1db steps are 1.2 us.
     - every row prints at every corner in CI; CI prints each bench's time
   * - R7
     - RX mode, ss_hot: .noise gives 0.40 dB, below the passive bound of about 0.7 dB.
     - degrades the truth of rx_nf
     - Found: a resistor given temp= is noisy at that temperature plus 27 C in ngspice 45, the
       kit's well diodes leave a noiseless 2^-13 S in AC runs, and the nfet makes 78 to 83% of
       its channel noise at V_DS = 0. The nf bench prints the passive bound beside .noise.
     - nf bench at every corner (rx_nf)

Second round: hand calculations on the revised zap plan
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Z1
     - Zap at ss_cold with diode-string feeds: a feed's drop at 1 mA is 1.6 to 2.3 times its
       ff_hot threshold, so ANT reaches about 6.8 V on the plateau and 8.3 V in the edge, and H
       ends near 0.4 V.
     - blocks esd_ant, hollows hold_tau
     - Frequency feeds replace the amplitude feeds; H charges through a diode from the fast
       path's gate, 0.9 to 1.4 V at the pulse's end.
     - esd bench at ss_cold (hold_rise_v, hold_tau_us)
   * - Z2
     - Zap at tt and ss_hot: a saturated 1.5 mm top device at V_DS 3.0 to 3.4 V passes 8 to 30
       mA of body current.
     - blocks esd_pair
     - The top device is 3 mm with its p-well tied straight to node 2.
     - esd pair table (esd_pair)
   * - Z3
     - Zap at any corner: the off TX series top gate drains through 215 kohm and leaves 4.8 to
       5.5 V from drain to gate.
     - blocks esd_pair
     - 500 kohm gate resistors: 3.5 to 4.9 V. 1 Mohm held it to 4.0 V but broke the function at
       a crossing; the row stays open. The arm later widened to 0.7 mm with 360 kohm, the same
       R_G C_g: 3.5 to 4.9 V.
     - esd pair table (esd_pair); mode bench (function); doc/crossings.rst
   * - Z4
     - Zap at ANT = 6 V: the top string unit's p-well sits within a unit of ANT and conducts
       into its deep n-well.
     - blocks esd_pair
     - The upper three string units take their p-wells from tap 4. The esd post script reports
       every well junction's forward bias (row esd_wells).
     - esd_wells row; pending: riesel_guard:spec:esd_wells
   * - Z5
     - RX mode, ss_hot: the narrowest single shunt that carries 1.2 A leaves about 1.42 pF; a 3
       mm bottom device gives 7 to 8 dB.
     - blocks ant_rl or esd_ant
     - tools/bound.py sums both modes' capacitance per candidate; the stacked shunt costs 0.9 to
       1.1 V of ANT for 0.2 pF and was not taken.
     - tools/bound.py; sp and esd at ss_hot
   * - Z6
     - CI time: four p1db corners of about 10 minutes each.
     - risks the 30 minute aim
     - Power steps of 1.2 us; CI prints each bench's time.
     - CI log with each bench's time

Second round: hand calculations on the frequency feeds
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - From the kit's output curves a 1.5 mm device drops 0.54 to 0.97 V at V_GS 3.3 V and 1.2
       A, so the first cut's widths give 5.9 to 8.7 V even with ideal gates.
     - blocks esd_ant; conflicts with ant_rl
     - tools/bound.py takes each drop from the output curves per corner; the RX series stack is
       3 mm over four of 2.5 mm with a 1.5 mm shunt.
     - tools/bound.py; esd and sp at every corner
   * - F2
     - Zap at ss_cold: the feeds' current lifts the unpowered select bus to about 0.6 of ANT.
     - blocks esd_pair
     - Zap-only nfet paths hold the RX buses at 0.24 to 0.30 V in a zap.
     - esd bench bus voltage and pair table
   * - F3
     - One (R_k + R_G) C_k cannot serve the plateau, the edge and the mode change.
     - blocks esd_ant and function; risks tx_p1db
     - 0.5 us on every gate: the function row holds (1.1 to 1.6 dB) and the gates sag about a
       fifth over the pulse, which costs the zap 0.4 to 0.8 V.
     - mode bench at every corner (function); esd
   * - F4
     - A threshold string of wide units at 0.1 to 1 uA: ss_cold drops 1.55 to 1.76 times its
       ff_hot threshold, so H does not charge in a clamped zap.
     - blocks det_threshold, hollows hold_tau
     - H charges through a diode from the fast path's gate, set by a resistor ratio at every
       corner; the string sets the threshold only (1.2 to 2.2 V).
     - det bench at every corner; esd hold_rise_v
   * - F5
     - Each R_k has one end at ANT and its body on VSS, 5.9 to 8.7 V.
     - blocks esd_pair
     - Every resistor with an end that a zap lifts sits over the deep n-well, its body; the esd
       post script probes resistor ends against their bodies and MIM plates.
     - esd pair table over every device (esd_pair)

Feasibility run of the frequency feeds
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V1
     - ANT peaks at 4.98 V (tt) to 5.87 V (ff_hot) on an idealised arm; the top device runs
       saturated.
     - threatens esd_ant
     - ff_hot is the worst corner here too (7.15 V); tools/bound.py bounds the plateau's end
       within 0.3 V of the esd bench.
     - tools/bound.py; esd at ff_hot
   * - V2
     - TX at ff_hot: the feeds add 0.2 to 0.4 dB of TX loss, and at 1 kohm double the bottom
       gate's swing.
     - threatens tx_il, tx_p1db, det_margin
     - Low R_k only on the upper gates, 2.2 kohm on the bottom gate; TX loss 1.05 to 1.23 dB and
       no 1 dB compression up to 24 dBm.
     - sp and p1db at every corner
   * - V3
     - Fixed ratios put the bottom device's V_GS at 3.63 V and the shunt's at 3.80 V at ff_hot.
     - blocks esd_pair
     - Ratios of 0.82 (bottom gate) and 0.59 (shunt); their V_GS stay under 3.5 V.
     - esd pair table at every corner
   * - V4
     - Zap at ss_cold: 'timestep too small' at a p-well node under trapezoidal integration.
     - voids the row at that corner
     - The cause was the well diodes' sidewall charge, mended in benches/wells.py; the benches
       stay trapezoidal.
     - every row printing at every corner
   * - V5
     - A shunt spiral at ANT: the kit's 9.9 nH through 2 x 20 pF gives 10.1 dB in RX but 8.2 dB
       in TX.
     - the plan's both modes held for neither
     - The kit's 5.8 nH spiral through 2 x 100 pF (ip/ant_match.spice) brings RX loss at 1.8 GHz
       to 1.1 to 1.4 dB; return loss 5.6 to 6.2 dB, and TX loss at 0.9 GHz 2.8 to 3.2 dB.
     - sp at every corner, both modes

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - X1
     - Powered: tying a feed node to a bus loads ANT or draws VDD/R_k.
     - blocks tx_il, iso, tx_p1db, rx_nf, function, idd
     - No feed node is tied to a bus; every gate settles within 1 us of a select edge (function
       1.1 to 1.6 dB), with 1 kohm select resistors.
     - mode bench at every corner; idd
   * - X2
     - The MIMs' met3 plates (0.6% of each MIM) close the spiral's window.
     - blocks ant_rl
     - Every MIM carries its plate as an explicit capacitor, facing the gate or a quiet node;
       the feeds' plates still add about 1 pF in RX mode.
     - sp at every corner; tools/bound.py window
   * - X3
     - The model needs the spiral branch and the on stack's chain capacitance to hold 0.3 dB.
     - blocks model_rx_il
     - Not built.
     - pending: model
   * - X4
     - Zap at ff_hot: node 1 carries every drop below it, and a floating deep n-well settles
       near the mean of its p-wells.
     - blocks esd_pair and the well check
     - The deep n-wells are fed to 0.55 of ANT and the top p-well sits on node 2; the first
       nanosecond still forward-biases the top p-wells by 0.63 to 0.85 V.
     - esd_wells row at every corner; tools/bound.py node-1 budget
   * - X5
     - Zap at ff_hot: through a diode from H to a feed-driven gate, H drains in about 0.35 us.
     - blocks hold_tau
     - H drives only the zap-only paths' gates, and no p-well sits on H.
     - esd bench at every corner (hold_tau, hold_rise_v)

Third round: the switch as built, schematic and drawn core
-----------------------------------------------------------

The third round read the frequency-fed switch and its first drawn RX core device by device, with
runs of the project's own benches. It found that two rows read integration error, that the drawn
core adds far more capacitance than its schematic, and that no bench saw the junctions that
silicon would turn on.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - W1
     - det at 20 dBm and 1.8 GHz, tt: the top RX series gate's mean settles 73 mV above its bus,
       held by about 1 uA out of a gate that has no gate current in the kit's model. The error
       shrinks as reltol tightens.
     - voids det_margin and det_margin_mc
     - det and p1db run at ``reltol=1e-6 trtol=7000``: Newton works a hundred times tighter
       than at 1e-4 while the time points stay those of 1e-4. A decade tighter (1e-7) and half
       the step move the gate's mean by under 2.5 mV. The criterion and its nodes are unchanged.
       The margin rows are met (at least 3.66 V); the threshold row, which the error had met, is
       missed, since no node rises under a tone up to 6.5 to 6.7 V.
     - det at tt at reltol 1e-3 to 1e-7 (design notes); det rows at every corner and sample;
       pending: det_threshold
   * - W2
     - The drawn core adds 1.75 pF at ANT in RX mode and 0.83 pF in TX mode, and its zap path
       has 1.46 ohm of wiring.
     - blocks the function rows, ant_rl and esd_ant on the drawn core
     - Redrawn as one column of rows that share their buses, vias in clusters: 1.44 pF (1.61 pF
       with the stacked feed MIMs) and 1.15 ohm, most of it the fingers' contacts. The target
       of 0.3 pF and 0.3 ohm is not met, so the rows stay on the schematic.
     - ``make capacitance``; ``make metal``; pending: rx_core_extracted_rows
   * - W3
     - Schematic, tt: the feed MIMs' plates, the off RX shunt, a large shared deep n-well and
       the TX series arm make up 2.16 pF at ANT in RX mode, outside the spiral's window.
     - blocks ant_rl
     - Every feed MIM is stacked (cap_mim_m3_2 over cap_mim_m3_1), which halves its plate.
     - sp at every corner; ``tools/bound.py`` window
   * - W4
     - The spiral that serves 1.8 GHz leaves 2.7 to 3.0 dB of TX loss at 0.9 GHz, and no row
       reads it.
     - a 900 MHz user loses half the PA's power
     - The 9.9 nH spiral brings it to 1.2 to 1.4 dB. The README prints both bands' losses.
     - sp at every corner (``tx_il_0g9_db``, ``rx_il_0g9_db``)
   * - W5
     - Zap while powered in TX mode, ff_hot: the shunt feed's C_k holds VDD, and the RX shunt's
       V_GS reaches 4.2 to 4.4 V; the TX pin follows ANT.
     - blocks the pair limit in a case every phone meets
     - Four diode-connected units limit the shunt gate to its bus, and the bus path to VSS is
       100 um. The powered zap also found the deep n-well bias and the TX shunt's top gate
       over 3.6 V; a limit to VDD and 500 kohm TX shunt gate resistors hold them.
     - zaptx bench at every corner (project row esd_tx_pair); ``make zaprx``
   * - W6
     - TX at 20 dBm, 1.8 GHz: the top RX series device's p-well sits on node 2, so its drain
       junction on ANT is 0.62 V forward on each negative crest.
     - breaks the rule that no junction conducts at full TX swing
     - Its p-well returns to its own source through 20 kohm; a tie gated by device 2's gate
       holds it on node 2 in RX mode and in a zap, so the impact-ionisation current never
       crosses the body resistor.
     - p1db and det junction rows (project rows p1db_junctions, det_junctions)
   * - W7
     - TX at 20 dBm: the threshold string's top unit has its drain on ANT and its p-well on a
       tap that stays still at RF, 0.74 V forward on negative crests.
     - the same rule
     - The string takes ANT through 20 kohm into 0.5 pF, and its p-wells are held on H at RF.
     - p1db and det junction rows
   * - W8
     - The zap's well check read only the well diodes, not the nfets' source and drain
       junctions, which also carry no forward current in the model.
     - hid W6 and W7
     - measure/junctions.py lists every junction of every device in the netlist that ran and
       reads its forward bias from node voltages.
     - esd (esd_wells), p1db and det post scripts; tests/test_junctions.py
   * - W9
     - sp, arms and share took the kit's well diode cards, which leave a spurious 2^-13 S across
       each junction in AC.
     - moves every AC row by up to 0.3 dB
     - Every AC bench includes the wells' settings.
     - sp at every corner before and after (design notes)
   * - W10
     - The 5.8 nH spiral lies far below the window; the 9.9 nH one with halved plates reaches
       8.3 to 10.6 dB of return loss.
     - ant_rl
     - The 9.9 nH spiral through 2 x 100 pF and stacked feed MIMs: 7.7 to 9.8 dB (sign-off
       run of 8c897c9); still pending.
     - sp at every corner, both modes and bands
   * - W11
     - Wider lower RX series devices buy about 0.7 V of ANT at ff_hot; a run by plain ngspice,
       without the kit's settings, reads 0.44 V low.
     - esd_ant's levers misread; runs outside ``signoff`` not comparable
     - The width trade is recorded in the design notes and not taken, since each step costs
       return loss. Every design run goes through ``signoff sim``.
     - esd at ff_hot per candidate (design notes)
   * - W12
     - The README called rows met that the drawn core misses: TX loss, the function rows and the
       noise stretch.
     - misleads amplifier and LNA designs
     - Each row gives the drawn core's figure beside the schematic's.
     - sp on doc/extracted.toml, four corners
