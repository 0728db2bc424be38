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

@@CHARACTERISTICS@@

## Curves

@@CURVES@@

## Trim

The full scale V_FS is trimmed once per part at 1.8 V and 27 C. Output power at top code is nearly flat against V_FS above the cascode's knee, so the criterion is output power at code 45, where the cascode is in saturation and power rises about 0.45 dB a trim step: the trim code is the smallest that gives at least 12.75 dBm there (`pa/trim.py`, the same procedure in the trim bench and on a tester). It reads trim 15 first and fails when that falls short, bisects, and fails when trim 0 exceeds the target by more than one step, when readings fall with the trim code, or when a reading is missing or garbled. A reading error of up to 0.2 dB moves the code by at most one.

On a tester, write each reading as a line `TRIM DBM` and run

    python3 -m pa.trim READINGS

which prints `trim_code = N`, or names the next trim code to read when the file lacks it, or fails with the reason (`tests/cases/trim/` holds examples).

@@TRIM@@

## Power-down and wake-up

| state | BIAS_EN | RF_EN | CODE | leaves when |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | EN rises |
| BIAS | 1 | 0 | 0 | 48 clocks (1.5 us) elapsed; EN low goes to OFF |
| RAMP | 1 | 1 | one step a clock toward TARGET, up or down | CODE equals TARGET; EN low goes to DOWN |
| ON | 1 | 1 | TARGET | EN falls (DOWN), or TARGET changes (back to RAMP) |
| DOWN | 1 | 1 | one step a clock to 0 | CODE is 0, then RF_EN and BIAS_EN fall; EN high goes back to RAMP from the present code |

- Wake-up: EN is synchronised in two clocks, the bias settles during the 48 clocks of BIAS, RF_EN rises 1.59 us after EN, and the code ramps one step a clock, 63 clocks (1.97 us) to top code. VCASC is within 10 mV of its final value @@WAKE@@ after EN.
- Power-down: EN low ramps the code down to 0 first (up to 63 clocks), then drops RF_EN and BIAS_EN. BIAS_EN low turns the bias, string and buffer off and lets a slow clamp pull VCASC to VSS with a time constant of about 2.5 us; it is slow on purpose, since a fast clamp with the choke carrying current would lift the drain. RST_N low in ON drops RF_EN and BIAS_EN at once, which is safe because the drain rings down in tens of ns while the clamp takes microseconds.
- In OFF with EN low the sequencer's clock is gated off.

## Supplies and RF_IN

- RF_IN must swing between VSS and VDD with a duty of 45 to 55%. The switch gate's duty follows it (52 to 54% at 50%). At the ends of that range ss_hot at 45% gives 12.61 dBm and ff_hot at trim 15 and 55% peaks at 4.77 V drain-gate (whole-circuit scratch runs before the retune, `doc/design-notes.md`, gate duty).
- VDD and VDDH may come up in either order. With VDDH up and VDD down, a VDD-present detector forces power-down (PD_H high, code 0) so the level shifters cannot leave the bias on; VDDH then draws @@NOVDD@@ (startup bench, VDD at 0 V). The detector forces power-down below 1.36 V (tt), 1.45 V (ss_cold), 1.31 V (ss_hot) and 1.28 V (ff_hot) of VDD falling, at least 0.09 V above the level at which the driver stops switching, and releases at most 22 mV higher as VDD rises (trip bench, schematic).
- VDD falling with the carrier on at top code (`make vdd-fall`, schematic, `doc/records/vdd_fall.txt`): PD_H rises at 1.24 to 1.37 V, the switch gate stays below 0.2 mV afterwards, and the VDD current after the trip is at most 0.19 mA.
- The benches keep VSS and VDD ideal. With 1 nH of bond wire on each, output power at ss_hot falls from 13.50 to 12.93 dBm (`make package`, schematic, before the retune of the output stage, `doc/records/package.txt`).

## Model

@@MODEL@@

## Sequencer

@@SEQUENCER@@

## Rows still open

@@OPEN@@
