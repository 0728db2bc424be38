# verramp_pa

verramp_pa is a 915 MHz class-E power amplifier macro in SKY130 for a sub-GHz wireless MCU. Output power is set by the gate voltage of a thick-oxide cascode (nfet_g5v0d10v5) stacked on a thin-oxide switch (nfet_01v8). A 6-bit resistor-string DAC, referred to a threshold replica of the cascode, drives that gate through a two-stage Miller buffer. A sequencer ramps the code on every enable and disable. The macro delivers 12 dBm into 50 ohm, draws microamps in power-down and wakes up along a defined ramp.

```
                 VDD (1.8 V)                                    VDD
                    |                                            |
 RF_IN ──► pa_predriver ──► [ last inverters ─► M_sw ]      L_RFC (off-core, Q 25)
 (915 MHz)   (RF_EN gate)   [       pa_core     M_cas ]──────── DRAIN ──► L0 C0 ──► L-match ──► 50 ohm
                            [  clamp   C_dec ──┘gate  ]
                                               ▲ VCASC
 VDDH (3.3 V)                                  │
 pa_bias ──► pa_dac ──VDAC, VTR──► pa_opamp (gain 3, divider to the threshold replica)
   ▲ PD_H      ▲ CODE[5:0], TRIM[3:0] (level-shifted inside pa_dac)
               │
 pa_sequencer (SystemVerilog, CLK 32 MHz): EN, TARGET[5:0] ──► BIAS_EN, RF_EN, CODE[5:0], READY
```

The cascode gate follows VCASC = V_T,rep + code x V_FS/63. V_FS runs from 0.62 V to 1.17 V over the 16 trim codes at tt and is a res_high_po ratio times a temperature-flat V_REF. The trim sets it once per part at 1.8 V and 27 C, on output power at code 45. The cascode is 2 x 700 um and the switch 800 um. The output network is a finite-choke class-E set at 70 ohm (K_L = 1.14, 10 ohm of excess reactance in the series resonator, tuned on the extracted core with a 7 x 7 um MIM shunt in pa_core) followed by a low-pass L-match to 50 ohm, with Q 25 inductors and Q 100 board capacitors (`benches/network.spice`). pa_core is drawn by `layout/pa_core.py` (`doc/pa_core_layout.png`).

## Results

All figures are from `signoff run signoff/pa.toml` in the last whole run of `.ci/run` on a clean clone (commit e487c3a), simulated in ngspice with the kit's models at the four corners of `signoff/pa.limits.toml`: tt (1.8 V, VDDH 3.3 V, 27 C), ss_cold (1.62 V, 3.0 V, -40 C), ss_hot (1.62 V, 3.0 V, 85 C) and ff_hot (1.98 V, 3.6 V, 85 C). Every bench runs the extracted pa_core: Magic's capacitance-only extraction of the drawn core, with the parallel fingers of each device merged into devices of at most 10 fingers (`layout/fingers.py`, `make extract`). The other blocks are not drawn and run as schematics, which is why the table marks the rows that only they decide (DAC step, phase margin, start-up, idle current) as met on the schematic. Each run leaves the whole table in `build/signoff/pa/spec/table.md`.

| figure | row | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| peak output power after trim (dBm) | at least 12 | 15.34 | 14.61 | 13.52 | 15.19 | trim |
| trim code found at 1.8 V, 27 C | | 11 | 11 | 11 | 11 | trim |
| output power at the middle trim (dBm) | 12 to 14.5, stretch | 14.94 | 14.45 | 12.84 | 14.11 | trim |
| drain efficiency at peak (%) | at least 35 | 62.2 | 65.7 | 56.5 | 54.7 | trim |
| drain voltage at switch turn-on (V) | printed | 0.78 | 0.81 | 0.90 | 1.01 | trim |
| driver and control power (mW) | at most 12, tt | 6.91 | | | | trim |
| second harmonic (dBc) | printed | -14.1 | -14.7 | -15.0 | -14.2 | trim |
| control range, code 63 over code 1 at trim 15 (dB) | at least 30 | 40.5 | 39.0 | 42.0 | 40.5 | sweep |
| smallest rise between codes 0, 9 ... 63 at trim 15 (dB) | at least 0.1 | 0.302 | 0.114 | 0.523 | 0.869 | sweep |
| drain efficiency 6 dB backed off (%) | at least 20, stretch | 32.4 | 33.8 | 28.1 | 28.1 | sweep |
| smallest step of VCASC over 64 codes at trim 15 (mV) | at least 1 | 17.4 | 17.3 | 16.2 | 17.6 | dac |
| phase margin, worst of codes 0, 1 and 63 (deg) | at least 45 | 68.8 | 73.8 | 68.8 | 63.6 | stability |
| bias start-up, worst of enable and VDDH ramp (us) | at most 2 | 1.02 | 1.18 | 1.16 | 1.06 | startup |
| power-down current, both rails (uA) | at most 2 | 0.22 | 0.19 | 0.19 | 0.31 | idle |
| wake-up, EN to VCASC within 10 mV, trim 15 (us) | at most 5 | 3.97 | 4.20 | 4.14 | 3.85 | wakeup |
| output power at the end of the wake-up (dBm) | at least 12 | 15.60 | 14.69 | 13.94 | 15.90 | wakeup |
| power after wake-up against the settled run (dB) | at most 1 | 0.007 | 0.003 | 0.017 | 0.026 | wakeup |
| peak switch drain-source voltage (V) | at most 2.0 | 1.12 | 1.14 | 1.00 | 1.11 | wakeup |
| peak cascode drain-gate voltage (V) | at most 5.5 | 4.70 | 3.91 | 3.57 | 5.29 | wakeup |
| switch drain-source on Magic's extracted core, highest VCASC (V) | at most 2.0 | 1.14 | 1.15 | 1.01 | 1.12 | core (pa_core.toml) |
| Verilog-A model against the transistors, codes 12 to 63 at trim 11 (dB) | at most 1 | 0.262 | 0.201 | 0.341 | 0.254 | model |

The model's fitted parameters are in `doc/datasheet.md` (Model). The sequencer's bench and reset test give 0 failures and 0 unknown outputs, and its flow 0 routing violations, 1.096 ns of slack at the slow corner and 0.207 ns at the fast corner (sequencer and flow benches). The DAC step with 20 mismatch samples at tt is at least 15.8 mV, the start-up time with 10 samples at most 1.02 us, and the control range with 10 samples at ss_cold at least 38.6 dB. Power at code 1, and with it the control range, reads about 0.3 dB in the range's favour at the 22 ps step (`doc/design-notes.md`, run time). The stretch ceiling of 14.5 dBm on trimmed and untrimmed power is missed at tt, ss_cold and ff_hot: the 70 ohm match that holds 13.5 dBm at ss_hot gives more elsewhere. Both configurations end in SIGNOFF PASS; `signoff/pending`, which lists every row that is not met and every part that is not built, is empty. The datasheet is `doc/datasheet.md`.

## Running

`signoff` is a tool this project needs: it runs the benches at every corner of `signoff/pa.limits.toml` and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is listed in `signoff/pending`.

Set-up, once, for the tests and the measurements:

    python3 -m pip install -r requirements.txt

The main job, the whole circuit waking up to code 24 at tt with the sequencer in d_cosim, beside a settled run at code 24 (4.4 minutes on two cores, 5.2 CPU-minutes; VCASC settles to 10 mV 2.80 us after EN):

    make wakeup

The sign-off's wake-up to top code at tt is `make wakeup_full` (about 13 CPU-minutes). The tests of the Python measurements, the trim procedure and its command, the model's fit, the plots' readers and the generated DAC netlist:

    make test

`make` builds the Icarus image of the sequencer, its synthesised cell netlist, the model headers of the block benches and the layout of pa_core (`build/layout/pa_core.gds` and `doc/pa_core_layout.png`). `.ci/run` installs what it needs, builds, runs `make test` and then `signoff run` on every configuration in `signoff/`: `pa.toml` for the whole macro and `pa_core.toml` for the drawn output stage, each of which must end in SIGNOFF PASS or SIGNOFF OPEN.

`make flow` runs the sequencer's flow outside sign-off into `build/flow` (about 1.5 minutes; `NUM_CORES=N` for more threads). `flow/config.mk` repairs at two corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a hold margin of 0.2 ns; `flow/pa_sequencer.sdc` sets the 32 MHz clock with 0.25 ns of uncertainty, a quarter period of input and output delay on every port and a 5% early and late derate. The bench prints the final router's violation count, and at each corner the worse of setup and hold slack: at the last run, 0 violations, 1.096 ns at slow (hold; setup 7.50 ns) and 0.207 ns at fast (hold; setup 7.70 ns).

The trim of a part from a tester's readings (output power at code 45, 1.8 V and 27 C, one `TRIM DBM` line for each trim code read) is the same procedure as the trim bench's:

    python3 -m pa.trim READINGS

The datasheet is `doc/datasheet.md`. Its curves are drawn by `doc/plots.py` from a whole sign-off run's records (`make plots RUN=build/signoff/pa PLOTS=doc LABEL="..."`; `.ci/run` draws them into `build/plots`). matplotlib, the plotting package, comes with `requirements.txt`.

`make model` compiles the Verilog-A model of output power against the cascode gate voltage (`model/pa_cascode.va`) with OpenVAF into `build/pa_cascode.osdi`; `make all` includes it.

Runs too long for CI write their figures to `doc/records/`: `make macro` (the macro netlist `spice/pa_macro.spice` with the sequencer's kit cells, in power-down at tt), `make powerdown` (EN low in the middle of the ramp and RST_N low in ON with the carrier on, ff_hot and ss_cold, with the stress of every thin-oxide device), `make duty` (RF_IN duty 45, 50 and 55% at ff_hot and ss_hot), `make tolerance` (20 seeded samples of the board's inductors and capacitors), `make crossing-stress` (the stress at the crossing of ff transistors with high resistors), `make vdd-fall` (VDD falling with the carrier on, every corner), `make package` (the board without the package and pad against the assumed package, ss_hot), `make crossings` (the short benches at the crossings of the specification's ranges) and `make model-record` (the compiled model at all 64 codes of every corner, from the parameters that the model bench printed in a sign-off run's folders; `MODEL_LOGS` names the four command.log files when each corner ran on its own). The records from `make macro` to `make package` run the decks of `pa/sim.py` on the extracted pa_core with the package and network (`pa/records.py`), need `make all` first, run at most three ngspice at once (`RECORD_WORKERS=N` for fewer) and name their circuit, board and commit in their first line; they must be rerun whenever the circuit, the network or the package changes.

## Benches

| bench | kind | what it runs | CPU of one run in the last whole run | runs a sign-off |
|---|---|---|---|---|
| trim | command | search of the trim on output power at code 45 at 1.8 V and 27 C, then top code at the corner and at the middle trim | 2.8 to 2.9 min | 4 |
| sweep | command | codes 0, 1, 9 ... 63 and the 6 dB back-off code at trim 15, each from a settled operating point | 4.1 to 4.4 min | 4 |
| wakeup | command | a settled top-code reference run, then EN to code 63 at trim 15 with the sequencer in d_cosim, recorded to 5 us past EN | 10.5 to 11.2 min | 4 |
| range | command | codes 1 and 63 at trim 15, 10 mismatch samples at ss_cold | 0.8 to 1.0 min | 10 |
| dac | deck | one carrier-free transient through all 64 codes at trim 15, 0.6 us a code | 11 to 14 s | 24 (20 mismatch samples) |
| idle | deck | EN low with CLK and RF_IN (29 times CLK) running, the sequencer as its synthesised kit cells, supply charge over one common period at a 20 ps step | 2.7 to 2.8 min | 4 |
| stability | deck | loop gain of the buffer in the VCASC sense wire at codes 0, 1 and 63 | 4 to 9 s | 4 |
| startup | deck | BIAS_EN step and VDDH ramp, and a copy with VDD at 0 V | 18 to 23 s | 14 (10 mismatch samples) |
| sequencer | command, no corners | Icarus: the self-checking bench of `rtl/pa_sequencer.sv` (`tb/pa_sequencer_tb.sv`, every state change, with checks at each clock) and the reset test from unknown registers and inputs (`tb/pa_sequencer_reset.sv`) | 0.4 s | 1 |
| model | command | DC sweeps of the extracted stack and eleven RF runs of the core with its network fit the Verilog-A model, which OpenVAF compiles into the run folder; the model against the whole circuit at codes 12, 14, 17, 21, 27, 36, 48 and 63 at trim 11 | 3.9 to 4.2 min | 4 |
| trip | deck | VDD ramped 0.8 to 1.8 V and back, printing where PD_H flips; no row uses it, so sign-off does not run it | 12 s | 0 |
| flow | command | the sequencer through OpenROAD-flow-scripts' stock flow on sky130hd to a routed, filled layout, then OpenSTA on the final design and its extracted parasitics at each corner alone (`flow/run.sh`) | 1.6 min (one thread) | 1 |
| core | command | Magic's extracted pa_core with the predriver, network and 50 ohm at the highest VCASC (pa_core.toml) | 25 to 28 s | 4 |

A whole run of `.ci/run` on a clean clone of commit e487c3a took 16.8 minutes on 8 cores and about 123 CPU-minutes (the machine's busy time over the run), builds, tests and the plots included. The CPU of each run above is the span of its run folder's files in that run, single-threaded with at most 8 runs on 8 cores; the faults check took 36 s (pa.toml, three faults at every corner) and 4 s (pa_core.toml). A second whole run, on a clean clone of a3fcbd8 (the datasheet, its curves and the model's record, with the plot script reading the trim from the model bench), took 14.7 minutes on 8 cores and about 108 CPU-minutes, with the same verdicts and every value in values.csv unchanged. The last whole run, on a clean clone of 4eedbca (one expression of drain efficiency in the model bench and its record, whose printed figures at tt were unchanged), took 16.6 minutes on 8 cores and about 122 CPU-minutes, with the same verdicts and values; its runs took within the table's ranges but for the wakeup bench, up to 11.3 minutes, and the model bench, 3.6 to 3.9 minutes. RF benches use a maximum step of 22 ps (T/50), KLU, and from code 18 up the trapezoidal rule with a charge tolerance of 1e-13; below code 18, gear and ngspice's default tolerance (`pa/sim.py`). RF_IN is a smooth square wave with 48 ps edges, which sets no breakpoints, and the wake-up deck steps coarsely until two carrier periods before RF_IN starts. The block benches in `benches/blocks/` run one block at tt with `make blocks`, with the sign-off's ngspice start-up lines. `make tb` runs the sequencer's bench and reset test outside sign-off and prints `failures` and `unknown_outputs`.

## Operating notes

- RF_IN must swing between VSS and VDD, with a duty of 45 to 55%. The gate duty follows it (52 to 54% at 50%). `make duty` (`doc/records/duty.txt`) gives power, efficiency and stress at both ends of that range on the present circuit, package and network.
- After BIAS_EN falls, the clamp pulls VCASC down with a time constant of about 2.5 us, so the gate is still above 0.5 V 2 us later. It is slow on purpose, since the sequencer ramps the code down first and a fast clamp with the choke carrying current would lift the drain.
- The VDD-present detector forces power-down below 1.36 V (tt), 1.45 V (ss_cold), 1.31 V (ss_hot) and 1.28 V (ff_hot) of VDD falling, and below 1.22 to 1.42 V at the crossings of `benches/crossings/crossings.toml`, with VDDH anywhere from 3.0 to 3.6 V (trip bench). It releases at most 22 mV higher as VDD rises, 1.47 V at most (ss_cold). The driver chain stops switching 0.09 V or more below the falling trip at every corner and crossing (`doc/design-notes.md`).

## Known limits of this cut

- The RF rows are judged on the extracted pa_core with its fingers merged ten to a device. The kit's models give each device instance a fixed 50 ohm body network, so the merged devices have up to ten times the body resistance of the fingers drawn apart (0.002 dB and 2 mV against Magic's netlist at tt); the schematic's single nf devices lose 0.9 points of efficiency to it.
- Zero-voltage switching is not reached: the drain is at 0.78 to 1.01 V when the switch turns on, held there by the cascode's drain-gate peak at ff_hot and the power rise at ss_cold.
- The kit's standard-cell netlists carry no junction areas, so the idle bench leaves out the flip-flops' junction leakage. The kit's Liberty gives about 35 nW a flip-flop at ff and 100 C, or about 0.7 uA for the sequencer's 38.
- R_REF in pa_bias is res_high_po_0p69 and the DAC string is res_high_po_2p85, so V_FS tracks resistor corners only as far as the two widths do. The trim at 1.8 V and 27 C removes the process part.

## Layout

| folder | contents |
|---|---|
| spice/ | pa_predriver, pa_core, pa_dac, pa_opamp, pa_bias, pa_top joining them, pa_macro with the datasheet's pins (pa_top and the sequencer's kit cells), and the generator of the DAC's string and tree |
| benches/ | sign-off benches, the network, the sequencer's d_cosim wrapper, block benches, records, the crossings and main-job configurations |
| layout/ | the klayout.db script that draws pa_core |
| flow/ | the sequencer's configuration, constraints and run script for OpenROAD-flow-scripts |
| rtl/ | pa_sequencer.sv, its d_cosim wrapper and the synthesis script for the idle netlist |
| model/ | the Verilog-A model of output power against the cascode gate voltage |
| pa/ | measurements, trim search and its command, deck helpers, and the model's equations and fit in Python |
| tb/ | the sequencer's self-checking Icarus bench and reset test |
| tests/ | pytest tests of pa/, the bench scripts and the plots; cases/ holds the trim command's readings; faults/ holds the planted layout, circuit and logic faults |
| signoff/ | pa.toml, pa_core.toml, the locked limits files, pending |
| doc/ | design review table, design notes, records of the long runs, the layout plot |
