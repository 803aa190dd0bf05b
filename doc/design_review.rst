Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete
cases through it by hand from the kit's model cards and reported only faults they could show. A
second round read the plan and the specification again. This table keeps the findings, what was
done about each, and the test or run that covers it. A name in the last column that starts with
``pending:`` is a key of ``signoff/pending`` and is not built yet.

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
     - sp, nf and esd on the schematic; pending: rx_core_layout for the extracted netlist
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
