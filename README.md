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

The cascode gate follows VCASC = V_T,rep + code x V_FS/63. V_FS runs from 0.8 V to 1.5 V over the 16 trim codes and is a res_high_po ratio times a temperature-flat V_REF. The output network is a finite-choke class-E set at 100 ohm (K_L = 1.0) followed by a low-pass L-match to 50 ohm, with Q 25 inductors and Q 100 board capacitors (`benches/network.spice`).

## Results

All figures are from the schematic (no block is drawn yet), simulated in ngspice with the kit's models by `signoff run signoff/pa.toml` at the four corners of `signoff/pa.limits.toml`: tt (1.8 V, VDDH 3.3 V, 27 C), ss_cold (1.62 V, 3.0 V, -40 C), ss_hot (1.62 V, 3.0 V, 85 C) and ff_hot (1.98 V, 3.6 V, 85 C). Each run leaves the whole table in `build/signoff/pa/spec/table.md`.

| figure | row | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| peak output power after trim (dBm) | at least 12 | 14.32 | 13.61 | 13.00 | 14.77 | trim |
| trim code found at 1.8 V, 27 C | | 4 | 5 | 5 | 3 | trim |
| output power at the middle trim (dBm) | 12 to 14.5, stretch | 14.47 | 13.66 | 13.15 | 15.11 | trim |
| drain efficiency at peak (%) | at least 35 | 63.9 | 63.2 | 60.0 | 62.4 | trim |
| driver and control power (mW) | at most 12, tt | 5.87 | 4.59 | 4.69 | 7.48 | trim |
| second harmonic (dBc) | printed | -19.9 | -19.9 | -20.6 | -19.9 | trim |
| drain peak at top code (V) | | 5.58 | 5.07 | 4.74 | 6.02 | trim |
| control range, code 63 over code 1 at trim 15 (dB) | at least 30 | 37.4 | 36.0 | 38.2 | 37.5 | sweep |
| smallest rise over 8 codes at trim 15 (dB) | at least 0.1 | 0.068 | 0.029 | 0.089 | 0.114 | sweep (unmet, listed) |
| drain efficiency 6 dB backed off (%) | at least 20, stretch | 33.9 | 39.9 | 34.1 | 33.3 | sweep |
| smallest step of VCASC over 64 codes at trim 15 (mV) | at least 1 | 23.2 | 24.2 | 23.6 | 22.0 | dac |
| VCASC at code 63, trim 15 (V) | | 2.14 | 2.36 | 2.12 | 1.95 | dac |
| phase margin, worst of codes 0, 1 and 63 (deg) | at least 45 | 69.8 | 73.3 | 70.0 | 66.5 | stability |
| bias start-up, worst of enable and VDDH ramp (us) | at most 2 | 1.02 | 1.18 | 1.16 | 1.06 | startup |
| VDDH current with VDD at 0 V (nA) | printed | 0.36 | 0.24 | 1.05 | 5.7 | startup |
| power-down current, both rails (uA) | at most 2 | 0.35 | 0.31 | 0.33 | 5.50 | idle (unmet, listed) |
| wake-up, EN to VCASC within 10 mV, trim 15 (us) | at most 5 | 3.83 | 3.87 | 4.16 | 3.78 | wakeup |
| output power at the end of the wake-up (dBm) | at least 12 | 14.59 | 13.72 | 13.31 | 15.32 | wakeup |
| power after wake-up against the settled run (dB) | at most 1 | 0.003 | 0.001 | 0.007 | 0.001 | wakeup |
| peak switch drain-source voltage (V) | at most 2.0 | 1.34 | 1.38 | 1.32 | 1.31 | wakeup |
| peak cascode drain-gate voltage (V) | at most 5.5 | 3.97 | 3.34 | 3.10 | 4.59 | wakeup |
| VCASC ripple at top code, peak to peak (mV) | printed | 78 | 67 | 62 | 93 | wakeup |

The DAC step with 20 mismatch samples at tt is at least 21.1 mV, and the start-up time with 10 samples at most 1.02 us. The start-up time counts from the start of a 1 us VDDH ramp. `signoff/pending` lists every row that is not met and every part that is not built.

## Running

`signoff` is a tool this project needs: it runs the benches at every corner of `signoff/pa.limits.toml` and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is listed in `signoff/pending`.

The main job, the whole circuit waking up to top code at tt with the sequencer in d_cosim:

    make wakeup

The tests of the Python measurements and trim search:

    make test

`make` builds the Icarus image of the sequencer, its synthesised cell netlist and the model headers of the block benches. `.ci/run` installs what it needs, builds, runs the tests and then `signoff run signoff/pa.toml`.

## Benches

| bench | kind | what it runs | CPU at tt |
|---|---|---|---|
| trim | command | 4-step trim search at 1.8 V and 27 C (smallest trim reaching 14.3 dBm), then top code at the corner and at the middle trim | 5.5 min |
| sweep | command | codes 0, 1, 9 ... 63 and the 6 dB back-off code at trim 15, each from a settled operating point, 150 ns of carrier then 20 measured periods | 10 min |
| wakeup | command | a settled top-code reference run, then EN to code 63 at trim 15 with the sequencer in d_cosim, recorded 5.2 us past EN | 77 to 80 min |
| dac | deck | one carrier-free transient through all 64 codes at trim 15, 20 mismatch samples | about 1 min a run |
| idle | deck | EN low with CLK and RF_IN running, the sequencer as its synthesised kit cells on transistors | about 45 min |
| stability | deck | loop gain of the buffer in the VCASC sense wire at codes 0, 1 and 63 | 9 s |
| startup | deck | BIAS_EN step and VDDH ramp, 10 mismatch samples, and a copy with VDD at 0 V | 5 min for all samples |

The whole sign-off run took 100 minutes on 8 cores, set by the wake-up bench, against an aim of 30. RF benches use a maximum step of 22 ps (T/50). Against a 5 ps step this moves output power by 0.02 dB and the drain peak by 25 mV. The block benches in `benches/blocks/` run one block at tt with `make blocks`.

## Known limits of this cut

- The kit's standard-cell netlists carry no junction areas, so the idle bench leaves out the flip-flops' junction leakage. The kit's Liberty gives about 35 nW a flip-flop at ff and 100 C, or about 0.7 uA for the sequencer's 38.
- R_REF in pa_bias is res_high_po_0p69 and the DAC string is res_high_po_2p85, so V_FS tracks resistor corners only as far as the two widths do. The trim at 1.8 V and 27 C removes the process part.

## Layout

| folder | contents |
|---|---|
| spice/ | pa_predriver, pa_core, pa_dac, pa_opamp, pa_bias, and pa_top joining them |
| benches/ | sign-off benches, the network, the sequencer's d_cosim wrapper, block benches |
| rtl/ | pa_sequencer.sv, its d_cosim wrapper and the synthesis script for the idle netlist |
| pa/ | measurements, trim search and deck helpers in Python |
| tests/ | pytest tests of pa/ |
| signoff/ | pa.toml, the locked pa.limits.toml, pending |
| doc/ | design review table, design notes |
