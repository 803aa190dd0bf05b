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
two runs went at once. The runs recorded here were made on 2026-12-21 from commit 17915d8, with
one ngspice thread, seed 1 and no mismatch.

============= ============================================================== ===================
Bench         Block                                                          Run
============= ============================================================== ===================
``sp``        TX and RX arms: loss, isolation, return loss                   all three corners
``arms``      TX and RX arms, one device stack at a time                     failed to run
``esd``       zap clamp in ``rx_core`` with the TX arm                       all three corners
``mode``      select drivers and the whole function                          all three corners
``idd``       select drivers: supply current                                 all three corners
============= ============================================================== ===================

The ``det`` and ``p1db`` benches were not run: each takes too long for a one-off check. Nor
were ``nf`` and ``share``, which are not their blocks' shortest benches.

Figures
-------

"Locked corners" is the least and greatest of the four locked corners in the sign-off
configuration's run ``build/v4a`` (schematic, the same cells and benches). A limit is that of
the locked row on the figure; ``idd.idd_ua`` is judged at tt alone, and figures with no row have
none. A figure marked **missed** fails its row's limit.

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
     - 1.049 to 1.226
     - 1.187
     - 1.137
     - 1.089
   * - ``sp.iso_ant_rx_1g8_db``
     - at least 20
     - 52.08 to 55.84
     - 54.25
     - 55.41
     - 55.09
   * - ``sp.rx_il_1g8_db``
     -
     - 1.115 to 1.436
     - 1.166
     - 1.270
     - 1.132
   * - ``sp.tx_il_0g9_db``
     -
     - 2.812 to 3.151
     - 3.136
     - 2.974
     - 2.985
   * - ``sp.rx_il_0g9_db``
     -
     - 2.129 to 2.379
     - 2.348
     - 2.218
     - 2.285
   * - ``sp.ant_rl_tx_db``
     -
     - 5.655 to 6.207
     - 5.744
     - 5.996
     - 5.843
   * - ``sp.ant_rl_rx_db``
     -
     - 7.059 to 8.045
     - 7.231
     - 7.632
     - 7.336
   * - ``sp.ant_rl_min_db``
     - at least 10
     - 5.655 to 6.207, all missed
     - 5.744 **missed**
     - 5.996 **missed**
     - 5.843 **missed**
   * - ``arms``, every figure
     -
     - not in ``build/v4a``
     - failed to run
     - failed to run
     - failed to run
   * - ``esd.ant_max_v``
     - at most 6
     - 5.769 to 7.152, missed at ss_hot and ff_hot
     - 6.826 **missed**
     - 5.886
     - 6.599 **missed**
   * - ``esd.pair_max_v``
     - at most 3.6
     - 3.434 to 4.044, missed at ss_hot and ff_hot
     - 3.764 **missed**
     - 3.754 **missed**
     - 3.801 **missed**
   * - ``esd.well_forward_max_v``
     - at most 0.5
     - 0.627 to 0.849, all missed
     - 0.627 **missed**
     - 0.849 **missed**
     - 0.621 **missed**
   * - ``esd.t_on_ns``
     - at most 10
     - 3.272 to 3.471
     - 3.306
     - 2.905
     - 3.494
   * - ``esd.hold_tau_us``
     - at least 1
     - 1.614 to 2.530
     - 2.130
     - 1.415
     - 2.708
   * - ``mode.loss_rx_db``
     -
     - 1.056 to 1.750
     - 1.277
     - 1.228
     - 3.081
   * - ``mode.loss_tx_db``
     -
     - 1.095 to 1.364
     - 1.319
     - 1.182
     - 1.300
   * - ``mode.loss_max_db``
     - at most 2
     - 1.133 to 1.750
     - 1.319
     - 1.228
     - 3.081 **missed**
   * - ``idd.idd_tx_ua``
     -
     - 0.00005 to 0.254
     - 0.126
     - 0.00005
     - 0.254
   * - ``idd.idd_rx_ua``
     -
     - 0.00307 to 0.255
     - 0.127
     - 0.00487
     - 0.259
   * - ``idd.idd_iso_ua``
     -
     - 0.00423 to 0.297
     - 0.145
     - 0.00984
     - 0.297
   * - ``idd.idd_ua``
     - at most 1, at tt
     - 0.00423 to 0.297
     - 0.145
     - 0.00984
     - 0.297

Losses and return losses are in dB, zap voltages in V, times in ns and us as named, currents
in uA.

What each crossing shows
------------------------

**ff_hot_low_supply.** Every figure lies inside the locked corners' range. The arms lose most
here at 0.9 GHz (TX 3.14 dB, RX 2.35 dB) but stay under the ff_hot figures. The zap reaches
6.83 V at ANT and 3.76 V across a detector device, both under the ff_hot figures; both rows
are already missed at ff_hot. The supply current is half that of ff_hot at the lower supply.

**ss_cold_low_passives.** The arms and the function sit in the middle of the locked range. The
zap turns the RX devices on soonest (2.9 ns), and the hold node's time constant is the shortest
of any run, 1.42 us against 1.61 us at ff_hot; it still meets 1 us. The largest pair voltage is
3.75 V, from the top RX series device's drain to its p-well; ss_cold meets the 3.6 V limit with
3.43 V, so low passives take the slow cold corner over the limit that ss_hot and ff_hot already
miss.

**ff_hot_high_passives.** The function breaks here. One microsecond after the select edge into
RX, the RX path loses 3.08 dB against the 2 dB limit, while every locked corner meets it (worst
ss_hot, 1.75 dB). The arm itself is sound: at the same corner the settled RX loss from ``sp``
is 1.13 dB, and in the ``mode`` run's waveform the RX loss is still falling when it is measured.
The RX path has not finished turning on after 1 us. This corner differs from ff_hot only in its
passives (high instead of low), and ss_hot, the other corner with high passives, is the locked
corner closest to the limit; this points to the time constants of the RX gate and feed nodes.
The zap figures stay close to the locked ones: the hold node's time constant is the longest of
any run, 2.71 us, and the turn-on the slowest, 3.49 ns, both well inside their limits.

What broke
----------

- The ``mode`` bench's ``loss_max_db`` is 3.08 dB at ``ff_hot_high_passives``, over the 2 dB of
  the row ``function``, which all four locked corners meet. The RX path is still turning on 1 us
  after the select edge. The circuit was not changed.
- The ``arms`` bench fails to run at all three crossings with ngspice's "unknown subckt:
  rx_series". It fails the same way at tt from ``signoff/riesel_guard.toml``: ``rx_series`` and
  ``rx_shunt`` are now subcircuits inside ``ip/rx_core.spice`` and no longer cells of the
  library, so signoff does not supply them, and the deck includes nothing itself. No row reads
  ``arms``, so the sign-off run does not show it.
- ``esd.pair_max_v`` misses 3.6 V at all three crossings, including ``ss_cold_low_passives``
  where ss_cold meets it. The row is already missed at ss_hot and ff_hot.
