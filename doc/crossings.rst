Crossing corners
================

The specification's ranges of process, supply, temperature and passives allow corners that the
four locked corners (tt, ss_hot, ss_cold, ff_hot) do not cover. This page records one run of each
block's shortest bench at three such crossings, on the schematic with junction areas and wire
loads. It is a record, not a sign-off: CI reads only ``signoff/*.toml``, and the configuration
used here, ``doc/crossings.toml``, holds the sign-off's cells, models and benches but no limits
file and no rows.

The corners
-----------

======================== ======= ====== ====== =========================
Corner                   Devices Supply Temp.  Resistors and capacitors
======================== ======= ====== ====== =========================
``ff_hot_low_supply``    ff      1.62 V 85 C   typical
``ss_cold_low_passives`` ss      1.62 V -40 C  low
``ff_hot_high_passives`` ff      1.98 V 85 C   high
======================== ======= ====== ====== =========================

The first is fast and hot with the least gate drive. The second and third pair slow devices
with fast passives and fast devices with slow passives; the locked corners always move devices
and passives together.

Running them
------------

You run one bench at one corner with::

    signoff sim doc/crossings.toml BENCH --corner CORNER --samples 0 --out build/crossings_x/BENCH_CORNER

Each run empties its ``--out`` folder first, so every bench and corner has a folder of its own;
two runs went at once. The runs recorded here were made on 2026-12-21 on the circuit of commit 3b4754e (first on
17915d8, whose TX series gate resistors broke the function at one crossing; see below), with one
ngspice thread, seed 1 and no mismatch.

============= ============================================================== ===================
Bench         Block                                                          Run
============= ============================================================== ===================
``sp``        TX and RX arms: loss, isolation, return loss                   all three corners
``arms``      TX arms one stack at a time, the RX core in each mode          all three corners
``esd``       zap clamp in ``rx_core`` with the TX arm                       all three corners
``mode``      select drivers and the whole function                          all three corners
``idd``       select drivers: supply current                                 all three corners
============= ============================================================== ===================

The ``det`` and ``p1db`` benches were not run: each takes too long for a one-off check. Nor
were ``nf`` and ``share``, which are not their blocks' shortest benches.

Figures
-------

"Locked corners" is the least and greatest of the four locked corners in the sign-off
configuration, run the same day on the same circuit (``build/v4i`` for sp, arms and idd,
``build/v4e`` for esd and mode; schematic). A limit is that of the locked row on the figure;
``idd.idd_ua`` is judged at tt alone, and figures with no row have none. A figure marked
**missed** fails its row's limit.

.. list-table::
   :header-rows: 1
   :widths: 26 12 17 15 15 15

   * - Figure
     - Limit
     - Locked corners
     - ff_hot_low_supply
     - ss_cold_low_passives
     - ff_hot_high_passives
   * - ``sp.tx_il_1g8_db``
     - at most 1.5
     - 1.049 to 1.224
     - 1.188
     - 1.137
     - 1.089
   * - ``sp.iso_ant_rx_1g8_db``
     - at least 20
     - 52.10 to 55.88
     - 54.28
     - 55.43
     - 55.13
   * - ``sp.rx_il_1g8_db``
     -
     - 1.112 to 1.428
     - 1.162
     - 1.265
     - 1.127
   * - ``sp.tx_il_0g9_db``
     -
     - 2.820 to 3.156
     - 3.142
     - 2.980
     - 2.992
   * - ``sp.rx_il_0g9_db``
     -
     - 2.133 to 2.382
     - 2.352
     - 2.222
     - 2.289
   * - ``sp.ant_rl_tx_db``
     -
     - 5.643 to 6.185
     - 5.729
     - 5.982
     - 5.824
   * - ``sp.ant_rl_rx_db``
     -
     - 7.048 to 8.022
     - 7.216
     - 7.617
     - 7.318
   * - ``sp.ant_rl_min_db``
     - at least 10
     - 5.643 to 6.185, all missed
     - 5.729 **missed**
     - 5.982 **missed**
     - 5.824 **missed**
   * - ``arms.c_rx_core_on_ff``
     -
     - 2644 to 3561
     - 2716
     - 3382
     - 2648
   * - ``arms.r_rx_series_on``
     -
     - 1.751 to 2.339
     - 2.305
     - 1.749
     - 2.070
   * - ``esd.ant_max_v``
     - at most 6
     - 5.770 to 7.152, missed at ss_hot and ff_hot
     - 6.826 **missed**
     - 5.886
     - 6.599 **missed**
   * - ``esd.pair_max_v``
     - at most 3.6
     - 3.520 to 4.867, missed at tt, ss_hot and ff_hot
     - 4.383 **missed**
     - 4.172 **missed**
     - 4.029 **missed**
   * - ``esd.well_forward_max_v``
     - at most 0.5
     - 0.628 to 0.850, all missed
     - 0.628 **missed**
     - 0.850 **missed**
     - 0.623 **missed**
   * - ``esd.t_on_ns``
     - at most 10
     - 3.318 to 3.463
     - 3.315
     - 2.873
     - 3.505
   * - ``esd.hold_tau_us``
     - at least 1
     - 1.614 to 2.530
     - 2.130
     - 1.415
     - 2.708
   * - ``mode.loss_rx_db``
     -
     - 0.955 to 1.592
     - 1.134
     - 1.222
     - 1.283
   * - ``mode.loss_tx_db``
     -
     - 1.016 to 1.215
     - 1.187
     - 1.095
     - 1.228
   * - ``mode.loss_max_db``
     - at most 2
     - 1.091 to 1.592
     - 1.187
     - 1.222
     - 1.283
   * - ``idd.idd_ua``
     - at most 1, at tt
     - 0.0035 to 0.296
     - 0.144
     - 0.0092
     - 0.296

Losses and return losses are in dB, zap voltages in V, times in ns and us as named, currents
in uA, capacitance in fF and resistance in ohm.

What each crossing shows
------------------------

**ff_hot_low_supply.** The arms and the function lie inside the locked corners' range. The
TX arm loses most here at 0.9 GHz (3.14 dB). The zap reaches 6.83 V at ANT, under ff_hot's
7.15 V; its largest pair, 4.38 V, is the off TX series top device's drain to gate, which holds
less with the lower supply's gate drive than at ff_hot.

**ss_cold_low_passives.** The arms and the function sit in the middle of the locked range. The
zap turns the RX devices on soonest (2.9 ns), and the hold node's time constant is the shortest
of any run, 1.42 us against 1.61 us at ff_hot; it still meets 1 us. The largest pair, 4.17 V,
is the off TX series top device's drain to gate, against 3.52 V at ss_cold, which meets the row.

**ff_hot_high_passives.** This crossing broke the function on the first run: 1 us after the
select edge into RX the RX path lost 3.08 dB against the 2 dB limit, while the settled loss was
1.13 dB. The cause was the off TX series arm: its 1 Mohm gate resistors, with high passives and
fast devices, left its gates near 0.7 V at 1 us while the TX shunt was already on, so ANT was
shunted to VSS. Halving the RX gates' C_k, a five times stronger select driver and a faster RX
shunt gate each changed the figure by under 0.2 dB. With 500 kohm gate resistors
(``ip/tx_series.spice``) the crossing gives 1.28 dB and the locked corners 1.09 to 1.59 dB; the
zap's largest pair at ff_hot rises from 4.04 to 4.87 V, the TX series top device's drain to
gate. The arm later widened from 0.5 to 0.7 mm with 360 kohm gate resistors, the same R_G C_g;
``signoff sim doc/crossings.toml mode --corner ff_hot_high_passives`` on 2026-12-21 then gave
1.30 dB. The TX shunt's gate resistors then rose from 100 to 500 kohm, the feeds' MIMs were
stacked and the 9.9 nH spiral took the 5.8 nH one's place (commit fba463b); the same run gave
1.43 dB (RX 1.43 dB, TX 1.09 dB). The other benches were not run again at the crossings.

What broke
----------

- The function at ``ff_hot_high_passives``, mended as above. The locked corners stay four, so
  this case is a recorded run and not a row. Run the mode bench at this crossing again whenever a
  gate resistor or a feed's C_k changes, and record the figure here.
- The ``arms`` bench failed at every corner on the first run, because ``rx_series`` and
  ``rx_shunt`` are now inside ``rx_core``; it now instantiates the RX core and runs.
- ``esd.pair_max_v`` misses 3.6 V at all three crossings, as it does at three locked corners;
  at ``ss_cold_low_passives`` it misses where ss_cold meets it.
