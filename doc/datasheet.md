# verramp_pa: 915 MHz cascode-modulated class-E power amplifier macro, SKY130

## Design

verramp_pa is the transmit output stage of a sub-GHz wireless MCU. It turns a 915 MHz square wave on RF_IN into at least 12 dBm into 50 ohm at every corner, sets its output power over more than 30 dB with a 6-bit code, draws well under 2 uA in power-down, and wakes up along a defined ramp in under 5 us.

Power is set by cascode modulation: a thick-oxide nfet_g5v0d10v5 cascode (2 x 700 um, L 0.5 um) stacked on a thin-oxide nfet_01v8 switch (800 um, L 0.15 um). The switch is driven hard at the carrier; the cascode's gate voltage VCASC bounds the current that the stack can carry in its on half-cycle, and with it the class-E output (D. Sira, "CMOS Power Amplifiers for Wireless Communication Systems", Chapters 5 and 6). The cascode also holds the switch drain below 2 V while the drain swings to over 6 V.

VCASC = V_T,rep + code x V_FS/63. V_T,rep is the gate-source voltage of a diode-connected replica of the cascode, biased where the cascode carries about 0.1% of its top-code current, so code 0 sits at the stack's turn-on at every corner. V_FS comes from a 63-segment res_high_po string fed by a mirrored reference current, and a 4-bit trim sets it once per part at 1.8 V and 27 C. A two-stage Miller buffer of gain 3, whose divider returns to a second replica, drives the cascode gate and its 80 pF of decoupling. A SystemVerilog sequencer ramps the code one step a 32 MHz clock on every enable and disable.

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

| block | file | what it does |
|---|---|---|
| pa_predriver | spice/pa_predriver.spice | RF_IN gated by RF_EN, taper into pa_core's last inverters |
| pa_core | spice/pa_core.spice, layout/pa_core.py | last two inverters, switch, cascode, 7 x 7 um MIM shunt trim, 80 pF gate and 40 pF driver decoupling, power-down clamps; drawn |
| pa_dac | spice/pa_dac.spice | level shifters, reference mirror, 63-segment string and tree, trim steering, the two replicas, VDD-present detector |
| pa_opamp | spice/pa_opamp.spice | two-stage Miller buffer, gain 3, into the cascode gate |
| pa_bias | spice/pa_bias.spice | temperature-flat reference current (PTAT plus V_GS/R) |
| pa_sequencer | rtl/pa_sequencer.sv | wake-up and power-down sequence, synchronisers, clock gate |
| network | benches/network.spice | off-core: choke, series resonator and L-match to 50 ohm (Q 25 inductors) |

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| RF_IN | input | VDD | 915 MHz carrier, square wave between VSS and VDD, duty 45 to 55% |
| CLK | input | VDD | sequencer clock, 32 MHz |
| RST_N | input | VDD | power-on reset of the sequencer, active low, asynchronous |
| EN | input | VDD | enable: high wakes the amplifier, low ramps it down and powers it off |
| TARGET[5:0] | input | VDD | output power code, 0 to 63; taken when two successive clock samples agree |
| TRIM[3:0] | input | VDD | full-scale trim, held on pins (the part's trim code, see Trim) |
| READY | output | VDD | high while the code equals TARGET and the carrier is on |
| DRAIN | output | up to 7 V peak | cascode drain, to the choke and the output network |
| VDD | supply | 1.62 to 1.98 V | driver, logic and the choke's supply |
| VDDH | supply | 3.0 to 3.6 V | bias, DAC and buffer |
| VSS | ground | | |

Inside the macro the sequencer drives BIAS_EN, RF_EN and CODE[5:0] of the analog blocks (pa_top).

The macro's netlist is `spice/pa_macro.spice` (subcircuit pa_macro, with the pins above). An integrator includes beside it `spice/pa_top.spice` and its five blocks, the sequencer's synthesised cells `build/pa_sequencer_cells.spice` (`make seqnet`) and the kit's standard-cell SPICE (`sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`), with the kit's device models. In power-down at tt, RST_N released, EN low, CLK and RF_IN running, it draws 0.217 uA from VDD and VDDH behind the package (`make macro`, `doc/records/macro.txt`).

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| VDDH | 3.0 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 85 | C |
| carrier frequency | | 915 | | MHz |
| RF_IN duty | 45 | 50 | 55 | % |
| CLK | | 32 | | MHz |
| load | | 50 | | ohm, through benches/network.spice |

The four corners of the specification are tt (1.8 V, VDDH 3.3 V, 27 C), ss_cold (1.62 V, 3.0 V, -40 C), ss_hot (1.62 V, 3.0 V, 85 C) and ff_hot (1.98 V, 3.6 V, 85 C), with the kit's resistor and capacitor corners following the process.

## Electrical characteristics

Over the four corners; typ is tt. Source: **ext.** is a run with Magic's extracted pa_core (fingers merged, `make extract`) and the other blocks as schematics, where the figure is decided by pa_core; **sch.** is a figure decided by the schematic blocks (in the same runs); **model** is the Verilog-A model; **RTL** and **flow** are the sequencer's. Run: every figure is from the whole run of `.ci/run` on a clean clone named under Curves, bench as given (`signoff run signoff/pa.toml`; core from `signoff/pa_core.toml`). The limit column gives the specification's row.

| parameter | conditions | min | typ | max | unit | limit | source | bench |
|---|---|---|---|---|---|---|---|---|
| output power | code 63, after trim | 13.52 | 15.34 | 15.34 | dBm | at least 12 | ext. | trim |
| drain efficiency | code 63, after trim | 54.7 | 62.2 | 65.7 | % | at least 35 | ext. | trim |
| driver and control power | code 63, VDD and VDDH, excluding the drain | 5.44 | 6.91 | 8.69 | mW | at most 12 at tt | ext. | trim |
| second harmonic | at the 50 ohm load, code 63, after trim | -15.0 | -14.1 | -14.1 | dBc | printed | ext. | trim |
| drain voltage at switch turn-on | code 63, after trim | 0.78 | 0.78 | 1.01 | V | printed | ext. | trim |
| output power before trim | code 63, middle trim 8 | 12.84 | 14.94 | 14.94 | dBm | 12 to 14.5, stretch | ext. | trim |
| trim code found | 1.8 V, 27 C | 11 | 11 | 11 | | | ext. | trim |
| control range | code 63 over code 1, trim 15 | 39.0 | 40.5 | 42.0 | dB | at least 30 | ext. | sweep |
| control range, 10 mismatch samples | ss_cold, trim 15 | 38.6 | | | dB | at least 30 | ext. | range |
| smallest power rise | between codes 0, 9 ... 63, trim 15 | 0.114 | 0.302 | 0.869 | dB | at least 0.1 | ext. | sweep |
| drain efficiency 6 dB backed off | trim 15 | 28.1 | 32.4 | 33.8 | % | at least 20, stretch | ext. | sweep |
| VCASC at code 0 | trim 15 | 0.500 | 0.642 | 0.804 | V | | sch. | dac |
| VCASC at code 63 | trim 15 | 1.635 | 1.814 | 2.018 | V | | sch. | dac |
| smallest VCASC step | 64 codes, trim 15 | 16.2 | 17.4 | 17.6 | mV | at least 1 | sch. | dac |
| smallest VCASC step, 20 mismatch samples | tt | 15.8 | | | mV | at least 1 | sch. | dac |
| buffer phase margin | worst of codes 0, 1, 63 | 63.6 | 68.8 | 73.8 | deg | at least 45 | sch. | stability |
| bias start-up | worst of enable and VDDH ramp | 1.02 | 1.02 | 1.18 | us | at most 2 | sch. | startup |
| bias start-up, 10 mismatch samples | tt | | | 1.02 | us | at most 2 | sch. | startup |
| wake-up time | EN to VCASC within 10 mV, code 63, trim 15 | 3.85 | 3.97 | 4.20 | us | at most 5 | ext. | wakeup |
| output power after wake-up | code 63, trim 15 | 13.94 | 15.60 | 15.90 | dBm | at least 12 | ext. | wakeup |
| power after wake-up against settled | code 63, trim 15 | 0.003 | 0.007 | 0.026 | dB | at most 1 | ext. | wakeup |
| switch drain-source peak | wake-up ramp and code 63, trim 15 | 1.00 | 1.12 | 1.14 | V | at most 2.0 | ext. | wakeup |
| cascode drain-gate peak | wake-up ramp and code 63, trim 15 | 3.57 | 4.70 | 5.29 | V | at most 5.5 | ext. | wakeup |
| switch drain-source peak, core alone | highest VCASC | 1.01 | 1.14 | 1.15 | V | at most 2.0 | ext. | core |
| power-down current | VDD and VDDH | 0.19 | 0.22 | 0.31 | uA | at most 2 | sch. | idle |
| VDDH current, VDD at 0 V | power-down forced by the detector | 0.25 | 0.35 | 5.1 | nA | | sch. | startup |
| model against transistors | codes 12 to 63, trim 11 | 0.20 | 0.26 | 0.34 | dB | at most 1 | model | model |
| sequencer bench failures | | | 0 | | | 0 | RTL | sequencer |
| unknown outputs after reset | | | 0 | | | 0 | RTL | sequencer |
| routing violations | | | 0 | | | 0 | flow | flow |
| worst slack, slow corner | ss, 100 C, 1.60 V, 5% derate | | 1.096 | | ns | at least 0 | flow | flow |
| worst slack, fast corner | ff, -40 C, 1.95 V, 5% derate | | 0.207 | | ns | at least 0 | flow | flow |

For the model row, min and max are the best and worst corners' largest error. For the mismatch rows, the figure is the worst sample.

## Curves

The figures of this datasheet and its curves are from the whole run of `.ci/run` on a clean clone of commit e487c3a (16.8 minutes on 8 cores, both configurations SIGNOFF PASS), with Magic's extracted pa_core. The PNGs are drawn by `doc/plots.py` from that run's records (`make plots`); the model lines come from `doc/records/model_codes.txt`, which `make model-record` wrote from the same run's model bench.

Output power and drain efficiency against code at trim 11, every corner: points are whole-circuit transistor runs of the model bench, lines the Verilog-A model with that corner's fitted parameters (model, not transistors; below code 12 it is extrapolated).

![output power and drain efficiency against code](power_code.png)

Wake-up from EN to code 63 at trim 15, every corner: VCASC and output power, each over windows of four carrier periods (wakeup bench, extracted pa_core). During BIAS, VCASC settles to code 0's level, V_T,rep, with a bump as the bias and the buffer start.

![wake-up](wakeup.png)

Cascode drain, switch drain and cascode drain-gate voltage over the last three periods of the wake-up at code 63, trim 15, at tt and ff_hot (wakeup bench, extracted pa_core).

![drain and switch waveforms](waveforms.png)

Layout of pa_core (`layout/pa_core.py`, `make layout`): the switch and cascode finger arrays, drain and source straps, the MIM shunt trim, and the gate and driver decoupling.

![pa_core layout](pa_core_layout.png)

## Trim

The full scale V_FS is trimmed once per part at 1.8 V and 27 C. Output power at top code is nearly flat against V_FS above the cascode's knee, so the criterion is output power at code 45, where the cascode is in saturation and power rises about 0.45 dB a trim step: the trim code is the smallest that gives at least 12.75 dBm there (`pa/trim.py`, the same procedure in the trim bench and on a tester). It reads trim 15 first and fails when that falls short, bisects, and fails when trim 0 exceeds the target by more than one step, when readings fall with the trim code, or when a reading is missing or garbled. A reading error of up to 0.2 dB moves the code by at most one.

On a tester, write each reading as a line `TRIM DBM` and run

    python3 -m pa.trim READINGS

which prints `trim_code = N`, or names the next trim code to read when the file lacks it, or fails with the reason (`tests/cases/trim/` holds examples).

The trim bench finds trim 11 at every corner, where the criterion rises 0.444 to 0.455 dB a trim step, so the 0.2 dB reading error stays under half a step.

## Power-down and wake-up

| state | BIAS_EN | RF_EN | CODE | leaves when |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | EN rises |
| BIAS | 1 | 0 | 0 | 48 clocks (1.5 us) elapsed; EN low goes to OFF |
| RAMP | 1 | 1 | one step a clock toward TARGET, up or down | CODE equals TARGET; EN low goes to DOWN |
| ON | 1 | 1 | TARGET | EN falls (DOWN), or TARGET changes (back to RAMP) |
| DOWN | 1 | 1 | one step a clock to 0 | CODE is 0, then RF_EN and BIAS_EN fall; EN high goes back to RAMP from the present code |

- Wake-up: EN is synchronised in two clocks, the bias settles during the 48 clocks of BIAS, RF_EN rises 1.59 us after EN, and the code ramps one step a clock, 63 clocks (1.97 us) to top code. VCASC is within 10 mV of its final value 3.85 to 4.20 us after EN.
- Power-down: EN low ramps the code down to 0 first (up to 63 clocks), then drops RF_EN and BIAS_EN. BIAS_EN low turns the bias, string and buffer off and lets a slow clamp pull VCASC to VSS with a time constant of about 2.5 us; it is slow on purpose, since a fast clamp with the choke carrying current would lift the drain. RST_N low in ON drops RF_EN and BIAS_EN at once, which is safe because the drain rings down in tens of ns while the clamp takes microseconds.
- In OFF with EN low the sequencer's clock is gated off.
- Power-down with the carrier on (`make powerdown`, `doc/records/powerdown.txt`, ff_hot and ss_cold, trim 15, target 63): EN low at code 32 ramps down and drops RF_EN 1.18 us later, the drain rings down within 1 ns and the drain-gate peak is at most 2.08 V; RST_N low in ON drops RF_EN at once, the drain rings down in 17 to 19 ns and the drain-gate peak is 4.31 V (ff_hot), below the 5.5 V limit, with the switch's drain-source at most 1.07 V. VCASC then falls with the clamp's time constant; the record ends 2 us after RF_EN falls, with VCASC at 0.59 V (ff_hot) and 0.92 V (ss_cold). At ff_hot the thin-oxide devices see up to 2.19 V across a terminal pair, and 2.06 to 2.08 V already on the settled stage, from the ripple of the die's supply behind the bonds (`doc/design-notes.md`); at ss_cold at most 1.77 V.

## Supplies and RF_IN

- RF_IN must swing between VSS and VDD with a duty of 45 to 55%. The switch gate's duty follows it (52 to 54% at 50%). At the ends of that range ss_hot at its trim code (11) and 45% gives 13.28 dBm (57.3%), against 13.61 dBm at 50%, and ff_hot at trim 15 and 55% peaks at 4.10 V drain-gate and 1.04 V switch drain-source, against 3.90 and 1.03 V at 50% (`make duty`, `doc/records/duty.txt`, extracted pa_core with the package and network).
- VDD and VDDH may come up in either order. With VDDH up and VDD down, a VDD-present detector forces power-down (PD_H high, code 0) so the level shifters cannot leave the bias on; VDDH then draws 0.25 to 5.1 nA (startup bench, VDD at 0 V). The detector forces power-down below 1.36 V (tt), 1.45 V (ss_cold), 1.31 V (ss_hot) and 1.28 V (ff_hot) of VDD falling, at least 0.09 V above the level at which the driver stops switching, and releases at most 22 mV higher as VDD rises (trip bench, schematic).
- VDD falling from 1.62 V to 0 V in 2 us with the carrier on at top code (`make vdd-fall`, extracted pa_core with the package and network, `doc/records/vdd_fall.txt`): PD_H rises at 1.24 to 1.37 V of VDD, the switch gate stays below 0.5 mV afterwards, and the VDD current after the trip, the choke's included, is at most 0.36 mA (ss_cold); the largest VDD current, 28.6 mA, is normal operation at the start of the fall.
- The RF benches hold the DRAIN pad (0.47 pF) and the assumed package's bonds (1 nH and 0.12 ohm in DRAIN and in VDD, 0.3 nH and 0.04 ohm in VSS, `benches/package.spice`). The network was tuned with them: at ss_hot, code 63 and trim 15, the assumed package gives 14.08 dBm at 59.8% against 14.45 dBm at 56.1% without package and pad, with 130 mV peak to peak on the die's VSS (`make package`, `doc/records/package.txt`).
- Board parts: with every inductor of the network within ±2% and every capacitor within ±0.05 pF (20 seeded samples), the drain-gate peak at ff_hot stays at most 3.95 V (3.90 V as shipped), H2 and H3 at the load at most -45.6 and -67.3 dBc, trimmed power at ss_hot at least 13.58 dBm (13.61 dBm) and the rise from code 54 to 63 at least 0.55 dB (`make tolerance`, `doc/records/tolerance.txt`).

## Model

`model/pa_cascode.va` is the analytical model of the stack (Sira, "CMOS Power Amplifiers for Wireless Communication Systems", Sections 6.3 and 6.4): the switch is R_sw under the cascode, whose current is the saturation solution (Eq. 6.14) below the knee and the linear-region solution (Eq. 6.18) above it, against the equivalent supply V_EQ and series R_S of the empirical model. The peak drain current over a fitted ratio gives the output current (Eq. 6.1 and 6.2, with the ratio fitted in place of the infinite-choke 1.537). Three terms extend the chapter's model, each stated in the source: a weak-inversion join of the square law (slope factor n), a mobility term counted from threshold (theta), and a fixed current (ifeed) in quadrature for the charge that the switch's falling gate kicks out of MID, which the cascode returns each period near threshold.

The model bench fits the parameters at each corner from DC sweeps of the drawn stack and eleven short RF runs of the core with its network, compiles the model with OpenVAF, and compares it with whole-circuit runs at codes 12, 14, 17, 21, 27, 36, 48 and 63 at trim 11, which span the top 24 (ss_cold) to 33 dB (ss_hot). `make model-record` runs the compiled model at all 64 codes (`doc/records/model_codes.txt`); below code 12 it is extrapolated. Drain efficiency from the model is rough (3 to 4 points low at code 63, up to 5 points high at code 36, and about twice the transistors' at code 12); it is printed and recorded but not judged.

Fitted parameters in the whole run (model bench; knee 4 and R_L 70 ohm held):

| corner | err_max_db | V_T (V) | beta (A/V^2) | n | theta (1/V) | R_sw (ohm) | V_EQ (V) | R_S (ohm) | ratio | ifeed (mA) | etam | vt_rep (V) | V_FS (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.262 | 0.824 | 1.159 | 1.70 | 2.73 | 1.031 | 2.886 | 34.18 | 2.163 | 0.82 | 0.681 | 0.642 | 1.026 |
| ss_cold | 0.201 | 0.949 | 1.618 | 1.70 | 3.49 | 1.041 | 2.108 | 28.56 | 2.141 | 0.97 | 0.675 | 0.804 | 1.064 |
| ss_hot | 0.341 | 0.817 | 0.839 | 1.70 | 2.35 | 1.493 | 3.283 | 45.41 | 2.202 | 0.57 | 0.686 | 0.585 | 1.050 |
| ff_hot | 0.254 | 0.708 | 0.939 | 1.70 | 2.38 | 1.150 | 3.714 | 40.67 | 2.170 | 0.84 | 0.683 | 0.501 | 0.992 |

vt_rep and V_FS are the DAC line that the bench fits to the whole-circuit runs' VCASC at trim 11, so that records can map a code to VCASC.

## Sequencer

`rtl/pa_sequencer.sv` runs in the whole-circuit benches through ngspice's d_cosim (Icarus) and, as its synthesised kit cells, in the idle bench. Its self-checking Icarus bench (`tb/pa_sequencer_tb.sv`) drives EN and TARGET off the clock's edges around a behavioural model of the code to VCASC and READY, and covers the wake from OFF, EN low in BIAS, RAMP and ON, EN raised again in DOWN, TARGET changed in RAMP and in ON, a one-sample TARGET glitch, a reset in the middle of a ramp and the clock gate, with checks at every clock (CODE moves by at most one step and never wraps, RF_EN never without BIAS_EN). The reset test starts every input and register unknown and counts unknown outputs after reset. The stock OpenROAD flow takes it to a routed, filled sky130hd layout of about 100 cells (38 flip-flops, one latch and an AND for the clock gate) with a 32 MHz clock, a quarter period of input and output delay and a 5% derate; each slack figure is the worse of setup and hold at its corner, and both bind on hold (setup slack 7.50 ns slow, 7.70 ns fast).

## Rows still open

No binding row is open: `signoff/pending` is empty. Two stretch rows, which gate nothing, are missed:

| row | limit | best figure | worst figure |
|---|---|---|---|
| peak_power_ceiling | trimmed power at most 14.5 dBm | 13.52 dBm (ss_hot) | 15.34 dBm (tt); also missed at ss_cold (14.61) and ff_hot (15.19) |
| untrimmed_ceiling | power at the middle trim at most 14.5 dBm | 12.84 dBm (ss_hot) | 14.94 dBm (tt) |

The trimmed spread across corners is 1.82 dB and the untrimmed spread 2.10 dB, within the 2.5 dB that the ceiling rows stand for; the 70 ohm match that holds 13.5 dBm at ss_hot puts the other corners above 14.5 dBm. The other stretch rows are met: untrimmed_floor (12.84 dBm at least, against 12) and backoff_efficiency (28.1% at least, against 20); the second harmonic is printed (-14.1 to -15.0 dBc).
