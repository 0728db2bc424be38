Design review
=============

The plan was reviewed before any circuit existed, and a second review of the plan
followed. Each case below is a failing case that held for the plan, with its fix and
the run that covers it. Figures are from the schematic at tt unless a row says
otherwise; the run that made each is named in the table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and figure at tt
     - Status
   * - R1
     - Code 0 sat 0.2 V above turn-on and the replica's grounded body added 0.08 V; code 1 came 14 to 26 dB below top code, against 30 dB.
     - high
     - No fixed offset. Two replicas in isolated p-wells with the body on the source. The string hangs on replica 1, and the buffer's divider returns to replica 2.
     - sweep: range_db 37.4 dB at trim 15; dac: code0_above_replica_mv
     - fixed
   * - R2
     - A PTAT full scale lifted the switch drain above 2.0 V at ff_hot, trim 15.
     - high
     - V_FS = V_REF times a res_high_po ratio, V_REF = PTAT plus V_GS/R, flat within 0.2% from -40 to 85 C in the bias block bench.
     - wakeup at ff_hot: vds_switch_max_v; bias_block: vref_v
     - fixed
   * - R3
     - C_dec of 20 Cgd gave about 0.3 V of gate ripple, so VCASC never sat within 10 mV.
     - high
     - C_dec of 80 pF of MIM, driven through an isolation resistor. Settling is judged on the one-period average against a separate settled run.
     - wakeup: vcasc_ripple_mv, settle_us
     - fixed
   * - R4
     - VCASC at code 63 ran into the op-amp's ceiling at ss_cold, trim 15.
     - high
     - R1's isolated replica. The op-amp reaches 2.5 V at VDDH = 3.0 V, ss_cold.
     - dac at ss_cold: step_min_mv
     - fixed
   * - R5
     - Unsafe mode changes: code wrap, EN ignored in BIAS or RAMP, raw TARGET, reset in ON, level shifters random with VDD down.
     - high
     - Ramp both ways with saturation, synchronised EN and TARGET (two agreeing samples), EN low in any state handled, a slow clamp (80 pF through about 20 kohm), and a VDD-present detector forcing PD_H high and the code to 0.
     - idle: iq_vddh_novdd_ua; the sequencer's own bench is not built yet
     - partly built (listed)
   * - O1
     - A replica follower in the loop had no headroom at codes 0 to 5.
     - high
     - No follower. Gain-3 buffer with its divider returned to replica 2.
     - stability: pm at codes 0, 1 and 63
     - fixed
   * - O2
     - The output stage mixed infinite-choke and finite-choke sets. At 50 ohm no shunt capacitance could be tuned.
     - high
     - One finite-choke set at 100 ohm through an L-match with Q 1.0. Shunt capacitance is the drain plus a MIM trim.
     - trim: pout_dbm, de_pct
     - fixed
   * - O3
     - The replica was placed in two blocks.
     - medium
     - Both replicas in pa_dac, common-centroid (B A B B A B B A B B A B).
     - pa_core's layout, not drawn yet
     - fixed in the schematic
   * - B1
     - Driver power above budget.
     - medium
     - An 800 um switch sized by Ron against gate charge ("CMOS Power Amplifiers for Wireless Communication Systems", Section 5.3.3), and a taper of 4.
     - trim: p_vdd_mw, p_vddh_mw
     - fixed
   * - B2, B3
     - The wake-up bench and its carrier set the CI time.
     - medium
     - Maximum step of T/50, only the needed nodes saved, settled starts, and the CPU time of each bench kept in the README.
     - CPU times in the README
     - open: see the README
   * - B4
     - Ron was counted at half its cost, and the shunt capacitance did not fit at 50 ohm.
     - high
     - As O2.
     - trim at ss_hot: pout_dbm
     - fixed
   * - B5
     - The idle bench could not see the sequencer's leakage.
     - medium
     - The idle bench runs the sequencer as its synthesised kit cells on transistors.
     - idle: iq_ua
     - fixed (the kit's cell netlists carry no junction areas; see the README)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and figure at tt
     - Status
   * - 1
     - A running CLK clocks about 35 flip-flops in power-down, about 22 uA against 2 uA, and an idle bench with CLK held still would not show it.
     - high
     - A latch-based clock gate ahead of every flip-flop, closed in OFF with raw EN low and opened by EN asynchronously. The idle bench keeps CLK and RF_IN running.
     - idle: iq_ua (sequencer cells at ff_hot: 0.27 uA gated, 28 uA ungated)
     - fixed
   * - 2
     - The wake-up record ended at 4.04 us and took its own end as the final value, so a slow gate passed.
     - high
     - A separate run, started settled at code 63 and trim 15 with the carrier on, gives the final VCASC and power. The record runs 5.2 us past EN.
     - wakeup: settle_us, pout_err_db
     - fixed
   * - 3
     - The sweep ran only at the lowest trim, which hid flat top codes at trim 15.
     - high
     - The sweep runs at trim 15, where code 1 is highest and the top codes are flattest. At trim 15 the rise from code 54 to 63 is under 0.1 dB.
     - sweep: rise_min_db 0.068 dB, range_db 37.4 dB
     - still open (listed)
   * - 4
     - EN raised again during DOWN either never woke the part or woke it 6.2 us late.
     - high
     - DOWN with EN high returns to RAMP from the present code. OFF leaves on EN high as a level.
     - sequencer's own bench, not built yet
     - fixed in the RTL; bench not built yet (listed)
   * - 5
     - The q = 1.412 set peaks near 3.65 VDD and breaks the drain-gate limit at ff_hot mid-ramp.
     - high
     - A set with a 3.1 VDD peak (K_L = 1.0 at 100 ohm, 0.3 pF trim). The drain-gate voltage is 4.55 V at most over VCASC 0.9 to 2.1 V at ff_hot.
     - wakeup: vdg_cascode_max_v
     - fixed
