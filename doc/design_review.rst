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
     - sweep: range_db (37.4 dB at trim 15 on the first circuit); dac: code0_above_replica_mv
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
     - idle: iq_vddh_novdd_ua; sequencer: failures 0, unknown_outputs 0
     - fixed in the logic; no wake-up run with EN falling mid-ramp yet
   * - O1
     - A replica follower in the loop had no headroom at codes 0 to 5.
     - high
     - No follower. Gain-3 buffer with its divider returned to replica 2.
     - stability: pm at codes 0, 1 and 63
     - fixed
   * - O2
     - The output stage mixed infinite-choke and finite-choke sets. At 50 ohm no shunt capacitance could be tuned.
     - high
     - One finite-choke set, at first 100 ohm through an L-match with Q 1.0, now about 53 ohm through the board's filter (output port below). Shunt capacitance is the drain, the DRAIN pad and a MIM trim. The model's ratio of peak drain current to output current is fitted at each corner in place of 1.537.
     - trim: pout_dbm, de_pct; model: ratio, err_max_db
     - fixed
   * - O3
     - The replica was placed in two blocks.
     - medium
     - Both replicas in pa_dac, common-centroid (B A B B A B B A B B A B).
     - LVS of the drawn pa_core (signoff/pa_core.toml)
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
     - A separate run, started settled at code 63 and trim 15 with the carrier on, gives the final VCASC and power. The record runs 5 us and 22 carrier periods past EN.
     - wakeup: settle_us, pout_err_db
     - fixed
   * - 3
     - The sweep ran only at the lowest trim, which hid flat top codes at trim 15.
     - high
     - The sweep runs at trim 15, where code 1 is highest and the top codes are flattest. The cascode was made smaller (2 x 700 um), so that it still limits power from code 54 to 63, and the trim range was derived for it.
     - sweep: rise_min_db at least 0.114 dB (ss_cold), range_db at least 39.0 dB, in the last whole run
     - fixed
   * - 4
     - EN raised again during DOWN either never woke the part or woke it 6.2 us late.
     - high
     - DOWN with EN high returns to RAMP from the present code. OFF leaves on EN high as a level.
     - sequencer: failures 0 (case en_again_in_down)
     - fixed
   * - 5
     - The q = 1.412 set peaks near 3.65 VDD and breaks the drain-gate limit at ff_hot mid-ramp.
     - high
     - A set with a 3.1 VDD peak (K_L = 1.0 at 100 ohm, 0.3 pF trim) gave 4.55 V at most over VCASC 0.9 to 2.1 V at ff_hot on the first circuit; the board network of the output port holds it to 5.0 V (cascode_stress_margin).
     - wakeup: vdg_cascode_max_v
     - fixed

Review of the first circuit
---------------------------

The first circuit was reviewed by reading its netlists, benches and documents and by
rerunning some of its benches. Each case is named by its number in that review. Runs
are sign-off benches (``signoff sim signoff/pa.toml BENCH``) on the schematic unless a
row says otherwise; ``make`` targets write their records to ``doc/records/``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Status
   * - T1
     - The whole sign-off took about 600 CPU-minutes and 100 minutes on 8 cores.
     - high
     - One deck writer for every RF bench (``pa/sim.py``): KLU, ``xtrtol=7`` with d_cosim, no kit buffers around d_cosim, RF_IN a smooth square wave that sets no breakpoints, the trapezoidal rule and a charge tolerance of 1e-13 from code 18 up (gear and the default below), 100 ns of carrier before a code's record, the wake-up stepped coarsely until just before the carrier, the DAC in 0.6 us steps, the idle charge at 20 ps. The extracted core's parallel fingers are merged ten to a device (``layout/fingers.py``), which halves its runs. Design notes, run time.
     - each whole ``.ci/run`` on a clean clone, with its CPU in the README (about 119 CPU-minutes and 18.2 minutes on 8 cores when closed)
     - fixed
   * - T2
     - The idle bench ran 1.5 us at 34 ms a point and was not converged in step.
     - high
     - RF_IN at 29 times CLK, the supply charge over one common period from 68.75 ns, integrated by the simulator (0.2309, 0.2303, 0.2284 and 0.2284 uA at 50, 20, 10 and 5 ps, tt, first circuit); the bench runs at 20 ps.
     - idle: iq_ua
     - fixed
   * - T3
     - The README's main job took 80 minutes.
     - medium
     - ``make wakeup`` wakes the whole circuit to code 24 beside a settled run at code 24; the full wake-up is ``make wakeup_full``. The buffer's divider made flat in frequency ends the slow tail, and the coarse steps before the carrier and the trapezoidal rule from code 18 up cut its points.
     - benches/main.toml: wakeup_quick, 4.4 minutes on two cores, settled 2.80 us after EN
     - fixed
   * - C1
     - The drain was at 2.5 to 3.8 V when the switch turned on.
     - high
     - Retuned on the extracted core: 7 x 7 um MIM, 10 ohm of excess reactance in the series resonator, 70 ohm match. The drain at turn-on is 0.78 to 1.01 V at the trim found (1.50 V at tt before); the cascode's drain-gate peak at ff_hot (5.29 V against 5.5 V) and the power rise at ss_cold (0.114 dB against 0.1) stop it there, as the design notes give.
     - trim: vd_turnon_v; wakeup: vdg_cascode_max_v; sweep: rise_min_db
     - fixed as far as the stress and rise rows allow; zero-voltage switching is not reached
   * - C2
     - The gate duty followed RF_IN's duty.
     - medium
     - The accepted RF_IN duty is 45 to 55%, with its figures in the design notes; the gate duty is 52 to 54% at 50% and does not shrink at ss.
     - scratch runs of the trim bench's deck at 45, 50 and 55%
     - fixed (stated)
   * - C3
     - Extraction would add drain capacitance that a 0.3 pF MIM could not absorb.
     - high
     - The MIM was grown to 0.66 pF, then shrunk by the extracted drain wiring; the rows of pa.toml now run on the extracted core, where the network was retuned with a 7 x 7 um MIM. The trim bench gives 13.52 dBm at ss_hot.
     - trim at ss_hot on the extracted core
     - fixed
   * - C4
     - No decoupling of the driver supply in pa_core, and ideal supplies in every bench.
     - medium
     - 40 pF of MIM between VDD and VSS in pa_core; a recorded run with 1 nH bonds in VDD and DRAIN and 0.5 nH in VSS.
     - ``make package``
     - fixed
   * - C5
     - H2 at the load about -20 dBc.
     - low
     - A harmonic filter on the board and rows of at most -40 dBc for H2 and -56 dBc for H3 at the load (output port below).
     - trim: second_harmonic_load, third_harmonic_load
     - fixed (trim: h2_dbc, h3_dbc)
   * - P1
     - Codes 54 to 63 rose by 0.029 dB at ss_cold.
     - high
     - Cascode 2 x 700 um, string shortened so that trim 15 reaches the knee of a 3 sigma low part (then at 0.97 V); with the board network the top codes sit below the knee.
     - sweep: rise_min_db
     - fixed (attempt 2)
   * - P2
     - The trim searched on the power plateau and returned 15 when the target was out of reach.
     - medium-high
     - The trim targets power at code 45 (about 0.46 dB a trim step) and fails on a target out of reach or a garbled reading.
     - trim: trim_step_db; tests/test_trim.py
     - fixed
   * - P3
     - The buffer's offset at code 0 had a sigma of 7.1 mV at ss_cold.
     - high
     - Input pair 4 times and mirror 8 times larger: 4.0 mV total (scratch operating points, 16 samples). A control-range row with 10 mismatch samples at ss_cold.
     - range: range_db, 10 samples at ss_cold (control_range_mismatch)
     - fixed
   * - P4
     - ``m=17 mult=17`` on kit devices.
     - none
     - Kept.
     - \-
     - kept
   * - S1
     - Two pull-ups leaked 5.2 uA at ff_hot.
     - high
     - Both pfet_01v8_hvt with 1.4 times the width.
     - idle at ff_hot: iq_ua
     - fixed (attempt 2)
   * - S2
     - A falling VDD stopped the driver with the switch on while PD_H was still low.
     - medium
     - A VDD-present detector that compares a long hvt pfet with a resistor in the VDD domain, tripping 0.09 V or more above the driver's failure at every corner and crossing and with VDDH from 3.0 to 3.6 V, and PD_H clamps on DRV and the switch gate in pa_core.
     - trip: vdd_fall_trip_v; ``make vdd-fall``; ``make crossings``
     - fixed
   * - S3
     - RF_IN pumped the NAND's series node below VSS.
     - medium
     - RF_EN on the grounded NAND device. The benches drive RF_IN between VSS and VDD.
     - scratch run of pa_predriver at ff_hot (design notes)
     - fixed
   * - S4
     - VCASC discharges with about 2.5 us after PD_H rises.
     - low
     - Stated in the README: the clamp is slow on purpose.
     - \-
     - stated
   * - D1
     - ``make blocks`` did not read sign-off's ``.spiceinit``.
     - medium
     - The block benches run with the same start-up lines.
     - ``make blocks``
     - fixed
   * - D2
     - ``core_block.spice`` ran twice and ``make blocks`` passed failed measures.
     - medium
     - One run; a failed measure fails ``make blocks``.
     - ``make blocks``
     - fixed
   * - D3
     - Untested measurement code.
     - medium
     - Tests of mean_over, period_average on a ramp, settling on a ringing signal, the supply sign, step_levels, sim.conditions, the trim procedure and the VDD-fall figures.
     - ``make test``
     - fixed
   * - D4
     - No set-up step; CI ran pytest directly and passed any verdict but FAIL and ERROR.
     - medium
     - ``requirements.txt`` and a set-up step; ``.ci/run`` calls ``make test`` and runs every configuration, passing only PASS or OPEN.
     - ``.ci/run``
     - fixed
   * - D5
     - Wrong statements in comments and notes.
     - low
     - Each corrected.
     - \-
     - fixed
   * - D6
     - Generated-looking netlists with no generator; a citation with no title; a machine path for the kit.
     - low
     - ``spice/pa_dac_tree.py`` writes the DAC's string and tree and a test checks it; the DAC block bench counts with a written function; the citation names its title; the kit cells are no longer read.
     - ``make test``
     - fixed
   * - D7
     - ``wakeup.py`` repeated the tail of ``top_deck``.
     - low
     - Both use ``pa.sim.rf_deck``.
     - \-
     - fixed

Review of the built specification
---------------------------------

The built specification was reviewed against a real board, antenna and integrator. Each
case is named by its number in that review. Figures marked "bench" are single-corner
``signoff sim`` runs on the extracted pa_core of the output port's design; the whole run's
figures are in the README's table, which ``make tables`` writes. The trim and model cases
T1, M1 and M2 belong to later work and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Status
   * - R1
     - 0.21 V of drain-gate margin at ff_hot and 50 ohm; VSWR 2:1, 25 ohm or a 60% duty crossed 5.5 V.
     - high
     - The board network, package and pad retune the stage to a 3.89 V drain-gate peak in the wake-up at ff_hot (bench), held to at most 5.0 V at every corner. pa_ovp trips at 5.14 to 5.35 V of drain-gate peak and the sequencer backs the code off (W2, W3). At the worst phase of VSWR 3:1 the whole wake-up peaks at 5.24 V at ff_hot, under the trip, with nothing above 5.5 V (bench); ``make backoff`` shows the back-off at worse loads.
     - wakeup: cascode_stress_margin, no_limit_at_50_ohm; vswr: vswr_cascode_stress; ``make tolerance``; ``make duty``; ``make backoff``
     - fixed
   * - R2
     - No stress run at the crossing of ff transistors with high resistors.
     - medium
     - A settled top-code run at that crossing beside ff_hot.
     - ``make crossing-stress`` (``doc/records/crossing_stress.txt``)
     - fixed
   * - R3
     - DRAIN had no pad and no clamp; the kit's ESD pads conduct near 4 V.
     - high
     - ``sky130_ef_io__analog_noesd_pad`` with 0.47 pF estimated from its metal, in every RF bench; the pin is protected on the board (choke to VDD, a suppressor at the antenna port), stated in the datasheet with no ESD level claimed.
     - every RF bench (``benches/package.spice``); ``layout/pad_capacitance.py``
     - fixed
   * - R4
     - H2 -14 dBc and H3 -35 dBc at the load.
     - high
     - A filter of a shunt capacitor and two parallel tanks notched at 2f0 and 3f0 behind a low-Q resonator: H2 -49.3 to -51.4 dBc (trim bench, each corner), H3 -66.8 to -75.5 dBc (board scratch).
     - trim: second_harmonic_load, third_harmonic_load
     - fixed
   * - R5
     - Contacts, bonds and a filter would take ss_hot to about 12.15 dBm.
     - high
     - Package, pad and filter in every RF bench; the tap bars carry metal; R_L lowered to about 53 ohm. ss_hot gives 13.61 dBm at the trim found (bench), about 0.3 dB less with the estimated contact resistance.
     - trim: peak_power_margin at ss_hot; ``make resistance``
     - fixed
   * - R6
     - Board values nobody can order; a high-Q resonator that tolerances detune.
     - high
     - E12 inductors and 0.1 pF capacitors; a 15 nH and 5.8 pF resonator; 20 seeded tolerance samples.
     - ``make tolerance`` (``doc/records/tolerance.txt``)
     - fixed
   * - R7
     - The schematic pa_core peaked 1.7 V above the extracted one; ``make blocks`` passed on it.
     - medium
     - The schematic carries the drawn junctions and, beside it, the extraction's wiring (``spice/pa_core_wires.spice``, generated); the block benches hold each figure to its row; the records run the final circuit.
     - ``make schematic-core``; ``make blocks``; ``make vdd-fall``; ``make package``
     - fixed
   * - I1
     - No macro netlist with the datasheet's pins.
     - medium
     - ``spice/pa_macro.spice``: pa_top and the sequencer's synthesised cells.
     - ``make macro``
     - fixed
   * - I2
     - Board values, package, currents, RF_IN and CLK missing from the datasheet; power-down with the carrier on never simulated.
     - medium
     - Datasheet sections on the board network and package, currents at peak, RF_IN's edges and source, CLK's range; EN low mid-ramp and RST_N low in ON at ff_hot and ss_cold.
     - ``make powerdown`` (``doc/records/powerdown.txt``); trim: i_vdd_ma, i_choke_ma, i_vddh_ma
     - fixed
   * - I3
     - The duty range rested on an older circuit.
     - medium
     - 45, 50 and 55% rerun on this circuit at ff_hot (stress) and ss_hot (power).
     - ``make duty`` (``doc/records/duty.txt``)
     - fixed
   * - I4
     - The power-down figure left out the flip-flops' junction leakage.
     - low
     - The tables' row says the cells lack junction areas and internal wiring; the datasheet adds the Liberty estimate of the leakage.
     - idle: iq_ua
     - fixed (stated)
   * - I5
     - The main job printed no verdict; ``pout_err_db`` used another window; the set-up was not stated; ``python3 -m pa.trim`` ran only from the root.
     - medium
     - A verdict line that fails on a miss; ``pout_woken_dbm`` printed beside the reference; the README's set-up lists the tools and the kit, and ``.ci/run`` checks each; ``pyproject.toml`` installs ``pa``.
     - ``make wakeup``; tests/test_main_verdict.py; tests/test_trim.py
     - fixed
   * - I6
     - Figures copied by hand had drifted.
     - medium
     - ``make tables`` writes the README's and the datasheet's tables from a whole run's values and fails on a missing or garbled value; figures in the notes and this table are marked with their circuit.
     - ``make tables``; tests/test_tables.py
     - fixed
   * - I7
     - Small plots, false titles, an unlabelled layout picture.
     - low
     - 1200 x 700 plots with true titles; the layout picture with scale bars and the switch, cascode and MIMs labelled.
     - ``make plots``; ``make layout``
     - fixed
   * - Q1
     - Twelve one-line changes to figure code passed every test.
     - medium
     - The benches' figure code as pure functions with known-answer tests; 27 one-line changes tried, each caught.
     - tests/test_bench_figures.py
     - fixed
   * - Q2
     - Two readers of ``name = value`` lines, one silent on a garbled line.
     - low
     - One reader, ``pa.measure.read_figures``, which fails on a garbled, repeated or missing figure.
     - tests/test_measure.py
     - fixed

Review of the plan for a part on a real board
---------------------------------------------

The plan for the board, package and load mismatch was reviewed before its circuits were
built. Each case is named by its number in that review. Figures marked "bench" are
single-corner ``signoff sim`` runs; the whole run's figures are in the README's table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Status
   * - W1
     - Part tolerances in a high-Q series resonator moved the 50 ohm drain-gate peak by about 0.2 V.
     - high
     - A low-Q resonator (15 nH with 5.8 pF), the 2f0 rejection moved into the filter, and the 5.0 V target held over the wake-up at every corner; 20 seeded samples of the board's parts.
     - wakeup: cascode_stress_margin; ``make tolerance`` (``doc/records/tolerance.txt``)
     - fixed
   * - W2
     - The over-voltage detector could not hold its 5.0 to 5.5 V window: V_REF alone ±0.16 V, a rectifier drifting 0.8 V over temperature, a capacitive divider that lost the drain's DC level and VCASC entered at weight 1.
     - high
     - pa_ovp: a compensated divider that keeps DC (opened in power-down), VCASC through the same resistor ratio, a replica follower in the threshold path, a PNP reference current into the tap's resistance, an error budget in tap millivolts (``doc/design-notes.md``). Trip 5.14 to 5.35 V at the four corners (bench), 5.10 to 5.40 V over 10 samples at ss_hot and ff_hot; the rectifier's drift is 12 mV of drain-gate peak from ss_cold to ss_hot. The budget leaves about 2.5 sigma at the window's ends, not 3.
     - ovp: ovp_trip_window, ovp_trip_mismatch, ovp_no_false_trip, ovp_trips_at_5v6; fault ovp_inputs_swapped
     - fixed (2.5 sigma)
   * - W3
     - READY never rose after a back-off in RAMP, and a trip in ON dropped READY.
     - high
     - RAMP ends at the lower of TARGET and the ceiling; a back-off in ON stays in ON with READY high; LIMIT is high while the ceiling is below TARGET; EN low clears the ceiling. The bench covers trips in RAMP and ON, TARGET raised and lowered while limited, EN toggled, OVP held through the ramp, OVP pulses and OVP in OFF, BIAS and DOWN.
     - sequencer: failures 0, unknown_outputs 0; flow: 0 violations, slack 1.081 ns slow and 0.204 ns fast
     - fixed
   * - W4
     - A grounded-gate clamp on DRAIN would not protect the cascode: it conducts only above the cascode's own ratings.
     - high
     - No on-chip clamp; the pin is protected on the board (the choke to VDD and a suppressor at the antenna port), and the datasheet says so.
     - datasheet, Pins and Board network and package
     - fixed (stated)
   * - W5
     - A VSWR bench with the sequencer at eight phases did not fit the run-time budget.
     - medium
     - 12 phases of steady-state top-code runs with VCASC held (about 1 CPU-minute in all), then the whole wake-up with the back-off at the worst phase only; "no trip at 50 ohm" on pa_ovp alone over the mismatch samples and in the wake-up at every corner (LIMIT). The bench and its CPU stand in the README's table before its design. The bench took 9.1 CPU-minutes at ff_hot, phases and wake-up (bench).
     - vswr: vswr_cascode_stress; wakeup: no_limit_at_50_ohm
     - fixed
