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

All figures are from the schematic of every block, simulated in ngspice with the kit's models by `signoff run signoff/pa.toml` at the four corners of `signoff/pa.limits.toml`: tt (1.8 V, VDDH 3.3 V, 27 C), ss_cold (1.62 V, 3.0 V, -40 C), ss_hot (1.62 V, 3.0 V, 85 C) and ff_hot (1.98 V, 3.6 V, 85 C). The drawn pa_core is judged on its extracted netlist only in `signoff/pa_core.toml`. Each run leaves the whole table in `build/signoff/pa/spec/table.md`.

| figure | row | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| peak output power after trim (dBm) | at least 12 | 15.05 | 14.39 | 13.21 | 14.91 | trim |
| trim code found at 1.8 V, 27 C | | 11 | 10 | 10 | 10 | trim |
| output power at the middle trim (dBm) | 12 to 14.5, stretch | 14.78 | 14.27 | 12.79 | 14.04 | trim |
| drain efficiency at peak (%) | at least 35 | 59.3 | 63.4 | 54.6 | 52.5 | trim |
| driver and control power (mW) | at most 12, tt | 5.91 | | | | trim |
| second harmonic (dBc) | printed | -13.5 | -14.1 | -14.5 | -13.6 | trim |
| control range, code 63 over code 1 at trim 15 (dB) | at least 30 | 40.2 | 39.2 | 40.8 | 39.9 | sweep |
| smallest rise over 8 codes at trim 15 (dB) | at least 0.1 | 0.291 | 0.120 | 0.480 | 0.655 | sweep |
| drain efficiency 6 dB backed off (%) | at least 20, stretch | 30.8 | 33.6 | 28.9 | 28.1 | sweep |
| smallest step of VCASC over 64 codes at trim 15 (mV) | at least 1 | 15.6 | 15.1 | 14.3 | 16.1 | dac |
| phase margin, worst of codes 0, 1 and 63 (deg) | at least 45 | 65.4 | 67.9 | 65.6 | 62.4 | stability |
| bias start-up, worst of enable and VDDH ramp (us) | at most 2 | 1.02 | 1.19 | 1.16 | 1.06 | startup |
| power-down current, both rails (uA) | at most 2 | 0.22 | 0.19 | 0.20 | 0.31 | idle |
| wake-up, EN to VCASC within 10 mV, trim 15 (us) | at most 5 | 4.61 | 4.95 | 5.13 | 4.28 | wakeup (unmet, listed) |
| output power at the end of the wake-up (dBm) | at least 12 | 15.37 | 14.51 | 13.74 | 15.52 | wakeup |
| power after wake-up against the settled run (dB) | at most 1 | 0.010 | 0.004 | 0.019 | 0.031 | wakeup |
| peak switch drain-source voltage (V) | at most 2.0 | 1.05 | 1.08 | 1.06 | 1.02 | wakeup |
| peak cascode drain-gate voltage (V) | at most 5.5 | 5.29 | 4.39 | 3.96 | 5.90 | wakeup (unmet, listed) |
| switch drain-source on the extracted core, highest VCASC (V) | at most 2.0 | 1.05 | 1.06 | 0.96 | 1.03 | core (pa_core.toml) |

The DAC step with 20 mismatch samples at tt is at least 14.7 mV, the start-up time with 10 samples at most 1.02 us, and the control range with 10 samples at ss_cold at least 38.9 dB. The MIM shunt of pa_core was shrunk for the extracted drain wiring while the rows above still run on the schematic, which is why the drain-gate peak and output power rose and efficiency fell against the previous cut (`doc/design-notes.md`). `signoff/pending` lists every row that is not met and every part that is not built.

## Running

`signoff` is a tool this project needs: it runs the benches at every corner of `signoff/pa.limits.toml` and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is listed in `signoff/pending`.

Set-up, once, for the tests and the measurements:

    python3 -m pip install -r requirements.txt

The main job, the whole circuit waking up to code 8 at tt with the sequencer in d_cosim (8.5 CPU-minutes at tt on the extracted core, against a target of 5; it settles to 10 mV 2.30 us after EN, within its 2.6 us record):

    make wakeup

The sign-off's wake-up to top code at tt is `make wakeup_full` (about 28 minutes on a shared machine). The tests of the Python measurements, the trim procedure and the generated DAC netlist:

    make test

`make` builds the Icarus image of the sequencer, its synthesised cell netlist, the model headers of the block benches and the layout of pa_core (`build/layout/pa_core.gds` and `doc/pa_core_layout.png`). `.ci/run` installs what it needs, builds, runs `make test` and then `signoff run` on every configuration in `signoff/`: `pa.toml` for the whole macro and `pa_core.toml` for the drawn output stage, each of which must end in SIGNOFF PASS or SIGNOFF OPEN.

Runs too long for CI write their figures to `doc/records/`: `make vdd-fall` (VDD falling with the carrier on, every corner), `make package` (bond-wire inductance at ss_hot) and `make crossings` (the short benches at the crossings of the specification's ranges).

## Benches

| bench | kind | what it runs | wall time at tt in the last whole run | runs a sign-off |
|---|---|---|---|---|
| trim | command | search of the trim on output power at code 45 at 1.8 V and 27 C, then top code at the corner and at the middle trim | 9.6 min | 4 |
| sweep | command | codes 0, 1, 9 ... 63 and the 6 dB back-off code at trim 15, each from a settled operating point | 17 min | 4 |
| wakeup | command | a settled top-code reference run, then EN to code 63 at trim 15 with the sequencer in d_cosim, recorded 5.2 us past EN | 28 min | 4 |
| range | command | codes 1 and 63 at trim 15, 10 mismatch samples at ss_cold | 2 min a sample | 10 |
| dac | deck | one carrier-free transient through all 64 codes at trim 15, 0.6 us a code | 17 s | 24 (20 mismatch samples) |
| idle | deck | EN low with CLK and RF_IN (29 times CLK) running, the sequencer as its synthesised kit cells, supply charge over one common period at a 10 ps step | 4.1 min at ff_hot (alone, after the last whole run) | 4 |
| stability | deck | loop gain of the buffer in the VCASC sense wire at codes 0, 1 and 63 | 6 s | 4 |
| startup | deck | BIAS_EN step and VDDH ramp, and a copy with VDD at 0 V | 22 s | 14 (10 mismatch samples) |
| trip | deck | VDD ramped 0.8 to 1.8 V and back, printing where PD_H flips; no row uses it | 12 s | 0 |
| core | command | the extracted pa_core with the predriver, network and 50 ohm at the highest VCASC (pa_core.toml) | 40 s | 4 |

The last whole run of `.ci/run` on a clean clone took 41.5 minutes on 8 cores and 227 CPU-minutes, against an aim of 30 minutes and 200 CPU-minutes, while other simulations shared the machine; the wall times above are from that run and include that sharing. RF benches use a maximum step of 22 ps (T/50), gear integration and KLU, with a charge tolerance of 1e-13 where a run measures only output power and voltage peaks (`pa/sim.py`). The block benches in `benches/blocks/` run one block at tt with `make blocks`, with the sign-off's ngspice start-up lines.

## Operating notes

- RF_IN must swing between VSS and VDD, with a duty of 45 to 55%. The gate duty follows it (52 to 54% at 50%). The design notes give power, efficiency and stress at both ends of that range.
- After BIAS_EN falls, the clamp pulls VCASC down with a time constant of about 2.5 us, so the gate is still above 0.5 V 2 us later. It is slow on purpose, since the sequencer ramps the code down first and a fast clamp with the choke carrying current would lift the drain.
- The VDD-present detector forces power-down below 1.36 V (tt), 1.45 V (ss_cold), 1.31 V (ss_hot) and 1.28 V (ff_hot) of VDD falling, and below 1.22 to 1.42 V at the crossings of `benches/crossings/crossings.toml`, with VDDH anywhere from 3.0 to 3.6 V (trip bench). It releases at most 22 mV higher as VDD rises, 1.47 V at most (ss_cold). The driver chain stops switching 0.09 V or more below the falling trip at every corner and crossing (`doc/design-notes.md`).

## Known limits of this cut

- The rows of `signoff/pa.toml` are judged on pa_core's schematic, which no longer carries estimated wire loads of its own. Only the stress row of `signoff/pa_core.toml` is judged on the extracted core, whose RF runs cost three to four times the schematic's.
- The kit's standard-cell netlists carry no junction areas, so the idle bench leaves out the flip-flops' junction leakage. The kit's Liberty gives about 35 nW a flip-flop at ff and 100 C, or about 0.7 uA for the sequencer's 38.
- R_REF in pa_bias is res_high_po_0p69 and the DAC string is res_high_po_2p85, so V_FS tracks resistor corners only as far as the two widths do. The trim at 1.8 V and 27 C removes the process part.

## Layout

| folder | contents |
|---|---|
| spice/ | pa_predriver, pa_core, pa_dac, pa_opamp, pa_bias, pa_top joining them, and the generator of the DAC's string and tree |
| benches/ | sign-off benches, the network, the sequencer's d_cosim wrapper, block benches, records, the crossings and main-job configurations |
| layout/ | the klayout.db script that draws pa_core |
| rtl/ | pa_sequencer.sv, its d_cosim wrapper and the synthesis script for the idle netlist |
| pa/ | measurements, trim search and deck helpers in Python |
| tests/ | pytest tests of pa/ and the bench scripts; faults/ holds the planted layout fault |
| signoff/ | pa.toml, pa_core.toml, the locked limits files, pending |
| doc/ | design review table, design notes, records of the long runs, the layout plot |
