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

All figures are from the schematic (no block is drawn yet), simulated in ngspice with the kit's models at tt (1.8 V, VDDH 3.3 V, 27 C). `signoff run` prints every corner; `build/signoff/pa/spec/table.md` holds the last table.

| figure | row | value at tt | bench |
|---|---|---|---|
| peak output power after trim | at least 12 dBm | 14.3 dBm (trim search at 1.8 V, 27 C) | trim |
| drain efficiency at peak | at least 35% | 63% | trim |
| driver and control power | at most 12 mW | 5.8 mW (5.2 mW VDD, 0.66 mW VDDH) | trim |
| second harmonic | printed | -20 dBc | trim |
| control range, code 63 to code 1 | at least 30 dB | 37.4 dB at trim 15 | sweep |
| smallest rise over 8 codes | at least 0.1 dB | 0.068 dB at trim 15 (unmet, listed) | sweep |
| drain efficiency 6 dB backed off | at least 20% (stretch) | 34% | sweep |
| smallest DAC step at the cascode gate | at least 1 mV | 21 mV over 20 mismatch samples | dac |
| phase margin, codes 0, 1 and 63 | at least 45 deg | 70 deg | stability |
| bias start-up, enable or VDDH ramp | at most 2 us | 1.02 us (from the start of a 1 us ramp) | startup |
| VDDH current with VDD at 0 V | printed | 0.4 nA | startup |

The wake-up and idle figures, and every corner, come from the sign-off run (see `signoff/pending` for what is not met or not built).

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
| wakeup | command | a settled top-code reference run, then EN to code 63 at trim 15 with the sequencer in d_cosim, recorded 5.2 us past EN | about 50 min |
| dac | deck | one carrier-free transient through all 64 codes at trim 15, 20 mismatch samples | 20 min for all samples |
| idle | deck | EN low with CLK and RF_IN running, the sequencer as its synthesised kit cells on transistors | see the sign-off run |
| stability | deck | loop gain of the buffer in the VCASC sense wire at codes 0, 1 and 63 | 9 s |
| startup | deck | BIAS_EN step and VDDH ramp, 10 mismatch samples, and a copy with VDD at 0 V | 5 min for all samples |

RF benches use a maximum step of 22 ps (T/50). Against a 5 ps step this moves output power by 0.02 dB and the drain peak by 25 mV. The block benches in `benches/blocks/` run one block at tt with `make blocks`.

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
