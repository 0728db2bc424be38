# verramp_pa: 915 MHz cascode-modulated class-E power amplifier macro, SKY130

## Design

verramp_pa is the transmit output stage of a sub-GHz wireless MCU. It turns a 915 MHz square wave on RF_IN into at least 12 dBm into 50 ohm at every corner, sets its output power over more than 30 dB with a 6-bit code, draws well under 2 uA in power-down, and wakes up along a defined ramp in under 5 us.

Power is set by cascode modulation: a thick-oxide nfet_g5v0d10v5 cascode (2 x 700 um, L 0.5 um) stacked on a thin-oxide nfet_01v8 switch (800 um, L 0.15 um). The switch is driven hard at the carrier; the cascode's gate voltage VCASC bounds the current that the stack can carry in its on half-cycle, and with it the class-E output (D. Sira, "CMOS Power Amplifiers for Wireless Communication Systems", Chapters 5 and 6). The cascode also holds the switch drain below 2 V while the drain swings to over 6 V.

VCASC = V_T,rep + code x V_FS/63. V_T,rep is the gate-source voltage of a diode-connected replica of the cascode, biased where the cascode carries about 0.1% of its top-code current, so code 0 sits at the stack's turn-on at every corner. V_FS comes from a 63-segment res_high_po string fed by a mirrored reference current, and a 4-bit trim sets it once per part at 1.8 V and 27 C. A two-stage Miller buffer of gain 3, whose divider returns to a second replica, drives the cascode gate and its 80 pF of decoupling. A SystemVerilog sequencer ramps the code one step a 32 MHz clock on every enable and disable.

```
                 VDD (1.8 V)                                    VDD
                    |                                            |
 RF_IN ──► pa_predriver ──► [ last inverters ─► M_sw ]      L_RFC (board, Q 25)
 (915 MHz)   (RF_EN gate)   [       pa_core     M_cas ]──pad─bond─ DRAIN ──► L0 C0 ──► filter ──► 50 ohm
                            [  clamp   C_dec ──┘gate  ]
                                               ▲ VCASC
 VDDH (3.3 V)                                  │
 pa_bias ──► pa_dac ──VDAC, VTR──► pa_opamp (gain 3, divider to the threshold replica)
   ▲ PD_H      ▲ CODE[5:0], TRIM[3:0] (level-shifted inside pa_dac)
               │
 pa_sequencer (SystemVerilog, CLK 32 MHz): EN, TARGET[5:0] ──► BIAS_EN, RF_EN, CODE[5:0], READY, LIMIT
   ▲ OVP
 pa_ovp ◄── DRAIN, VCASC (drain-gate peak against about 5.25 V)
```

| block | file | what it does |
|---|---|---|
| pa_predriver | spice/pa_predriver.spice | RF_IN gated by RF_EN, taper into pa_core's last inverters |
| pa_core | spice/pa_core.spice, layout/pa_core.py | last two inverters, switch, cascode, 7 x 7 um MIM shunt trim, 80 pF gate and 40 pF driver decoupling, power-down clamps; drawn |
| pa_dac | spice/pa_dac.spice | level shifters, reference mirror, 63-segment string and tree, trim steering, the two replicas, VDD-present detector |
| pa_opamp | spice/pa_opamp.spice | two-stage Miller buffer, gain 3, into the cascode gate |
| pa_bias | spice/pa_bias.spice | temperature-flat reference current (PTAT plus V_GS/R) |
| pa_ovp | spice/pa_ovp.spice | cascode drain-gate peak detector: DRAIN and VCASC dividers, PNP reference threshold, peak follower against a replica, comparator; OVP to the sequencer |
| pa_sequencer | rtl/pa_sequencer.sv | wake-up and power-down sequence, synchronisers, clock gate, back-off on OVP and its ceiling |
| network | benches/network.spice | on the board: choke, low-Q series resonator and harmonic filter to 50 ohm (parts below) |
| package | benches/package.spice | the assumed package's bonds and the DRAIN pad, in every RF bench |
| pa_macro | spice/pa_macro.spice | the macro with the pins below: pa_top and the sequencer's synthesised kit cells |

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| RF_IN | input | VDD | 915 MHz carrier, square wave between VSS and VDD, duty 45 to 55% |
| CLK | input | VDD | sequencer clock, 30 to 34 MHz |
| RST_N | input | VDD | power-on reset of the sequencer, active low, asynchronous |
| EN | input | VDD | enable: high wakes the amplifier, low ramps it down and powers it off |
| TARGET[5:0] | input | VDD | output power code, 0 to 63; taken when two successive clock samples agree |
| TRIM[3:0] | input | VDD | full-scale trim, held on pins (the part's trim code, see Trim) |
| READY | output | VDD | high while the code equals TARGET and the carrier is on |
| LIMIT | output | VDD | high while the over-voltage back-off holds the code below TARGET (Load-mismatch protection); cleared when EN falls |
| DRAIN | output | up to 6 V peak at 50 ohm | cascode drain, through a pad without supply diodes to the choke and the board network; protected on the board (below) |
| VDD | supply | 1.62 to 1.98 V | driver, logic and the choke's supply |
| VDDH | supply | 3.0 to 3.6 V | bias, DAC and buffer |
| VSS | ground | | |

Inside the macro the sequencer drives BIAS_EN, RF_EN and CODE[5:0] of the analog blocks (pa_top), and takes OVP from pa_ovp.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| VDDH | 3.0 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 85 | C |
| carrier frequency | | 915 | | MHz |
| RF_IN duty | 45 | 50 | 55 | % |
| RF_IN edges, 10 to 90% | | 48 | 60 | ps, from a source of at most 50 ohm |
| CLK | 30 | 32 | 34 | MHz |
| load | | 50 | | ohm, through the board network below |

CLK sets the wake-up: 3 clocks of synchroniser, 48 of BIAS and 63 of ramp. At 30 MHz these take 3.80 us against 3.56 us at 32 MHz, which keeps the wake-up under 5 us with the settling that the wakeup bench shows; at 34 MHz BIAS still lasts 1.41 us, longer than the bias start-up (startup bench), and the flow's setup slack at 32 MHz (7.5 ns) covers the shorter period. CLK needs no filtering beyond the MCU's clock tree.

The four corners of the specification are tt (1.8 V, VDDH 3.3 V, 27 C), ss_cold (1.62 V, 3.0 V, -40 C), ss_hot (1.62 V, 3.0 V, 85 C) and ff_hot (1.98 V, 3.6 V, 85 C), with the kit's resistor and capacitor corners following the process.

## Board network and package

The macro's DRAIN leaves the die through the kit's analog pad without supply diodes (`sky130_ef_io__analog_noesd_pad`), whose 0.47 pF to the substrate and the pad frame's buses is estimated from its metal (`layout/pad_capacitance.py`). Every RF bench carries that pad, the assumed package and the board network below (`benches/package.spice`, `benches/network.spice`).

| package element | value |
|---|---|
| DRAIN bond | 1 nH, 0.12 ohm |
| VDD bond | 1 nH, 0.12 ohm, behind pa_core's 40 pF of driver decoupling |
| VSS down-bonds | 0.3 nH in all, 0.04 ohm |
| DRAIN pad | 0.47 pF to AC ground |

The board network is built from orderable parts: E12 inductors and capacitors in 0.1 pF steps. It presents about 53 + j7 ohm at the board side of the DRAIN bond at 915 MHz, and its filter notches 2f0 and 3f0.

| part | from | to | value | tolerance | Q at 915 MHz | job |
|---|---|---|---|---|---|---|
| LRFC | VDD | DRAIN | 18 nH | ±2% | 25 | choke, carries the drain's DC |
| L0 | DRAIN | N1 | 15 nH | ±2% | 25 | series resonator |
| C0 | N1 | N2 | 5.8 pF | ±0.05 pF | 100 | series resonator, DC block |
| CF1 | N2 | ground | 3.4 pF | ±0.05 pF | 100 | filter shunt |
| LF2 | N2 | N3 | 2.2 nH | ±2% | 25 | tank at 3f0 |
| CF2 | N2 | N3 | 1.5 pF | ±0.05 pF | 100 | tank at 3f0 |
| LF3 | N3 | RF out | 4.7 nH | ±2% | 25 | tank at 2f0 |
| CF3 | N3 | RF out | 1.6 pF | ±0.05 pF | 100 | tank at 2f0 |

The DRAIN pin has no clamp on the die: a diode to a supply would conduct on the drain's swing, and a grounded-gate clamp of a thicker device would trigger only after the cascode. The pin relies on the board: the choke LRFC carries a discharge on DRAIN to the VDD rail and its supply clamp, and a bidirectional ESD suppressor of at most 0.5 pF and at least 5 V working voltage sits at the antenna port, behind the filter. That part's capacitance is not in the benches. No ESD level of the pin was simulated, and none is claimed.

## Electrical characteristics

Over the four corners; typ is tt. A row held at some corners only (the VSWR rows, at ff_hot) gives min and max over those corners, and no typ. Source: **ext.** is a run with Magic's extracted pa_core (fingers merged, `make extract`) and the other blocks as schematics, where the figure is decided by pa_core; **sch.** is a figure decided by the schematic blocks (in the same runs); **model** is the Verilog-A model; **RTL** and **flow** are the sequencer's. Run: every figure is from the whole run of `.ci/run` on a clean clone named under Curves, bench as given (`signoff run signoff/pa.toml`; core from `signoff/pa_core.toml`). The limit column gives the specification's row.

<!-- generated by make tables (doc/tables.py) from the whole run of .ci/run on a clean clone of 04566cd; edit the generator, not this table -->
| parameter | conditions | min | typ | max | unit | limit | source | bench |
|---|---|---|---|---|---|---|---|---|
| output power | code 63, after trim | 13.58 | 15.48 | 15.48 | dBm | at least 12; at most 14.5, stretch; at least 12.5, ss_hot | ext. | trim |
| trim code found | 1.8 V, 27 C | 11 | 11 | 11 |  | printed | ext. | trim |
| output power before trim | code 63, middle trim 8 | 12.82 | 14.98 | 14.98 | dBm | 12 to 14.5, stretch | ext. | trim |
| drain efficiency | code 63, after trim | 54.0 | 62.1 | 66.7 | % | at least 35; at least 45 | ext. | trim |
| drain voltage at switch turn-on | code 63, after trim | 1.87 | 2.30 | 2.30 | V | printed | ext. | trim |
| driver and control power | code 63, VDD and VDDH, excluding the drain | 5.67 | 7.14 | 8.93 | mW | at most 12, tt | ext. | trim |
| VDD current of the driver | code 63, after trim, VDD pin | 3.1 | 3.5 | 4.0 | mA | printed | ext. | trim |
| drain current | code 63, after trim, through the choke | 24.9 | 31.6 | 31.6 | mA | printed | ext. | trim |
| VDDH current | code 63, after trim | 0.23 | 0.27 | 0.30 | mA | printed | ext. | trim |
| second harmonic | at the 50 ohm load, code 63, after trim | -51.6 | -49.6 | -49.6 | dBc | at most -40 | ext. | trim |
| third harmonic | at the 50 ohm load, code 63, after trim | -73.2 | -73.2 | -65.7 | dBc | at most -56 | ext. | trim |
| control range | code 63 over code 1, trim 15 | 38.8 | 40.3 | 42.1 | dB | at least 30 | ext. | sweep |
| control range, mismatch | code 63 over code 1, trim 15, worst of 10 samples at ss_cold | 38.5 |  |  | dB | at least 30, ss_cold | ext. | range |
| smallest power rise | between codes 0, 9 ... 63, trim 15 | 0.140 | 0.384 | 1.033 | dB | at least 0.1 | ext. | sweep |
| drain efficiency 6 dB backed off | trim 15 | 27.8 | 30.1 | 32.7 | % | at least 20, stretch | ext. | sweep |
| VCASC at code 0 | trim 15 | 0.500 | 0.642 | 0.804 | V | printed | sch. | dac |
| VCASC at code 63 | trim 15 | 1.635 | 1.814 | 2.018 | V | printed | sch. | dac |
| smallest VCASC step | 64 codes, trim 15 | 16.1 | 17.3 | 17.7 | mV | at least 1 | sch. | dac |
| smallest VCASC step, mismatch | 64 codes, trim 15, worst of 20 samples at tt | 15.8 |  |  | mV | at least 1 | sch. | dac |
| buffer phase margin | worst of codes 0, 1, 63 | 63.6 | 68.8 | 73.8 | deg | at least 45 | sch. | stability |
| bias start-up | worst of enable and VDDH ramp | 1.02 | 1.02 | 1.18 | us | at most 2 | sch. | startup |
| bias start-up, mismatch | worst of enable and VDDH ramp, worst of 10 samples at tt |  |  | 1.02 | us | at most 2 | sch. | startup |
| wake-up time | EN to VCASC within 10 mV, code 63, trim 15 | 3.85 | 3.97 | 4.18 | us | at most 5 | ext. | wakeup |
| output power at the end of the wake-up | code 63, trim 15 | 14.06 | 15.80 | 16.00 | dBm | at least 12 | ext. | wakeup |
| power after wake-up against the settled run | 20 periods after settling, code 63, trim 15 | 0.003 | 0.009 | 0.028 | dB | at most 1 | ext. | wakeup |
| switch drain-source peak | wake-up ramp and code 63, trim 15 | 0.96 | 1.05 | 1.07 | V | at most 2 | ext. | wakeup |
| cascode drain-gate peak | wake-up ramp and code 63, trim 15 | 2.50 | 3.40 | 3.84 | V | at most 5.5; at most 5 | ext. | wakeup |
| LIMIT high at 50 ohm | 1 if ever in the wake-up, code 63, trim 15 | 0 | 0 | 0 |  | at most 0 | ext. | wakeup |
| cascode drain-gate peak after back-off | VSWR 3:1 at its worst phase, code 63, trim 15, ff_hot | 5.22 |  | 5.22 | V | at most 5.5, ff_hot | ext. | vswr |
| phase of Gamma at OUT | VSWR 3:1 at its worst phase, code 63, trim 15, ff_hot | 270 |  | 270 | deg | printed | ext. | vswr |
| time with the cascode drain-gate above 5.5 V | VSWR 3:1 at its worst phase, code 63, trim 15, ff_hot | 0.0 |  | 0.0 | ns | printed | ext. | vswr |
| code left by the back-off | VSWR 3:1 at its worst phase, code 63, trim 15, ff_hot | 63 |  | 63 |  | printed | ext. | vswr |
| output power after back-off | VSWR 3:1 at its worst phase, code 63, trim 15, ff_hot | 14.32 |  | 14.32 | dBm | printed | ext. | vswr |
| switch drain-source peak, core alone | highest VCASC | 0.96 | 1.05 | 1.08 | V | at most 2 | ext. | core (pa_core.toml) |
| power-down current | VDD and VDDH, sequencer as the kit's cell netlists without junction areas or internal wiring | 0.19 | 0.22 | 0.32 | uA | at most 2 | sch. | idle |
| VDDH current, VDD at 0 V | power-down forced by the detector | 0.25 | 0.35 | 5.11 | nA | printed | sch. | startup |
| over-voltage trip, drain-gate peak | pa_ovp alone, top-code drain waveform | 5.14 | 5.26 | 5.35 | V | 5 to 5.5 | sch. | ovp |
| over-voltage trip, mismatch | pa_ovp alone, top-code drain waveform, lowest and highest of 20 samples at ss_hot, ff_hot | 5.10 |  | 5.40 | V | 5 to 5.5, ss_hot, ff_hot | sch. | ovp |
| OVP high at the 50 ohm level | pa_ovp alone, top-code drain waveform, 1 if ever | 0 | 0 | 0 |  | at most 0 | sch. | ovp |
| OVP high at a 5.6 V drain-gate peak | pa_ovp alone, top-code drain waveform, 1 if so | 1 | 1 | 1 |  | at least 1 | sch. | ovp |
| VDDH current of the over-voltage detector | pa_ovp alone, top-code drain waveform, 50 ohm level | 60.86 | 69.59 | 77.96 | uA | printed | sch. | ovp |
| over-voltage release | pa_ovp alone, top-code drain waveform, peak falling from 5.6 V | 37.1 | 46.7 | 67.4 | ns | printed | sch. | ovp |
| Verilog-A model against the transistors | codes 12 to 63, trim 11 | 0.20 | 0.25 | 0.36 | dB | at most 1 | model | model |
| sequencer bench failures |  |  | 0 |  |  | at most 0, tt | RTL | sequencer |
| unknown outputs after reset |  |  | 0 |  |  | at most 0, tt | RTL | sequencer |
| routing violations |  |  | 0 |  |  | at most 0, tt | flow | flow |
| worst slack, slow corner | ss, 100 C, 1.60 V, 5% derate |  | 1.081 |  | ns | at least 0, tt | flow | flow |
| worst slack, fast corner | ff, -40 C, 1.95 V, 5% derate |  | 0.204 |  | ns | at least 0, tt | flow | flow |
<!-- end of the table generated by make tables -->

For the model row, min and max are the best and worst corners' largest error. For the mismatch rows, the figure is the worst sample; for a mismatch row with a floor and a ceiling (the over-voltage trip), min and max are its lowest and highest samples.

## Curves

The figures of this datasheet and its curves are from the whole run of `.ci/run` on a clean clone of commit 3c2b528 (31.0 minutes on 8 cores, both configurations SIGNOFF PASS), with Magic's extracted pa_core. The table of Electrical characteristics was written by `make tables` from the whole run of 04566cd, whose benches and circuits are those of 3c2b528 (both configurations SIGNOFF PASS); every figure in it is the same to the printed digit as from the run of 3c2b528. The PNGs are drawn by `doc/plots.py` from that run's records (`make plots`); the model lines come from `doc/records/model_codes.txt`, which `make model-record` wrote from the same run's model bench.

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

The trim bench finds trim 11 at every corner, where the criterion rises about 0.46 to 0.47 dB a trim step, so the 0.2 dB reading error stays under half a step. With the board network's drain load of about 53 ohm, trim 11 leaves top code below the cascode's knee at tt (the top nine codes rise by about 0.8 dB), since the knee lies beyond what trim 15 gives a part whose V_FS is 3 sigma low.

## Power-down and wake-up

The goal of the ramp is the lower of TARGET and the ceiling, a register that keeps the lowest code that a back-off on OVP has reached (Load-mismatch protection). The ceiling is 63 after reset and whenever the synchronised EN is low.

| state | BIAS_EN | RF_EN | CODE | OVP synchronised high | leaves when |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | ignored | EN rises |
| BIAS | 1 | 0 | 0 | ignored | 48 clocks (1.5 us) elapsed; EN low goes to OFF |
| RAMP | 1 | 1 | one step a clock toward the goal, up or down | one step down a clock, the ceiling follows | CODE equals the goal; EN low goes to DOWN |
| ON | 1 | 1 | the goal | one step down a clock, the ceiling follows, READY stays high | EN falls (DOWN), or the goal changes (back to RAMP) |
| DOWN | 1 | 1 | one step a clock to 0 | ignored | CODE is 0, then RF_EN and BIAS_EN fall; EN high goes back to RAMP from the present code |

READY is high in ON. LIMIT is high while the ceiling is below TARGET. EN low wins over OVP on the same clock.

- Wake-up: EN is synchronised in two clocks, the bias settles during the 48 clocks of BIAS, RF_EN rises 1.59 us after EN, and the code ramps one step a clock, 63 clocks (1.97 us) to top code. VCASC is within 10 mV of its final value 3.85 to 4.20 us after EN.
- Power-down: EN low ramps the code down to 0 first (up to 63 clocks), then drops RF_EN and BIAS_EN. BIAS_EN low turns the bias, string and buffer off and lets a slow clamp pull VCASC to VSS with a time constant of about 2.5 us; it is slow on purpose, since a fast clamp with the choke carrying current would lift the drain. RST_N low in ON drops RF_EN and BIAS_EN at once, which is safe because the drain rings down in tens of ns while the clamp takes microseconds.
- In OFF with EN low the sequencer's clock is gated off.
- The power-down current (idle bench) is that of all six analog blocks and the sequencer's synthesised kit cells on transistors, from VDD (choke included) and VDDH, with EN low and CLK and RF_IN running. The kit's cell netlists carry neither junction areas nor the wiring inside the cells, so two parts are not in it: the flip-flops' junction leakage, and the charge that CLK, which still drives the clock gate's latch and AND in OFF, moves into the cells' wiring. For the leakage the kit's Liberty gives about 35 nW a flip-flop at ff and 100 C, about 0.87 uA for the sequencer's 47, and the figure and that leakage come to about 1.2 uA at ff_hot, within the 2 uA row.
- Power-down with the carrier still on (`make powerdown`, `doc/records/powerdown.txt`, extracted pa_core, sequencer in d_cosim, trim 15, target 63): with EN falling at code 32 the cascode's drain-gate peak is 2.31 V at ff_hot and 2.11 V at ss_cold; with RST_N falling in ON it is 4.31 V and 2.90 V, and the drain rings down in about 20 ns. At ss_cold no thin-oxide device sees more than 1.83 V. At ff_hot, with VDD at 1.98 V, the die's supply rings on the package's bonds and the predriver's and pa_core's thin-oxide devices see up to 2.22 V (EN falling) and 2.19 V (RST_N falling), and about 2.08 V on the settled stage: above the 1.98 V limit, listed as open in `signoff/pending`, with more driver decoupling as the fix.

## Load-mismatch protection

A handheld antenna easily shows a VSWR of 2:1 or more, and a mismatched load raises the cascode's drain-gate peak above its 50 ohm value. pa_ovp senses that peak and the sequencer backs the code off, so the part limits its own stress under load mismatch while at 50 ohm it never acts.

- **What it senses.** pa_ovp (`spice/pa_ovp.spice`) divides DRAIN by 2/9 (MIM capacitors for the swing, res_high_po resistors for the DC level), divides VCASC by the same resistors, holds the drain tap's peak on a follower with a bleed, and compares it with the VCASC tap raised by a PNP-and-resistor reference current. A replica follower in the threshold path cancels the detector's drop and its temperature drift. OVP, at VDD level, is high while VDD plus the drain's swing minus VCASC exceeds the trip. PD_H opens both dividers in power-down, and OVP stays low until the detector's reference has started, 320 to 530 ns after PD_H falls, within the 1.5 us of the BIAS state.
- **Trip window.** The trip lies between 5.0 V, above the 50 ohm peak (at most 5.0 V at every corner; 3.9 V at ff_hot in the wake-up), and 5.5 V, the cascode's drain-gate row. The ovp bench drives pa_ovp alone with the drain waveform of the extracted core at top code, ff_hot, scaled to a drain-gate peak that rises through the window at 0.31 mV/ns (schematic pa_ovp): 5.26 V at tt, 5.14 V at ss_cold, 5.15 V at ss_hot and 5.35 V at ff_hot. Over 10 fixed-seed mismatch samples at each end, 5.10 to 5.20 V at ss_hot and 5.28 to 5.40 V at ff_hot; the error budget (`doc/design-notes.md`) leaves about 2.5 sigma of mismatch at the window's ends. OVP falls 37 to 67 ns after the peak drops back.
- **Back-off.** OVP passes the sequencer's two-flop synchroniser, 2 clocks, and then, in RAMP or ON, the code steps down one a clock (31.25 ns a code) while OVP stays high. OVP stays high through the detector's release and the synchroniser after the peak has fallen, and VCASC lags the code, so a back-off takes more codes than the peak needs (below). The ceiling register keeps the lowest code reached, and the ramp ends at the lower of TARGET and the ceiling, so READY still rises and stays high after a back-off. OVP in OFF, BIAS and DOWN does nothing.
- **LIMIT.** LIMIT is high while the ceiling is below TARGET: the part is transmitting below the power asked for, because the load is mismatched. The ceiling, and LIMIT with it, holds until EN falls.
- **What the integrator does when LIMIT rises.** The packet under way may finish at the lower power; READY stays high. LIMIT says the antenna is detuned, blocked or disconnected: the MCU should log it and, for the next packets, either keep the lower TARGET that the ceiling shows or wait before retrying at full power, since EN low clears the ceiling and a retry into the same load trips again. It must not toggle EN to clear LIMIT within a packet.
- **At VSWR 3:1 (vswr bench, ff_hot, extracted pa_core).** The worst of 12 phases is 270 degrees (30 - j40 ohm at OUT). There the whole wake-up to code 63 peaks at 5.24 V of drain-gate voltage, under the trip at ff_hot, so OVP does not rise: the code stays at 63, LIMIT stays low, no time is spent above 5.5 V and 14.3 dBm reach the load's resistance. At worse loads the back-off acts (`make backoff`, `doc/records/backoff.txt`, same phase and corner):

| load at OUT | OVP first high | code at the end | LIMIT | drain-gate peak, whole wake-up | after the back-off | time above 5.5 V | power |
|---|---|---|---|---|---|---|---|
| VSWR 4:1, 23.5 - j44.1 ohm | 3.79 us after EN, at code 63 | 53 | high | 5.45 V | 4.85 V | 0 | 12.5 dBm |
| VSWR 5.7:1, 17.1 - j47.0 ohm | 3.62 us after EN, at code 63 | 46 | high | 5.63 V | 4.05 V | 11.7 ns | 9.7 dBm |

The back-off goes further than the trip needs, 0.5 V and more below it, because VCASC follows the code through its buffer and 80 pF more slowly than one code a clock, and OVP stays high until the held peak has bled down.
- **Power.** pa_ovp draws 61 to 78 uA from VDDH while on, and about 10 uA through its drain divider from the choke's VDD; in power-down its dividers are open and its VDDH current is under 1 nA (ovp bench). Both count in the rows of driver and control power and of power-down current.

## Supplies and RF_IN

- RF_IN comes from the MCU on the same die and must swing between VSS and VDD with a duty of 45 to 55%, 10 to 90% edges of at most 60 ps, from a source of at most 50 ohm. The switch gate's duty follows it. Over that range every row holds (`make duty`, `doc/records/duty.txt`, extracted pa_core): ss_hot at the trim found gives 13.28 dBm and 57.3% at 45% and 13.80 dBm and 54.9% at 55%; ff_hot at trim 15 peaks at 4.10 V drain-gate and 1.04 V switch drain-source at 55%.
- VDD and VDDH may come up in either order. With VDDH up and VDD down, a VDD-present detector forces power-down (PD_H high, code 0) so the level shifters cannot leave the bias on; VDDH then draws 0.25 to 5.1 nA (startup bench, VDD at 0 V). The detector forces power-down below 1.36 V (tt), 1.45 V (ss_cold), 1.31 V (ss_hot) and 1.28 V (ff_hot) of VDD falling, at least 0.09 V above the level at which the driver stops switching, and releases at most 22 mV higher as VDD rises (trip bench, schematic).
- VDD falling with the carrier on at top code (`make vdd-fall`, schematic, `doc/records/vdd_fall.txt`): PD_H rises at 1.24 to 1.37 V, the switch gate stays below 0.2 mV afterwards, and the VDD current after the trip is at most 0.19 mA.
- Every RF bench carries the assumed package (board network and package, above). Against a board with no bonds and no pad, it costs 0.37 dB at ss_hot, top code and trim 15 (14.08 against 14.45 dBm), and the die's VSS swings by 130 mV peak to peak (`make package`, `doc/records/package.txt`, extracted pa_core).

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

`rtl/pa_sequencer.sv` runs in the whole-circuit benches through ngspice's d_cosim (Icarus) and, as its synthesised kit cells, in the idle bench. Its self-checking Icarus bench (`tb/pa_sequencer_tb.sv`) drives EN and TARGET off the clock's edges around a behavioural model of the code to VCASC and READY, and covers the wake from OFF, EN low in BIAS, RAMP and ON, EN raised again in DOWN, TARGET changed in RAMP and in ON, a one-sample TARGET glitch, a reset in the middle of a ramp and the clock gate, and the back-off on OVP: a trip in RAMP and in ON (READY stays high), TARGET raised and lowered while limited, EN toggled to clear the ceiling, OVP high through the whole ramp, OVP pulses of 3 to 80 ns, and OVP in OFF, BIAS and DOWN (no effect). Checks run at every clock: CODE moves by at most one step and never wraps, RF_EN never comes without BIAS_EN, and CODE, READY and LIMIT follow a model of the ceiling that samples OVP as the two flip-flops do. The reset test starts every input and register unknown, backs a woken sequencer off to code 11 with LIMIT high, and counts unknown outputs after reset and unknown flip-flops while RST_N is low. The stock OpenROAD flow takes it to a routed, filled sky130hd layout of about 250 cells (47 flip-flops, one latch and an AND for the clock gate) with a 32 MHz clock, a quarter period of input and output delay (OVP and EN are asynchronous and pass through their synchronisers) and a 5% derate; each slack figure is the worse of setup and hold at its corner, and both bind on hold (setup slack 6.93 ns slow, 7.42 ns fast).

## Rows still open

Every row of the specification and every row of the project's own is met in the whole run of 3c2b528. `signoff/pending` holds what is not met elsewhere: the thin-oxide overshoot at ff_hot with the carrier on (Power-down and wake-up), the sign-off's wall time (31.0 minutes against 30), and later work (a mismatch run of the trim search, temperature and supply in the model, the model's supply current). Two stretch rows, which gate nothing, are missed:

| row | limit | best figure | worst figure |
|---|---|---|---|
| peak_power_ceiling | trimmed power at most 14.5 dBm | 13.58 dBm (ss_hot) | 15.48 dBm (tt); also missed at ss_cold (14.73) and ff_hot (15.15) |
| untrimmed_ceiling | power at the middle trim at most 14.5 dBm | 12.82 dBm (ss_hot) | 14.98 dBm (tt); also missed at ss_cold (14.57) |

The trimmed spread across corners is 1.90 dB and the untrimmed spread 2.17 dB, within the 2.5 dB that the ceiling rows stand for. The other stretch rows are met: untrimmed_floor (12.82 dBm at least, against 12) and backoff_efficiency (27.8% at least, against 20).
