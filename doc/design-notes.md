# Design notes

Each design failure met while building the macro, with its cause and fix, in the order met. Each note gives the figures of the circuit and benches of its time, which its section names; the present figures are in the README and the datasheet, which `make tables` writes from the last whole run.

## Output stage and network

- **The cascode would not simulate at 2 mm.** ngspice stopped with "could not find a valid modelname". The kit bins its MOS models on the total width of an instance, and no nfet_g5v0d10v5 or nfet_01v8 bin goes past 1.01 mm. The cascode is two 1000 um instances in parallel.
- **The first network gave 12 dBm at 37% drain efficiency.** It was tuned by the finite-choke table (q = 1.412, R_L = 130 ohm) with a series resonator of loaded Q 5. With Q 25 inductors, the resonator's 650 ohm of reactance cost about 26 ohm of loss against 130 ohm. The table's shunt capacitance also ignored the cascode's own drain, which is most of it. The network now has a loaded Q of 2 and a 100 ohm drain load with K_L = 1.0, and the MIM shunt trim is tuned against the real drain. This gives 14.6 dBm at 63% at tt with the gate held at 1.9 V.
- **The drain peak of the table's set was too high for the drain-gate limit.** The q = 1.412 set peaks near 3.6 to 3.9 VDD in simulation. At 1.98 V that leaves no margin to 5.5 V once VCASC falls during the ramp. A grid over K_L, the shunt trim and the excess reactance found sets with a 3.1 to 3.2 VDD peak and the same efficiency. The chosen set (K_L = 1.0, 0.3 pF trim, no excess reactance) peaks at 3.05 to 3.12 VDD at ff_hot for VCASC from 1.5 to 2.1 V. The worst drain-gate voltage over the ramp is 4.55 V, at VCASC = 1.3 to 1.5 V.

## Benches and run time

- **The trim bench ran past its 30 minute limit.** Each top-code run of the whole circuit took 7.5 minutes. The time step was held at 10 ps, and the DAC held about 540 transistors, all evaluated at every step of the carrier. Four changes fixed this:
  - A maximum step of 22 ps (T/50). Against a 5 ps step, this moves output power by 0.02 dB and the drain peak by 25 mV.
  - A 100 ns settling time before the 20 measured periods. This is 0.015 dB from a 300 ns run.
  - The DAC's unit mirror arrays repeated with m (and the kit's mult, so that mismatch scales with the unit count).
  - NMOS-only tree switches.
- **Device bypass was tried and dropped.** `option bypass=1` was 40% faster but moved VCASC by 12 mV after 300 ns, which is more than the settling tolerance.
- **VCASC drifts after the carrier starts.** A run that starts from the operating point drifts by 8 mV (code 1) to 21 mV (code 63) over the first 150 ns as the loop absorbs the carrier's coupling. At code 1 that is 0.35 dB of output power. The sweep therefore settles each code for 150 ns (within 1 mV), and the wake-up reference run settles for 300 ns.
- **One AC run per code gave the same margin at codes 1 and 63.** `alterparam` takes one parameter a line: a line that set six bits changed only the first one. The stability bench now sets each bit on its own line and prints VCASC at each code.

## Blocks

- **The DAC's mirror ratios were 2x off.** Mirrors of different widths fell into different model bins. Fixed with identical 2/1.5 um units and resistor-biased cascodes, which bring the ratio error to 0.1 to 0.9%.
- **The DAC leaked 0.41 uA from VDD at ff_hot.** This came from minimum-length thin inverters at the level-shifter inputs. Fixed by lengthening them to L = 0.5 um.
- **A mid-scale code step glitched by 250 mV.** Bit 5 switched first through a weak latch. Fixed with stronger latches and drivers scaled to the tree's fan-out. The glitch is now 50 to 150 mV for 1 to 2 ns.
- **The first op-amp had 42 deg of phase margin.** Its output pole sat at only 1.7 x the unity-gain frequency. Fixed with a weak-inversion output sink, a feed-forward capacitor across the divider and a 7 pF Miller capacitor. The margin was then 67 to 76 deg, and is 61 to 68 deg at code 63 with the larger input pair of the mismatch fix (stability bench at tt, ss_cold and ff_hot).
- **The op-amp overshot by 0.33 V on wake-up at ss_cold.** The class-A sink's gate fell to VSS while the source slewed C_dec. A slew clamp on the sink gate brings the overshoot to 28 mV. The clamp's floating stack node then drew up to 142 uA in power-down. A power-down clamp on that node fixed it.
- **V_REF fell 8% toward cold.** The start-up pull-up overpowered its sense device and kept injecting current. It is now a 0.5 uA stacked pull-up.
- **ISTR moved 2.9% over VDDH.** The cause was the output conductance of the thick PMOS in weak inversion. Cascodes brought this to 0.3%.
- **A cascode bias fed from the core stalled start-up for 3 us at ss_cold.** The bias starved its own loop. It is now resistor-fed.
- **The sequencer's running clock would draw 28 uA in power-down at ff_hot.** The gated clock (a latch and an AND ahead of every flip-flop, opened by raw EN) brings the sequencer to 0.27 uA, measured on its synthesised cells.
- **The idle current at ff_hot was 5.5 uA against 2 uA.** The last inverter's 144 um pfet_01v8 in pa_core is off in power-down (its gate is high) and leaked 4.8 uA at ff and 85 C under sign-off's `.spiceinit` (6.8 uA without it), and the predriver's 9 um pull-up 0.3 uA more. The rest of the macro and the sequencer draw about 0.35 uA. See the second pass below for the fix.

## Supplies and power-down

- **A slowly falling VDD could leave the switch on.** The VDD-present detector tripped at 0.58 to 0.66 V, but the driver chain stops switching well above that, with its output stuck between the rails. The switch gate's swing collapses below VDD/2 as VDD falls from 1.62 V over 2 us with the carrier on (scratch runs of pa_predriver and pa_core): 1.12 V at tt, 1.29 V at ss_cold, 1.11 V at ss_hot and 0.97 V at ff_hot. A detector built on one thick-oxide threshold against a starved pull-up had a trip point that only leakage decided (picoamps at ss_cold), so it could not be moved up. The detector is now a stack of an lvt pfet and an nfet diode whose few microamps a mirror compares with a 1.5 uA pull-up. Its two thin-oxide thresholds follow the driver chain, and it trips at 1.26 V (tt), 1.50 V (ss_cold), 1.18 V (ss_hot) and 1.07 V (ff_hot) with VDD falling (trip bench, 40 us ramps, schematic). BIAS_EN gates the stack, so power-down draws nothing from it. PD_H now also clamps pa_core's input and the switch gate. In a VDD fall from 1.62 V to 0 V in 2 us with the carrier on at top code (`make vdd-fall`, schematic, every corner), PD_H rises at 1.03 to 1.46 V, the switch gate stays below 1 mV afterwards, and the VDD current after the trip is at most 0.26 mA. The current never exceeds the 24.6 mA of normal operation at 1.62 V, where the first circuit drew 64 to 104 mA.
- **RF_IN pumped the predriver's NAND below VSS.** With RF_EN low, each falling RF_IN edge coupled the series node of the NAND through the grounded device, to -0.17 V, so the upper device saw 2.16 V at ff_hot. RF_EN now drives the grounded device and RF_IN the one at the output. In a scratch run of pa_predriver at ff_hot with RF_EN low and RF_IN running, the series node now stays near 1.5 V and the upper device sees at most 0.90 V, against 0.04 V and 2.19 V with the old order.
- **Package inductance.** With 1 nH bonds in VDD and DRAIN and 0.5 nH in VSS, top code at ss_hot gives 12.63 dBm and 56.2% against 13.24 dBm and 58.0% without them, with 143 mV peak to peak on the core's ground and 214 mV on its VDD (`make package`, schematic, before the output stage was resized). The 40 pF of driver decoupling in pa_core keeps the ground bounce below the 240 mV that 0.5 nH alone gave without it. Part of the loss is the 1 nH drain bond in series with the network, which a board would absorb in its match.

- **The trip point falls with VDDH.** At the crossing of ff, 85 C and 1.62 V with VDDH at 3.0 V, the detector trips at 0.975 V with VDD falling (trip bench on the crossings configuration), against 1.07 V at ff_hot with VDDH at 3.6 V. That is no higher than the 0.97 V at which the driver chain stops switching at ff_hot. The pull-up is a thick pfet with its gate at VSS, so its current falls with VDDH and the mirror needs less VDD to overcome it. The detector was rebuilt for it (VDD-present detector at the crossings, below).

## Mismatch

- **The buffer's offset moved code 0 by 7 mV (sigma) at ss_cold.** In 16 operating points at code 0 and trim 15 at ss_cold with mismatch (scratch runs of pa_dac, pa_opamp and pa_bias), VCASC(0) - VTR had a sigma of 7.25 mV. Replica 1 against replica 2 gave 1.02 mV, which the gain of 3 makes 3.1 mV. The rest, 6.7 mV, was the op-amp's input offset times 3. An eight times larger NMOS mirror (80/8 um) brought the buffer's part to 4.4 mV, and a four times larger input pair (240/4 um) to 5.5 mV. With both, and the feed-forward capacitor across the divider scaled with the pair's gate capacitance, the buffer's part is 2.5 mV and the total 4.0 mV. The phase margin at code 63 fell from 69.8 to 64.1 deg at tt, and is 66.2 deg at ss_cold and 61.3 deg at ff_hot (stability bench, schematic). In the range bench's mismatch run at ss_cold (10 samples, codes 1 and 63 at trim 15, schematic, before the output stage was resized), code-1 power had a sigma of 0.19 dB before and 0.12 dB after, and the range went from 35.73 to 36.27 dB before and from 35.94 to 36.28 dB after. Code 1 moves far less than a weak-inversion estimate of the offset gives (about 2 dB for 7 mV of sigma). The case that would show why has not been run yet, for example code-1 power against a swept VCASC offset.

## Second pass: output stage, trim and power-down

Runs named "bench" are `signoff sim signoff/pa.toml BENCH --corner CORNER` on the schematic. Runs named "scratch" are decks under `build/` with sign-off's `.spiceinit` and the kit headers of `benches/blocks/kit_header.sh`: "core scratch" is pa_predriver, pa_core and the network with VCASC from a source behind 10 ohm, and "whole scratch" is the trim bench's deck (`pa.sim.top_deck`) at one code and trim.

- **The driver's pull-ups leaked in power-down.** Both are off with VDD across them while PD_H is high. A core scratch operating point at ff_hot gave 5.08 uA from VDD, 4.77 uA of it in pa_core's XP2 and 0.30 uA in the predriver's XP1. Both are now pfet_01v8_hvt at L 0.15 with 1.4 times the width (XP2 200 um, XP1 12 um), which brings the same point to 3 nA (21 nA averaged over a transient with RF_IN running). The idle bench at ff_hot now gives 0.42 uA over both rails (0.41 uA from VDD), against 5.50 uA. The 10 to 90% rise of the switch gate at top code and trim 15 moved from 132, 182, 172 and 114 ps to 126, 185, 164 and 118 ps at tt, ss_cold, ss_hot and ff_hot, and output power by at most 0.07 dB (core scratch). The same width at 144 um slowed the rise to 160 to 241 ps and cost 0.4 to 1.0 dB.
- **The top codes did not raise power.** The 2 mm cascode sat deep in triode at trim 15 (V_FS 1.45 to 1.55 V), so codes 54 to 63 rose by 0.029 dB at ss_cold. Output power depends on code and trim only through V_FS x code/63 above the replica, so the rise over the top nine codes at trim 15 is set by how far V_FS(15) sits beyond the knee. A core scratch with VCASC from a source reproduced the sweep's rises within 0.004 dB, and served to size the stage. A 1.4 mm cascode alone raised the rise at a given V_FS by only 1.2 times; the lever is V_FS(15), which must still cover the knee of every process and the mismatch. The cascode is now 2 x 700 um, and the network is retuned to 80 ohm (below).
- **The knee.** The knee is taken as the V_FS at which the top nine codes rise by 0.5 dB. At 1.8 V and 27 C it lies at 0.97 V (tt), 1.00 V (ss) and 0.94 V (ff) of each process's own V_FS, or 0.96 to 0.97 V referred to the tt string (core scratch). The trim puts top code there.
- **More base units would unbalance the replicas.** Replica 1 carries the base and every trim unit (the clear bits go straight into it), and it matches replica 2's current density only while base + 15 = 32 units. A base of 27 units runs replica 1 at 42 units and lifts VCASC at code 0 by 42 mV above VTR at tt and 33 mV at ss_cold (DC scratch of pa_top; -0.3 and 0.0 mV at 17 units), over two LSBs at the trimmed V_FS. The base therefore stays at 17 units, the range keeps its 32/17 ratio, and the string is shortened to place it: 63 segments of res_high_po_2p85 at l = 4.55 um (661 ohm) in place of 6.15 um (844 ohm).
- **The first string left a -3 sigma part short.** With V_FS sigma 5.3% (82 mV at 1.55 V), V_FS(15) was first set to the highest knee times 1 + 3 sigma (l = 4.4 um, V_FS(15) 1.14 V at tt). A part whose V_FS is 3 sigma low needs the knee over 1 - 3 sigma instead, 1.20 V at ss, which trim 15 gave only at l = 4.5 um with 0.1% to spare. At l = 4.55 um, V_FS runs from 0.62 to 1.17 V at tt, 0.64 to 1.21 V at ss and 0.60 to 1.14 V at ff (1.8 V, 27 C), so trim 15 covers the knee of a -3 sigma part with 1% to spare at ss and 1.5% at ff, and trim 0 covers a +3 sigma part with about 6 codes to spare. The trim code found is 10 at every corner. Each 1% more V_FS(15) costs about 0.005 dB of the ss_cold rise (sweep bench at l = 4.4, 4.5 and 4.55 um: 0.127, 0.118 and 0.114 dB).
- **The trim searched on the plateau.** Top-code power moved 0.008 to 0.04 dB a trim code, so a 0.2 dB reading error moved the code by 5 or more, and the search returned 15 when the target was out of reach. The criterion is now output power at code 45, where the cascode is in saturation: 12.75 dBm at 1.8 V and 27 C, the value at tt when top code sits at the knee. It rises 0.41 to 0.42 dB a trim step at the code found (trim bench, trim_step_db), so a 0.2 dB error moves the code by at most one. At tt, trim 10, codes 54 to 63 rise by 0.46 dB (whole scratch). Code 45 rather than 36 halves the share of a replica offset that the trim carries to top code. `pa/trim.py` reads trim 15 first and fails when it falls short of the target, bisects for the smallest code that reaches it, and fails when trim 0 exceeds the target by more than one step, when readings fall with the trim code or when a reading is missing or garbled.
- **A lower R_L buys back the power.** The class-E power goes as 1/R_L while the drain peak does not depend on it, and a larger share of the stack's resistance in R_L also steepens the triode end. The network is now the finite-choke set at 80 ohm (K_L = 1.0, resonator loaded Q 2, L-match Q 0.77). At the trim point ss_hot gives 13.04 dBm against 12.5. 80 ohm was kept over 70 ohm: at the same V_FS(15), 70 ohm gave 0.38 dB more at ss_hot and 0.023 dB more rise at ss_cold, but 0.8 points less efficiency and 0.4 dB more power at tt (core scratch).
- **The MIM shunt share was too small to absorb extraction.** It was 0.3 pF of about 1.3 pF. With the smaller cascode and 80 ohm it is now 18 x 18 um (0.66 pF). Adding 0.4 pF on DRAIN at trim 10 cost 0.23 dB and 2.3 points at ss_hot and 0.26 dB and 2.5 points at tt. Shrinking the MIM to 11.2 x 11.2 um with that load gave 13.07 dBm and 58.2% at ss_hot and 14.75 dBm and 63.1% at tt, the figures without it (whole scratch).
- **The second harmonic rose.** The L-match's Q fell from 1.0 to 0.77, so H2 at the load is -16.1 to -17.7 dBc (was -19.9 to -20.6). It is printed and unbounded.

### Drain at switch turn-on

The trim bench now prints vd_turnon_v, the drain voltage where the switch gate crosses VDD/2 rising, averaged over the 20 measured periods. It is 1.64, 1.69, 1.72 and 1.58 V at tt, ss_cold, ss_hot and ff_hot (trim bench), against 2.54 V (tt, trim 4), 2.77 V (ss_hot) and 3.77 V (ss_cold, trim 15) before. A smaller MIM brings it lower at the cost of the drain peak: in a core scratch at tt, 80 ohm, from 18 x 18 to 16 x 16 um moved it from 1.65 to 1.28 V and the peak from 5.58 to 5.93 V.

### Gate duty

The gate duty follows RF_IN's. With 50% at RF_IN the switch gate is high for 52 to 54% of the period, longer at ss than at ff, so it does not shrink at ss. The accepted RF_IN duty is stated as 45 to 55% rather than set it in the driver. Figures at top code, trim 10 (whole scratch, trim bench's final deck with RF_IN's pulse width changed):

| corner | RF_IN duty | output power (dBm) | drain efficiency (%) | drain peak (V) | drain-gate peak (V) | drain at turn-on (V) |
|---|---|---|---|---|---|---|
| tt | 45% | 14.36 | 63.4 | 5.35 | 3.70 | 1.51 |
| tt | 50% | 14.75 | 63.1 | 5.57 | 3.91 | 1.64 |
| tt | 55% | 15.01 | 61.1 | 5.82 | 4.16 | 2.26 |
| ff_hot | 45% | 14.33 | 57.5 | 5.66 | 4.18 | 1.80 |
| ff_hot | 50% | 14.78 | 57.5 | 5.88 | 4.39 | 1.58 |
| ff_hot | 55% | 14.98 | 55.7 | 6.07 | 4.58 | 1.86 |

At the ends of that range, ss_hot at 45% gives 12.61 dBm (58.7%), and ff_hot at trim 15 and 55% peaks at 4.77 V drain-gate and 1.03 V switch drain-source.

### Stress at the highest trim

Whole scratch at ff_hot, trim 15 (VCASC 1.64 V at code 63): switch drain-source peak 1.03 V and cascode drain-gate peak 4.54 V at code 63, 4.42 V at code 54, 3.85 V at code 45 and 2.96 V at code 36, with 57 mV of VCASC ripple. The first circuit in the same deck gave 1.29 V and 4.28 V at code 63 (VCASC 1.95 V, 94 mV ripple): the lower V_FS(15) takes 0.26 V off the switch and puts it on the cascode. The wake-up bench has not been rerun.

### Figures before and after

The first circuit's figures are from its sign-off run, the new ones from one bench run at each corner.

| figure | before tt / ss_cold / ss_hot / ff_hot | after tt / ss_cold / ss_hot / ff_hot | bench |
|---|---|---|---|
| peak output power (dBm) | 14.32 / 13.61 / 13.00 / 14.77 | 14.75 / 14.01 / 13.04 / 14.78 | trim |
| drain efficiency (%) | 63.9 / 63.2 / 60.0 / 62.4 | 63.1 / 66.1 / 58.2 / 57.5 | trim |
| trim code found | 4 / 5 / 5 / 3 | 10 / 10 / 10 / 10 | trim |
| criterion step at the code found (dB) | | 0.425 / 0.417 / 0.417 / 0.407 | trim |
| power at middle trim 8 (dBm) | 14.47 / 13.66 / 13.15 / 15.11 | 14.56 / 13.93 / 12.74 / 14.24 | trim |
| driver and control power (mW) | 5.87 / 4.59 / 4.69 / 7.48 | 6.13 / 4.79 / 4.88 / 7.77 | trim |
| drain peak at top code (V) | 5.58 / 5.07 / 4.74 / 6.02 | 5.57 / 4.92 / 4.50 / 5.88 | trim |
| second harmonic (dBc) | -19.9 / -19.9 / -20.6 / -19.9 | -16.1 / -17.2 / -17.7 / -16.2 | trim |
| smallest rise over 8 codes, trim 15 (dB) | 0.068 / 0.029 / 0.089 / 0.114 | 0.234 / 0.114 / 0.366 / 0.532 | sweep |
| control range, trim 15 (dB) | 37.4 / 36.0 / 38.2 / 37.5 | 39.4 / 38.3 / 39.8 / 39.4 | sweep |
| drain efficiency 6 dB backed off (%) | 33.9 / 39.9 / 34.1 / 33.3 | 31.9 / 35.0 / 30.1 / 29.9 | sweep |
| power-down current, both rails (uA) | 5.50 at ff_hot | 0.42 at ff_hot | idle |
| phase margin, worst of codes 0, 1 and 63 (deg) | 69.8 / 73.3 / 70.0 / 66.5 | 70.7 / 74.5 / 70.9 / 67.3 | stability |
| VCASC at code 63, trim 15 (V) | 2.14 / 2.36 / 2.12 / 1.95 | 1.82 / 2.02 / 1.79 / 1.63 | stability |
| smallest VCASC step, trim 15 (mV) | 22.0 at ff_hot | 19.0 at ss_cold, 17.0 at ff_hot | dac, no mismatch samples |

- **The idle current at ff_hot is 5.5 uA against 2 uA.** The last inverter's 144 um pfet_01v8 in pa_core is off in power-down (its gate is high) and leaks 6.8 uA at ff and 85 C; the rest of the macro and the sequencer draw about 0.35 uA at tt, ss_cold and ss_hot. A block run with that device as pfet_01v8_hvt leaks 1 nA and costs 0.13 to 0.29 dB of output power at tt, ss_hot and ss_cold. That change has not yet been through the sign-off run, so the row stays listed.

## Layout of pa_core

- **The cascode's drain and MID stripes coupled 273 fF.** The 0.8 um metal 1 stripes over the 10 um cascode fingers stood 0.2 um apart, and every stripe also overlapped the gate poly. This coupling lifts MID with the drain while the switch is off. Stripes of 0.5 um (0.5 um apart, clear of the poly) bring it to 186 fF, and drain-to-VCASC from 148 to 133 fF. Narrower stripes gain little (173 fF at 0.4 um), because the fringe field dominates. A stripe now carries about 0.33 mA at an estimated 0.65 mA/um, against 0.25 to 0.5 mA DC.
- **KLayout found 60 non-rectangular via2 cuts at the VCASC bus ends.** The joins' cut arrays overlapped the buses' arrays, which were centred on a different grid. The joins now span only the gap between the two buses.
- **LVS stops at the schematic's estimated wire loads.** CW1 to CW4 in `spice/pa_core.spice` are ideal capacitors, which LVS refuses. With them removed, the layout matches (17 devices, 6 ports), and the planted floating decoupling unit is caught. The extraction replaces them: 471 fF on DRAIN (CW4 estimated 150 fF to VSS) and 594 fF on MID (CW3 estimated 80 fF), partly to nets other than VSS.
- **The resized stack shorted VCASC to VDD and to PD_H, and the MIM field broke DRC.** The driver was placed from the ring's left edge, so the 140-finger stack (700 um per cascode) moved it about 30 um right, and the VDD drop to the driver decoupling landed on a VCASC unit. The 200 um hvt pull-up's 12.5 um fingers raised the PD_H trunk into the VCASC route's metal 3. The cell's right edge followed the shunt column, which now ended short of the MIM field, so the field's right units lost their metal 3 enclosure. Fix: the driver is placed over the VDD units whatever the stack's width, the VCASC route runs at least 0.6 um above the PD_H trunk, and the cell reaches past the MIM field. The script now stops with an error if the VDD drop misses its units or the VCASC route misses the gate bus.
- **Cascode fingers of 25 um failed Magic's LU.2.** The tap bars stand about 2.1 um beyond each finger end, so the middle 2.2 um of a 25 um finger was more than 15 um from every P-tap. Fingers of 20 um pass (70 cascode fingers, switch 108 x 7.405 um). They cut the extracted core from 410 to 232 devices and the tt core bench from 57 to 40 CPU-seconds, and raised the switch stress by 10 to 14 mV. The cost is stripe current: at 50 mA a cascode drain stripe (0.5 um of metal 1, which alone passes under the VCASC bus) carries 1.43 mA and a switch MID stripe 0.93 mA, against 0.71 and 0.46 mA with 10 um fingers and about 0.33 mA at the estimated 0.65 mA/um. Neither finger length meets that estimate at 50 mA.

## Run time

The RF benches write their decks in one place, `pa/sim.py` (`rf_deck`): `option klu`, gear with a 22 ps maximum step, `chgtol=1e-13` where the run measures output power and voltage peaks, `set xtrtol=7` where XSPICE devices are present, and only the probed vectors saved. The wake-up deck drives the sequencer's pins through 1 kohm from bridges with 200 ps edges (no kit cells around d_cosim), and holds RF_IN low until 16 carrier periods before RF_EN rises. That time comes from the BIAS state's length in `rtl/pa_sequencer.sv` (48 clocks): RF_EN rises with the 51st gated clock edge after EN, 1.5925 us after EN; an Icarus run of the sequencer agrees.

Before: the README's tt column, from the last whole sign-off run on the same circuit, or a run of the unchanged benches at tt where the README holds no figure. After: `signoff sim signoff/pa.toml BENCH --corner tt` on the schematic. CPU is user and system time of that command; other jobs shared the machine, and the same decks took up to 1.6 times longer when it was busy.

| bench | figure | before | after | moved | tolerance |
|---|---|---|---|---|---|
| trim | peak output power (dBm) | 14.32 | 14.321 | 0.001 dB | 0.05 dB |
| trim | output power at the middle trim (dBm) | 14.47 | 14.467 | 0.003 dB | 0.05 dB |
| trim | VCASC at top code (V), unchanged run | 1.6242 | 1.6242 | 0.0 mV | 10 mV |
| trim | drain peak (V) | 5.58 | 5.5831 | 0.3 mV | 20 mV |
| trim | drain efficiency (%) | 63.9 | 63.933 | 0.03 | |
| trim | driver and control power (mW) | 5.87 | 5.870 | 0.0 | |
| sweep | control range (dB) | 37.4 | 37.416 | 0.004 dB against 37.412 unchanged | 0.05 dB |
| sweep | smallest rise (dB) | 0.068 | 0.0720 | 0.004 dB against 0.0677 unchanged | 0.05 dB |
| sweep | efficiency 6 dB backed off (%) | 33.9 | 33.91 | 0.0 | |
| wakeup | wake-up time (us) | 3.83 | 3.8244 | under 6 ns | |
| wakeup | VCASC of the settled run (V), unchanged deck | 2.14210 | 2.14202 | 0.08 mV | 10 mV |
| wakeup | output power at the end (dBm) | 14.59 | 14.596 | 0.006 dB | 0.05 dB |
| wakeup | power after wake-up against settled (dB) | 0.003 | 0.0030 | 0.000 dB | 0.05 dB |
| wakeup | peak switch drain-source voltage (V) | 1.34 | 1.3349 | under 5 mV | 20 mV |
| wakeup | peak cascode drain-gate voltage (V) | 3.97 | 3.9696 | under 5 mV | 20 mV |
| wakeup | VCASC ripple (mV) | 78 | 78.3 | 0.3 mV | 10 mV |
| dac | smallest VCASC step (mV) | 23.2 | 23.677 | 0.5 mV | 10 mV |
| dac | VCASC at code 63 (V) | 2.14 | 2.1387 | 0.1 mV against 2.1388 unchanged | 10 mV |
| dac | smallest step, 20 mismatch samples (mV) | 21.1 | 21.33 | 0.2 mV | 10 mV |

The CPU of each bench after the change is in the README, from the last whole run.

- **`chgtol=1e-13` moved supply currents, the second harmonic and code 1.** It had been measured on top-code power and stress only. At tt it moved drain efficiency by -0.29 points (63.93 to 63.64 %), driver power by +0.36 %, the second harmonic by -0.16 dB and code-1 power by +0.11 dB, which moved the control range by 0.10 dB. Runs with a 5 ps step gave 63.92 %, -19.42 dBc and -23.00 dBm, so the looser tolerance moved each figure away from the converged one. Runs that measure supply current, the second harmonic or codes below 18 (the trim bench's run at the found trim, the sweep's codes 0, 1 and 9 and its back-off run) keep ngspice's default of 1e-14; the trim search, the middle trim, the sweep's upper codes and both wake-up decks use 1e-13. The second harmonic is not converged at 22 ps even so: -19.89 dBc against -19.42 dBc at 5 ps, and code-1 power is -22.82 against -23.00 dBm.
- **The dac bench's operating points each needed gmin stepping.** A DC sweep of the code (`dc` over a source that sets the pins through 1 kohm) agreed with the 1 us-step transient within 0.77 mV at every code, but Newton's direct iteration failed at every point, even when the code did not change, so each point took about 570 iterations and the run 39 to 48 s, near the transient's 50 s. Smaller decks traced it to pa_bias with its PD_H input driven by a transistor (the enable shifter's output stage): with PD_H from a source or a resistor the same circuit converged in 18 iterations. The bench is therefore a faster transient: each code held 0.6 us with a 50 ns maximum step and KLU, 17 s a run. Its code levels agree with the DC sweep within 0.56 mV at tt, 0.34 mV at ss_cold and 0.83 mV at ff_hot, and with the old transient within 0.49 mV at tt. The DC sweep's steps are uniform (23.74 to 23.75 mV at tt), so the spread of the transient's steps (23.68 to 23.98 mV) is settling, not the string. `benches/dac_post.py` fails if the initial operating point needed ngspice's transient fallback.
- **The idle figure drifted with the maximum step.** With RF_IN at 29 times CLK (928 MHz), both sources start whole periods together every clock period from 6.25 ns, and the bench averages over the common period from the third clock edge, 68.75 to 100 ns; the four clock periods from 68.75 ns agreed within 0.2% at tt. Averaged from the sampled currents, it read 0.357, 0.262, 0.245, 0.2345 and 0.2296 uA at maximum steps of 50, 20, 10, 5 and 2.5 ps (tt), still falling. The deck now integrates each supply's current into a 1 pF meter capacitor, so the charge is taken by the simulator's own integration rule: 0.2309, 0.2303, 0.2284 and 0.2284 uA at 50, 20, 10 and 5 ps (tt, first circuit), and the bench uses 10 ps. The first circuit's 0.35 uA was a 50 ps figure. On the present circuit the meter reads 0.311 uA at ff_hot in 4.1 CPU-minutes, against 0.3145 uA from the 5 ps sampled average of the last whole run.
- **The main job could not be a full wake-up in 5 minutes.** The 22 ps maximum step holds through the 1.6 us before RF_EN too, about 77,000 of the points of any wake-up. A wake-up to code 16 with the settled run alongside took 5.1 minutes on a busy machine. The main job (`make wakeup`, bench wakeup_quick) wakes up to code 8. On the first circuit it recorded 2.25 us past EN in 5.2 CPU-minutes at tt and settled in 2.13 us. With the larger buffer it had not settled to 10 mV by 2.25 us nor by 2.6 us (0.778 V against 0.791 V, 12 CPU-minutes), so the main job fails today.
- **The wake-up bench at ss_cold is close to the limit of 20 CPU-minutes.** It took 19.2 CPU-minutes (301,383 points); tt took 15.4 (306,467 points, against 844,724 before).
- **`make blocks` read no start-up file, and the pa_core bench ran its transient twice.** `make blocks` now runs each deck with the sign-off's start-up lines (`build/spiceinit/.spiceinit`) and fails when ngspice fails, when the start-up file was not read, or when any measure fails. The pa_core bench ran its `.tran` once by itself and again with `run` in its control block; the second pass printed `failed` for four measures. It now runs once.

- **The control side sets the price of every RF point.** ngspice's own counts for a top-code run on the extracted core (tt): 2,385 equations, 8,842 time points (1,124 rejected), 3.5 Newton iterations a point, 71% of the time in loading the devices. Of the 370 transistors in pa_top, pa_dac holds 300 (the 126 switches of the tree and 11 level shifters of 14 devices each), and the output stage 20. A scratch copy with six devices taken out of each shifter ran 16% faster, so the time follows the transistor count of the DAC, which the architecture fixes. Of the other solver settings tried (with gear), a 30 ps maximum step saved 7% but moved the drain-gate peak by 24 mV, reltol 3e-3 saved 22% and moved it by 40 mV, trtol 3 with a 100 ps step cost 30% more, `bypass` saved nothing, and a looser abstol and vntol saved 5%.
- **The carrier's corners cost a fifth of the points.** A trapezoid's four corners a period are breakpoints, and ngspice cuts the step to a tenth after each: a top-code run took 65 points a period where the 22 ps step alone gives 50. RF_IN is now a smooth square wave with the same 48 ps 10-90% edges (`pa/sim.py`, `carrier`), which sets no breakpoints: 6,935 against 8,258 points and about a quarter less CPU (34 against 45 s at code 1, 36 against 50 s at code 63, tt). Being another stimulus, it moved the figures a little: code-63 power +0.014 dB, code-1 power -0.046 dB, the drain-gate peak -7 mV (tt, trim 15), and in the core bench the switch's peak +3 mV and the drain peak +32 mV.
- **The wake-up deck spends a quarter of its points before the carrier.** At tt it took 24 CPU-minutes on a loaded machine, 294,000 points: 76,000 in the 1.66 us before RF_EN, where only the 22 ps maximum step sets the pace, and 60 a nanosecond with the carrier on. ngspice keeps one maximum step for a whole run. The record now ends at the specification's 5 us after EN, with 22 carrier periods for the power after a settling at the limit (it was 5.2 us); the coarse steps before the carrier (below) took the rest.
- **Gear at a 22 ps step read the drain-gate peak 0.1 V low.** Against a 5 ps gear run (tt, trim 15, extracted core), gear at 22 ps read code 63 at 15.097 against 15.145 dBm and its drain-gate peak at 4.051 against 4.146 V, and code 36 at 12.282 against 12.346 dBm and 3.273 against 3.372 V: gear's damping flattens the peaks. The trapezoidal rule at 22 ps read 15.138 dBm and 4.142 V, and 12.330 dBm and 3.354 V, in 14% fewer points and about half the CPU; at 10 ps it read 15.144 dBm and 4.146 V. Below code 18 neither is converged at 22 ps: code 1 read -25.26 dBm (gear) and -25.34 dBm (trapezoidal) against -24.96 dBm at 2 ps, so the runs below code 18 keep gear and the default charge tolerance, and code-1 power, hence the control range, reads about 0.3 dB in the range's favour. `pa/sim.py` (`numerics_at`) picks both by code; the wake-up deck takes its target's. The drain-gate peaks of the earlier gear runs were that much low: 5.21 V at ff_hot in the retune's wake-up run reads 5.29 V now.
- **ngspice sets the maximum step again on a resume.** The wake-up deck's 1.66 us before the carrier cost 76,000 points at the 22 ps maximum step, 55% of a wake-up to code 8. `pa.sim.transient` starts the run with `nostepsizelimit` set, pauses it two carrier periods before RF_IN starts (`stop when time > ...`), unsets it and resumes, so that ngspice takes the maximum step from the 22 ps tstep from there on. In a wake-up to code 8 this took 50,284 points in place of 124,912 and 205 in place of 448 CPU-seconds, and the settling time, end power, both stress peaks and the final VCASC agreed to every printed digit. The bench fails unless every recorded step from the carrier's start is at most 22 ps and the record reaches its end, and an ngspice log may hold only the interruptions that its deck's resumes ask for. The full wake-up now takes about 12 CPU-minutes a corner (21 to 25 before).
- **The main job could not settle at code 8 within 5 minutes.** At code 8 the runs keep gear and the default tolerance, and the wake-up there took 5.7 minutes on two cores. The main job now wakes the whole circuit to code 24, where they take the trapezoidal rule: it settles 2.80 us after EN and took 4.4 minutes on two cores (5.2 CPU-minutes), the settled run and the wake-up running side by side.
- **The runs at one code settle in 100 ns.** On the extracted core at tt, 100 ns of carrier against 300 ns moved code 1 by 0.005 dB and code 63 by 0.011 dB; 50 ns moved code 1 by 0.098 dB (VCASC still 1.8 mV low after the carrier's kick), so `pa/sim.py` holds 100 ns for the trim, sweep and range benches. The wake-up's settled reference keeps 300 ns, since its VCASC moved 2.4 mV from 100 to 300 ns. On the extracted core `chgtol=1e-13` moved code 1 by 0.6 dB (0.11 dB on the first circuit), so every run below code 18 keeps the default, by one rule in `pa/sim.py` (`charge_tolerance_at`) that the sweep and range benches share with their one power-at-code run.
- **The idle charge is converged at 20 ps.** The meter read 0.2303 uA at 20 ps against 0.2284 uA at 10 and 5 ps (tt, first circuit), within 1%, and 0.3106 against 0.311 uA at ff_hot on the present circuit, so the idle bench now steps at 20 ps (3.3 CPU-minutes at ff_hot, from 4.1).

- **The whole sign-off, before and after.** CPU of one run of each bench, from the two last whole runs of `.ci/run` on a clean clone (before: schematic pa_core, the wall times of a run on a shared machine; after: extracted pa_core with merged fingers, commit af79f83, 8 cores):

| bench | runs | before | after |
|---|---|---|---|
| trim | 4 | 9.6 min (tt) | 3.3 to 3.4 min |
| sweep | 4 | 17 min (tt) | 4.7 to 5.2 min |
| wakeup | 4 | 28 min (tt), 19.2 CPU-min at ss_cold | 12.4 to 12.7 min |
| range | 10 | 2 min | 0.9 to 1.1 min |
| idle | 4 | 4.1 min (ff_hot) | 3.2 to 3.3 min |
| dac | 24 | 17 s | 13 to 16 s |
| startup | 14 | 22 s | 21 to 24 s |
| stability | 4 | 6 s | 4 to 11 s |
| core (pa_core.toml) | 4 | 40 s | 24 to 26 s |
| whole `.ci/run` | | 227 CPU-min, 41.5 min on 8 cores | about 119 CPU-min, 18.2 min on 8 cores |

## The drawn core in the sign-off

- **The extracted core made every RF run three to four times dearer.** Magic extracts each finger as a device. With 10 um cascode fingers pa_core had 410 devices and 6.4 pF of wiring, and with 20 um fingers 232 devices. With the extracted core in `signoff/pa.toml`, the trim bench took 10.3 CPU-minutes at tt (14.53 dBm, 62.4%, trim 10) and gave 13.11 dBm and 59.4% at ss_hot, but the idle and main-job runs had not finished after 12 CPU-minutes. The rows of `signoff/pa.toml` therefore stayed on the schematic until the fingers were merged (below).
- **Shrinking the MIM for the extraction broke the schematic's stress row.** The extracted drain wiring adds about 0.37 pF, so the shunt MIM went from 18 to 12 um. The rows that still run on the schematic then see 0.37 pF less on the drain: in the last whole run the cascode's drain-gate peak rose to 5.90 V at ff_hot (4.54 V at top code with the 18 um MIM in a scratch run), output power to 15.05 dBm at tt, and efficiency fell to 52.5% at ff_hot. Both the MIM and the wake-up time (5.13 us at ss_hot after the buffer grew) are listed, and the next step was to run the RF rows on the extracted core within the budget, which the merged fingers below allowed.

- **Magic's fingers, not its wiring, made the extracted core dear.** A top-code run (tt, code 63, trim 15, 100 ns of carrier and 20 periods) took 72 CPU-seconds with Magic's netlist of 232 devices, 41 with the same netlist with each device's parallel fingers merged into one nf device, and 38 on the schematic. With capacitance-only extraction all fingers of a device join the same four nets, so `layout/fingers.py` merges them (`make extract`), keeping every wiring and MIM capacitor, and `signoff/pa.toml` names the result as pa_core's `extracted` netlist, which signoff matches against the schematic and holds to at least half of Magic's capacitance (it holds all of it). Every row of `signoff/pa.toml` is now judged on the extracted core.
- **One device of 70 cascode fingers lost 0.9 points of efficiency.** Merged into single devices, the core gave 15.104 dBm, 65.5 % and a 5.935 V drain peak against 15.131 dBm, 66.4 % and 5.958 V with Magic's netlist (default charge tolerance, tt, code 63, trim 15). Merging only the switch, or only the cascode, traced it to the cascode. Every model of the kit has rbodymod 1 with a fixed 50 ohm body network per instance, which nf does not scale, so one device of 70 fingers had 70 times the body resistance of the fingers drawn apart, and the drain junction's displacement current lost power in it. Merged devices of at most 10 fingers (27 devices) give 15.129 dBm, 66.3 % and 5.956 V in 42 CPU-seconds. Code 1 moved by 0.014 dB with the single-device merge. The schematic's nf devices carry the same error, which is one more reason the rows are judged on the extracted core.

## VDD-present detector at the crossings

Runs named "driver scratch" are pa_predriver and the extracted pa_core (`build/extracted/pa_core.merged.spice`) with the network and 50 ohm, the carrier on, PD_H held low through 1 kohm and VCASC at 1.8 V behind 1 kohm, while VDD falls over 2 us (from 1.62 V, or 1.5 V at ff_hot); the driver fails where the switch gate's swing in a 10 ns window first falls below VDD/2. Runs named "detector scratch" are the detector's devices alone under a DC sweep of VDD, with BIAS_EN tied to VDD through 1 kohm. Both use sign-off's `.spiceinit` and the kit's corner files. Trip figures are the trip bench (`signoff sim`, 40 us ramps, schematic pa_dac) on `signoff/pa.toml` or on `benches/crossings/crossings.toml`.

- **The driver now fails above the old detector's trip.** With the hvt pull-ups of the idle fix in pa_predriver and pa_core, the driver stops switching at 1.20 V at tt, 1.34 V at ss_cold, 1.21 V at ss_hot, 1.13 V at ff_hot and 1.25 V at ff, -40 C (driver scratch), against the 1.12, 1.29, 1.11 and 0.97 V measured before them. The gate's swing collapses low first, and the switch then sticks on with about 85 mA from VDD below 1.20 V at ss_cold, 1.02 V at ff, -40 C, 1.00 V at tt and 0.97 V at ss_hot; at ff, 85 C it did not stick on above 0.7 V. The old detector tripped at 1.18 V at ss_hot, 1.07 V at ff_hot and 0.975 V at ff, 85 C, 1.62 V with VDDH 3.0 V (ff_hot_low), all below the driver's failure. Fix: the new detector below.
- **The trip fell with VDDH.** The detector compared the VDD stack's mirrored current with a thick pfet pull-up from VDDH whose gate sat at VSS, so the reference current grew about as (VDDH - V_T)^2. At ff, 85 C the trip was 1.071 V with VDDH at 3.6 V and 0.981 V at 3.0 V (detector scratch; 1.067 and 0.975 V on the trip bench). Fix: the comparison now stays in the VDD domain, and a thick nfet, whose gate sees the full VDD at the trip, only carries the result to VDDH. The trip is now the same to 1 mV with VDDH at 3.0 and 3.6 V at tt, at ss and at ff, each at -40 and 85 C (detector scratch), and 1.446 V at ss_cold and 1.280 V at ff_hot with VDDH at either end (trip bench on a scratch configuration with the VDDH swapped).
- **Two diodes spread twice as far as the driver.** The VDD at which 1 uA flows through the lvt pfet and nfet diodes ran from 0.89 V (ff, 85 C) to 1.41 V (ss, -40 C), against 1.13 to 1.34 V for the driver's failure, and in weak inversion it moved by -2.8 mV/K at ss against the driver's -1.0 mV/K (detector scratch). The driver fails when its hvt pull-ups can no longer charge the switch gate within half a carrier period, so the detector now copies that: a long hvt pfet (two in series, each 1 by 2 um) with its gate at VSS drives 600 kohm of res_high_po, which stands for the gate's load at the carrier rate, and a NAND with BIAS_EN reads the drop. It trips at 1.457 V at ss, -40 C and 1.313 V at ss, 85 C (detector scratch), -1.15 mV/K.
- **A short-channel pfet tracked the driver worse at ff.** Sixteen hvt pfets of 1 by 0.15 um in series against 400 kohm tripped at 0.98 V at ff, 85 C with high R and C (detector scratch), 0.14 V below the driver, although they matched it within 0.04 V at tt; the long pfet against 600 kohm gives 1.22 V there. The resistor's corner is now the detector's largest error: 1.31 V with high R against 1.38 V with low R at ss, 85 C, and 1.28 against 1.22 V at ff, 85 C (trip bench).

Trip of the new detector, VDD falling and rising (trip bench), against the driver's failure (driver scratch):

| corner | configuration | falling (V) | rising (V) | driver fails (V) | margin (V) |
|---|---|---|---|---|---|
| tt | pa.toml | 1.360 | 1.370 | 1.196 | 0.164 |
| ss_cold | pa.toml, crossings | 1.446 | 1.468 | 1.339 | 0.107 |
| ss_hot | pa.toml | 1.308 | 1.317 | 1.208 | 0.100 |
| ff_hot | pa.toml | 1.280 | 1.286 | 1.126 | 0.154 |
| ff_hot_low (ff, 85 C, 1.62 V, VDDH 3.0 V) | crossings | 1.280 | 1.285 | 1.126 | 0.154 |
| ff_cold (ff, -40 C, 1.98 V, VDDH 3.6 V) | crossings | 1.415 | 1.431 | 1.253 | 0.162 |
| ss_rc_low (ss, 85 C, low R and C) | crossings | 1.379 | 1.385 | 1.208 | 0.171 |
| ff_rc_high (ff, 85 C, high R and C) | crossings | 1.218 | 1.225 | 1.126 | 0.092 |

The highest rising trip, 1.468 V at ss_cold, stays 0.15 V below the specification's lowest VDD. With BIAS_EN high the detector draws 2.6 uA from VDD at tt and 1.8 V (the old stack 15.1 uA), 3.2 uA at ff, 85 C and 1.98 V, and the unchanged 1.6 uA from VDDH; in power-down, 0.02 nA from VDD and 0.56 nA from VDDH at ff, 85 C (detector scratch with the output inverters, transient). The idle bench at ff_hot gives 0.308 uA for the macro (0.311 uA before), and the startup bench at ss_cold 1.18 us (1.19 us before). The short benches at the five crossings (`make crossings`, `doc/records/crossings.txt`) meet every row; the smallest figures there are a phase margin of 60.0 deg (ss_rc_low), a start-up of 1.18 us (ss_cold), a DAC step of 12.9 mV (ff_rc_high) and a control range of 36.3 dB (ff_cold, extracted pa_core, against 38.4 dB on the schematic in the previous record).

- **A fast VDD fall trips later, and at ss_cold only 29 mV above the driver's failure.** In the VDD-fall record (`make vdd-fall`: 1.62 V to 0 V in 2 us, 0.81 V/us, with the carrier on at top code, schematic pa_core), PD_H rises at 1.308 V at tt, 1.368 V at ss_cold, 1.254 V at ss_hot and 1.243 V at ff_hot, 37 to 78 mV below the slow trip. At ss, -40 C the NAND's devices are near threshold at 1.4 V: in the same fall the resistor's drop lags its DC value by only about 30 mV, but when VDD has fallen to 1.40 V, with the drop at 0.40 V and well under the NAND's threshold of about 0.5 V, the NAND's output has only reached 0.26 V (detector scratch; its output stage flips at 1.374 V against the 1.457 V DC trip). The switch still never stays on: after the trip the gate stays below 0.14 mV and the VDD current below 0.20 mA at every corner, and at ss_cold the switch sticks on only below 1.20 V. The largest VDD current, 28.7 mA, is normal operation at the start of the fall. Open: a faster NAND or some hysteresis, if falls this fast must keep 50 mV.
- **Mismatch moves the trip by under 4 mV.** With the kit's mismatch, 20 samples each, the falling trip had a sigma of 3.4 mV at ss, -40 C (1.453 to 1.463 V) and 3.9 mV at ff, 85 C with high R (1.215 to 1.227 V) (detector scratch).

## Wake-up settling

Runs named "no-carrier scratch" are decks under `build/` with sign-off's `.spiceinit`, the kit headers of `benches/blocks/kit_header.sh` and the sign-off's cells (extracted pa_core): pa_top into the network and 50 ohm, RF_EN and RF_IN held low, BIAS_EN and the code pins from sources behind 1 kohm with 200 ps edges on the sequencer's timing (BIAS_EN 92.8 ns after EN, code 63 at 3.5615 us after EN), trim 15, 8 us with a 5 ns maximum step. Settling is taken from EN against VCASC at 8 us. They reproduce the wake-up bench within 0.05 to 0.13 us: 4.53, 4.87, 5.00 and 4.23 us at tt, ss_cold, ss_hot and ff_hot, against 4.61, 4.95, 5.13 and 4.28 us in the last whole run. "Stability scratch" is the stability bench's deck with another pa_opamp.

- **The forward capacitor slowed the final approach.** The 16 x 16 um capacitor across the divider's 660 kohm top, brought in with the larger input pair, put the divider's zero at 1/(2 pi 2R C_f), about 0.45 MHz, below the loop's unity-gain frequency of 0.76 to 1.18 MHz. In feedback, that zero becomes a pole of the closed loop. At ss_hot VCASC trailed its final value by 290 mV when code 63 arrived, and by 150, 73, 27 and 8.8 mV 0.25, 0.5, 1.0 and 1.5 us later, a time constant of 0.44 to 0.51 us (no-carrier scratch). Meanwhile the pair's own input, 3 VDAC - 2 VTR, was within 1.3 mV after 1 us, so the DAC and the replicas were not the cause. Two swaps located it (no-carrier scratch, ss_hot, the present DAC and core). With the first circuit's buffer (pair 120/2, mirror 40/2, capacitor 8 x 8 um), VCASC settled in 3.90 us, so the lower V_FS did not slow it. The first circuit's buffer with only the capacitor raised to 16 x 16 um took 5.29 us.
- **The larger input pair needs the divider compensated.** Each device of the 240/4 pair has 1.37 pF of gate capacitance (ss_hot, code 63), about 0.68 pF of it seen from the divider's 220 kohm midpoint, a pole near 1 MHz. Going back to the 8 x 8 um capacitor with the new pair cost phase: 45.7 deg at code 63, ss_hot (stability scratch), and the wake-up rang 65 mV above its final value and took 5.22 us (no-carrier scratch). Without the capacitor it took 6.71 us.
- **Fix: a divider that is flat in frequency, and the Miller zero on the output pole.** The top capacitor is now 14 x 14 um (0.39 pF), and a 10 x 10 um capacitor (0.2 pF) runs from the divider's midpoint to VTR, so the capacitors repeat the resistors' 2:1 with the pair's gate included. With the 5 kohm Miller zero resistor, such capacitor pairs (14/14, 16/12 and 16/16 um) left 53.9 to 58.7 deg at ff_hot, so the resistor went from l = 20 to l = 40 um (about 10 kohm). That moves the zero from about 5 MHz to about 2.5 MHz, onto the output pole, and gained 7.8 to 10.4 deg at code 63 at the four corners with the 16/12 um pair (stability scratch). The pair, the mirror, every current and the power are unchanged, so the code-0 offset (set by the pair and mirror areas) and the power-down current do not move.

| figure | before tt / ss_cold / ss_hot / ff_hot | after tt / ss_cold / ss_hot / ff_hot | run |
|---|---|---|---|
| wake-up to code 63, no carrier (us) | 4.53 / 4.87 / 5.00 / 4.23 | 3.96 / 4.16 / 4.12 / 3.85 | no-carrier scratch |
| phase margin, worst of codes 0, 1 and 63 (deg) | 64.6 / 67.2 / 64.9 / 61.5 | 68.8 / 73.8 / 68.8 / 63.6 | stability bench |
| phase margin at code 0 (deg) | 70.1 / 74.0 / 70.3 / 66.3 | 75.3 / 82.0 / 75.1 / 69.2 | stability bench |
| wake-up to code 63 (us) | 4.61 / 4.95 / 5.13 / 4.28 | 3.98 / 4.20 / 4.14 / 3.85 | wakeup bench (before: last whole run) |
| overshoot of VCASC over its final value, no carrier (mV) | 0 at every corner | 1.2 / 0 / 0.4 / 6.0 | no-carrier scratch |
| smallest VCASC step over 64 codes at trim 15 (mV) | 15.25 at ss_cold | 17.15 at ss_cold | dac bench, no mismatch samples |
| bias start-up (us) | 1.19 at ss_cold | 1.19 at ss_cold | startup bench |
| power-down current, both rails (uA) | 0.31 at ff_hot | 0.31 at ff_hot | idle bench |

The wake-up benches ran on the extracted core. Output power at the end, its difference from the settled run, the switch drain-source peak and the cascode drain-gate peak were 15.09 dBm, 0.012 dB, 1.07 V and 4.12 V at tt; 14.14 dBm, 0.005 dB, 1.08 V and 3.33 V at ss_cold; 13.50 dBm, 0.015 dB, 0.97 V and 3.08 V at ss_hot; and 15.52 dBm, 0.018 dB, 1.05 V and 4.77 V at ff_hot.

- **The wake-up bench runs over 20 CPU-minutes on the extracted core.** It took 25.4 (tt), 19.9 (ss_cold), 19.7 (ss_hot) and 24.8 (ff_hot) CPU-minutes, two corners at a time on a shared machine, against 15.4 at tt on the schematic core. The fix does not change its points: the record is fixed at 5.2 us past EN. The limit is a single bench run of 20 CPU-minutes, so tt and ff_hot break it.

- **The dac bench's levels had not settled either.** It holds each code 0.6 us, and the slow approach left its levels short. The smallest step moved from 15.25 to 17.15 mV at ss_cold, and VCASC at code 63 from 2.0152 to 2.0185 V, against 2.0205 V at the stability bench's operating point. The old figure included part of the settling error, not only the string's step.

- **Other fixes tried.** With the Miller zero moved and a 12 x 12 um top capacitor alone, the wake-up took 3.90 to 4.15 us (no-carrier scratch) and the margin was 61.3 deg at ff_hot. The capacitor pair stays: it gives 2.3 deg more margin at ff_hot, and its divider does not rest on the pair's gate capacitance alone. A tail of 40 uA (from 20 uA) with the capacitor pair gave 3.77 to 4.14 us, but only 59.8 deg at ff_hot, for 66 uW more.
- **The main job did not settle for the same reason.** At code 8 and tt, the old buffer still trailed by 12.2 mV at the end of the 2.6 us record (no-carrier scratch: 0.7784 V against 0.7906 V), the 0.778 V against 0.791 V that the main job reported. It settled only 2.69 us after EN. With the fix, the no-carrier scratch settles at 2.29 us. The main job (`signoff sim benches/main.toml wakeup_quick --corner tt`, extracted core) settles at 2.298 us, with VCASC's final value 0.79138 V and the power 0.73 dB from the settled run's 20 periods after the settling point.
- **The main job still takes 8.5 CPU-minutes against 5.** The last run took 510 s of CPU (7:18 wall, both decks together on a shared machine). The reference deck (300 ns and 22 periods, from the operating point with the carrier on) took about 80 s. The wake-up deck took the rest, 139,655 points. Of those, 76,782 (55%) come before the carrier starts, 1.67 us at the 22 ps maximum step that `pa.sim.rf_deck` applies to the whole run. The same deck stopped at the carrier's start took 206 s for them, at 2.0 Newton iterations a point (scratch, `rusage`). The other 62,873 points, 65.5 a carrier period over the last 1.05 us, took about 224 s. The circuit fix added none of them. A shorter record saves little: the settling point plus 20 periods needs 2.32 us, and 0.2 us less record is about 12,000 points. Reaching 5 minutes needs a deck whose 22 ps limit holds only while the carrier runs. ngspice keeps one maximum step for a whole transient, so that is a change to the deck writer in `pa/sim.py`, outside this change. Even with no cost at all before the carrier, the job would still take about 5.2 minutes, so it would also need the record cut to about 2.4 us.

## Stripe current

Coupling figures are Magic's capacitance-only extraction of `layout/pa_core.py` (`make extract`); DRC, LVS and the planted fault are `signoff run signoff/pa_core.toml`.

- **The finger stripes carried two to four times the estimated current density.** At 50 mA DC a stripe that serves two fingers carries 100 mA x finger / device width: 1.43 mA on the 0.5 um metal 1 of a 20 um cascode finger (2.9 mA/um) and 0.93 mA on a 7.4 um switch finger (1.9 mA/um), against the 0.65 mA/um estimate of metal 1 and 2 (the cascode class-E thesis, Chapter 3, Section 3.1). The cause is the span: 50 mA over a 70 um wide array, where each net has half the stripes, is 1.43 mA per um of stripe whatever the finger count. No stack of metal 1 and 2 carries that, and where a stripe passed under a metal 2 gate bus only its metal 1 was left. Metal 2 over metal 1 (0.65 mA per 0.5 um pair) needs fingers of at most 9.1 um on the cascode and 5.2 um on the switch.
- **Fix.** Each stripe now carries its current at the estimate at 50 mA DC:
  - Cascode fingers of 12.5 um (112 fingers) and a switch of 172 x 4.65 um, so the two spans still match (112.5 and 112.3 um): 0.89 mA per cascode stripe, 0.58 mA per switch stripe.
  - Switch: 0.49 um of metal 2 over every stripe, with via 1 along the region: 0.64 mA for 0.58 mA.
  - Cascode MID: metal 2 tapered with the current, 1.0 um over the bottom 3 um and on through the bus to the strap (0.98 mA for 0.89 mA), 0.6 um up to 4 um from the top end (0.72 mA for 0.68 mA), and none above, where metal 1 alone carries at most 0.29 mA.
  - Cascode drain: two via stacks a stripe, at 0.32 and 0.68 of the finger, up to 0.8 um metal 4 risers (1.2 mA for 0.89 mA) that join the drain band. Metal 1 carries at most 3.6 um of finger current (0.26 mA, 0.51 mA/um), and no drain stripe passes under the VCASC bus any more.
  - The switch's gate buses and the cascode's lower VCASC bus are on metal 3 alone, so the stripes cross under them on metal 1 and 2; the bars reach metal 3 through a via 1 and via 2 stack at each contact. The upper VCASC bus is on metal 2 alone, under the metal 4 risers. The MID strap is metal 1 and 2.
- **The first drain stacks had no via 1.** The cut box was the cut's own width, which leaves no room for its margin, so LVS found 56 floating drain nets. The via boxes now span the cut and its margin.
- **Coupling.** The drain's wiring coupling to MID rose from 132 to 171 fF, to VCASC from 70 to 75 fF and to VSS from 69 to 85 fF; MID to VSS rose from 150 to 246 fF (the switch's VSS and MID stripes are both on two metals) and GATE to MID from 38 to 64 fF. Variants of the MID metal 2 and the drain stacks gave 194 fF drain to MID with a 1.0 um cover along the whole MID stripe, 144 fF with no cover (which misses the estimate), and about 25 fF less with one 0.5 x 1.2 um drain stack a stripe instead of two. The taper and 0.4 x 0.8 um stacks keep it at 171 fF.
- **Device count.** Magic now extracts 338 devices (232 before); the merge of `layout/fingers.py` keeps nine in `signoff/pa.toml`. Fingers of 12.5 um pass Magic's LU.2 like the 20 um ones. `signoff run signoff/pa_core.toml` ends SIGNOFF PASS: DRC, LVS, the planted floating decoupling fault, and the core bench with a worst switch drain-source peak of 1.12 V on the 80 ohm network and 1.15 V after the retune below.

## Retune on the extracted core

Runs named "bench" are `signoff sim signoff/pa.toml BENCH --corner CORNER --samples 0` on the extracted, finger-merged core of the layout above. Runs named "scratch" are the trim bench's deck (`pa.sim.top_deck`, 100 ns settling, 20 periods, ngspice's default charge tolerance) at one code and trim, with the network's values and the MIM's size changed in the deck; at tt, code 63, trim 10 it gave the trim bench's figures to the last digit. "Sweep scratch" is the same deck with the sweep's 150 ns settling and 1e-13 charge tolerance, which gave the sweep bench's powers within 2 mdB.

- **The drain was at 1.50 V at switch turn-on on the extracted core.** With the 80 ohm set (L0 27.8 nH, C0 1.087 pF, L-match 1.684 pF and 6.74 nH) and the 12 x 12 um MIM, the trim bench at tt gave 14.78 dBm, 64.2 %, a 5.65 V drain peak and vd_turnon_v 1.50 V at trim 10. At ff_hot, code 63, trim 15 (scratch) the drain-gate peak was 4.62 V and the drain at turn-on 1.37 V. The set had been detuned for a lower drain peak on the schematic.
- **Levers (scratch at tt, code 63, trim 10).** Each step toward zero-voltage switching raised the drain peak and cost efficiency, because the stack's on-resistance, not the charge left on the drain at turn-on, dominates the loss: half C V^2 f is about 1.4 mW of the 47 mW drain power for 1.4 pF at 1.5 V (calc).

| change from the 80 ohm set | pout (dBm) | DE (%) | drain-gate peak (V) | drain at turn-on (V) |
|---|---|---|---|---|
| none | 14.78 | 64.2 | 3.98 | 1.50 |
| MIM 8 x 8 um | 14.93 | 63.5 | 4.45 | 1.06 |
| MIM 4 x 4 um | 15.03 | 62.4 | 4.81 | 0.88 |
| L0 30.5 nH | 14.77 | 63.6 | 4.22 | 1.00 |
| L0 33 nH | 14.59 | 62.6 | 4.43 | 0.63 |
| L0 36 nH | 14.19 | 61.2 | 4.63 | 0.40 |
| LRFC 11 nH | 15.00 | 60.5 | 4.68 | 0.63 |
| C0 1.338 pF (same excess reactance as L0 33 nH) | 14.74 | 62.6 | 4.54 | 0.58 |
| MIM 16 x 16 um and L0 37 nH | 13.80 | 62.0 | 4.16 | 0.81 |
| L0 33 nH and 70 ohm L-match | 14.79 | 60.8 | 4.41 | 0.60 |

  Excess reactance in L0 moves the turn-on voltage furthest for the least drain peak; a larger MIM with more L0 lowers the peak further but costs power that ss_hot cannot spare; a lower R_L buys power (0.2 dB from 80 to 70 ohm at tt) for about 1.8 points of efficiency, less than 1/R_L because the top code runs in the stack's triode region.
- **The first retune flattened the top codes at ss_cold.** L0 33 nH with the 80 ohm match brought the drain at turn-on to 0.65 V (tt), 0.70 V (ss_cold), 0.80 V (ss_hot) and 0.56 V (ff_hot) at the trim found (trim bench), with 14.72, 13.88, 13.08 and 14.80 dBm and 63.8, 66.9, 58.5 and 56.4 %, and the wake-up bench at ff_hot gave a 5.09 V drain-gate peak. But the sweep bench at ss_cold gave a 0.068 dB rise from code 54 to 63, against 0.1 dB. In scratch at ss_cold, trim 15, the rise fell from 0.112 dB with L0 27.8 nH to 0.061 dB with 33 nH: the excess reactance makes top-code power less sensitive to the stack's resistance, which is what the top codes change. A smaller MIM did not flatten them (0.116 dB with 8 x 8 um, 0.119 dB with 6 x 6 um), and a lower R_L steepened them a little (0.061, 0.075 and 0.090 dB at 80, 70 and 60 ohm with L0 33 nH).
- **The second retune missed the rise by 0.2 mdB.** The MIM at 8 x 8 um, L0 30.5 nH and a 70 ohm match gave 0.0998 dB at ss_cold (sweep bench) and a 5.24 V drain-gate peak at ff_hot (wake-up bench).
- **Fix: a smaller MIM and less excess reactance.** The MIM is now 7 x 7 um, L0 29.5 nH (10 ohm of excess reactance with C0 1.087 pF) and the L-match 1.571 pF and 5.50 nH for 70 ohm; the choke stays 13.9 nH (K_L 1.14). Sweep scratch at ss_cold, trim 15: rise 0.127 dB with the 8 x 8 um MIM and L0 29.5 nH, 0.130 dB with 7 x 7 um. Figures at the trim found (trim bench; sweep bench at ss_cold; wake-up bench at ff_hot):

| figure | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|
| trim code found | 11 | 11 | 11 | 11 | trim |
| peak output power (dBm) | 15.29 | 14.52 | 13.42 | 15.16 | trim |
| drain efficiency (%) | 61.7 | 64.8 | 55.6 | 54.5 | trim |
| drain at switch turn-on, vd_turnon_v (V) | 0.85 | 0.85 | 0.98 | 1.07 | trim |
| drain peak (V) | 6.32 | 5.66 | 5.09 | 6.47 | trim |
| power at the middle trim 8 (dBm) | 14.86 | 14.36 | 12.75 | 14.06 | trim |
| second harmonic (dBc) | -14.5 | -15.1 | -15.6 | -14.5 | trim |
| smallest rise over 9 codes, trim 15 (dB) | | 0.130 | | | sweep |
| control range, trim 15 (dB) | | 39.16 | | | sweep |
| drain efficiency 6 dB backed off (%) | | 34.0 | | | sweep |
| cascode drain-gate peak, wake-up at trim 15 (V) | | | | 5.21 | wakeup |
| switch drain-source peak, wake-up at trim 15 (V) | | | | 1.10 | wakeup |
| wake-up time (us) | | | | 4.29 | wakeup |

  At tt the drain at turn-on fell from 1.50 to 0.85 V, power rose from 14.78 to 15.29 dBm and efficiency fell from 64.2 to 61.7 %. At code 63, trim 15 the drain at turn-on is 0.89 V at ss_cold (sweep scratch) and 0.95 V at ff_hot (scratch). The sweep bench ran at ss_cold only; in sweep scratch at trim 15, codes 54 to 63 rise by 0.31 dB at tt, 0.52 dB at ss_hot and 0.86 dB at ff_hot.
- **Where it stops.** Two rows hold the drain above zero at turn-on. The cascode's drain-gate peak at ff_hot, trim 15, is 5.21 V in the wake-up bench against 5.5 V; the wake-up bench read within 25 mV of the scratch top-code peak in each of the three sets run (5.09 against 5.12, 5.24 against 5.25, 5.21 against 5.23 V), so the ramp adds nothing over top code. One more nH on L0 added 0.09 V to that peak at ff_hot (33 to 34 nH with a 75 ohm match), each um less on the MIM's side about 0.12 V at tt (12 to 8 um), and 6 x 6 um with L0 27.8 nH already gave 5.29 V (scratch). The power rise at ss_cold stops the excess reactance at about 1.7 nH: 2.7 nH with the 8 x 8 um MIM gave 0.0998 dB. The 70 ohm match keeps ss_hot at 13.42 dBm, 0.92 dB above this cut's 12.5 dBm, and costs the stretch ceiling of 14.5 dBm at tt, ss_cold and ff_hot (14.78 dBm at tt before).
- **The wake-up bench now takes more than 20 CPU-minutes at ff_hot.** On the extracted core it took 23.6, 22.6 and 21.5 CPU-minutes for the three sets above, against 15 to 19 at tt and ss_cold on the schematic.

## Sequencer bench

The self-checking bench (`tb/pa_sequencer_tb.sv`) found no fault in `rtl/pa_sequencer.sv`: failures = 0, unknown_outputs = 0 (`signoff sim signoff/pa.toml sequencer --corner tt`). Fifteen slips planted in copies of the RTL were run against its first version, and all but two failed it. With the checks below, all nineteen slips now tried fail it with 2 to 1,712 failures, among them EN low in RAMP going to OFF, a 47-clock BIAS, no TARGET filter, a code jump, an always-open or EN-only clock gate, DOWN stopping at code 1 and an unreset CODE.

- **A one-flop EN synchroniser and a TARGET filter that compared the first flop with the second passed the first bench.** Both act a clock early, and the bench bounded only how late the sequencer may react. Fix: the bench takes EN after 3 rising edges (two flops, then the state) and TARGET after 4 (two flops and a second agreeing sample, then the state), and fails any CODE step, READY fall or BIAS_EN change that comes before its input is taken. Both slips now fail, as does a three-flop EN synchroniser.
- **The reset test first missed an unreset READY flop.** With RST_N unknown while the clock ran, `if (!rst_n)` took the else branch and `case` on an unknown state took its default, so every register became defined before reset. Fix: RST_N goes from unknown to low before the first clock edge, and only then do the inputs become defined; the test also fails if the outputs were not unknown at the start. An unreset READY now counts 2 unknown bits, an unreset CODE 12.
- **Icarus 13's `$isunknown` returned 1 for a defined 9-bit concatenation of the outputs.** The bench tests the reduction XOR against X instead.
- The bench's CODE checks allow one held clock where the state changes (RAMP to DOWN, DOWN to RAMP, ON to RAMP) and while TARGET's two samples disagree. The RTL does this by design, and VCASC does not step.

## Sequencer back-off on OVP

`rtl/pa_sequencer.sv` takes OVP through two flops like EN. In RAMP or ON, each clock with OVP taken steps CODE down one (not below 0) and sets a 6-bit ceiling to the new code; EN taken low sets the ceiling back to 63. RAMP ends at the lower of TARGET and the ceiling, a back-off in ON keeps ON and READY, and LIMIT is high while the ceiling is below TARGET. The bench's eight new cases and its every-clock model of the ceiling give failures = 0 and unknown_outputs = 0 (`make tb`). Twenty slips planted in copies of the RTL all fail it, among them the ceiling cleared every clock (598 failures), a back-off in ON going to RAMP (35), RAMP ending at TARGET only (156), a one-flop OVP synchroniser (387), READY gated by LIMIT (22), OVP opening the clock gate (1) and an unreset ceiling (reset test). The flow (`make flow`, NUM_CORES=2) gives 0 violations, 1.081 ns of slack at slow (hold; setup 6.93 ns) and 0.204 ns at fast (hold; setup 7.42 ns). The idle netlist has 47 flip-flops and 248 cells (2350 um2), against 38 and 138 (1575 um2) before.

- **The reset test could not see an unreset ceiling or OVP synchroniser.** The first gated clock edge after reset takes EN low from the reset EN synchroniser and sets the ceiling to 63, and BIAS flushes the OVP flops, so no output was ever unknown. Fix: the test also fails when any flip-flop of either sequencer is unknown while RST_N is low.

## Model of output power against VCASC

`model/pa_cascode.va` is the chapter's model of the cascode stage (Sira, "CMOS Power Amplifiers for Wireless Communication Systems", Sections 6.1 to 6.4): in the on half-cycle the switch is R_sw under the cascode, the cascode carries the saturation solution (Eq. 6.14) below the knee and the linear-region solution (Eq. 6.18) above it, with the empirical model's V_EQ and R_S (Section 6.3) as V_DD and R_Load, and the two are joined by a smooth minimum. The peak current over a fitted ratio gives the output current into the 70 ohm drain load (Eq. 6.1, 6.2), and Section 4.2.1's on-resistance cost with the stack's resistance at the peak, times a network efficiency (Eq. 4.72), gives the drain current. `pa/model.py` holds the same equations in numpy and the fit; the model bench (`benches/model.py`) fits each corner from runs of the extracted stack alone and of the core with its network, compiles the model with OpenVAF and holds it against eight whole-circuit runs at trim 11.

The fit: a DC sweep of VCASC with the switch on and the drain at VDD gives V_T, beta, n and theta (least squares on the logarithm of the current, 0.25 mA to 1.5 times 2.862 times the largest RF supply current) and R_sw (MID over the current); a sweep with the drain at 50 mV gives the stack's resistance at the top RF point, and R_S is ten times it (Eq. 6.7); eleven RF runs of pa_predriver, pa_core, the network and 50 ohm, from the VCASC where the DC current is 1 mA to 1.2 V above it, give V_EQ, the ratio and the kick's current (below) by least squares on power in dB, and the network efficiency by least squares on drain efficiency. None of these runs is one of the eight it is judged against.

- **The model did not converge in ngspice.** Every operating point failed with "trouble with node pout". OpenVAF's derivative of `pow(x, 2)` is NaN for a negative x (ln of x times zero), and Eq. 6.18's square has a negative base; and ngspice's first iteration starts from zero volts, where 1/V(VDD) is infinite. The square is a product and the supply is held above 1 mV.
- **The square law did not fit the stack's DC current.** From 0.3 mA to 150 mA at tt it was 19% off (log residual, V_T free). Eq. 6.12 and 6.13 with nu 1.6 ran E_0 towards zero, so that the mobility term became a bare power law, and stayed 7.5% off. With the field counted from threshold (theta = 1/(6 T_OX E_0), nu = 1) and a weak-inversion join of the overdrive (EKV, slope factor n), both extensions of the chapter's model, the DC fit is within 3.6 to 4.3% at every corner.
- **V_EQ and R_S could not both be fitted.** With V_EQ, R_S, the ratio and the join's exponent free, the first RF fit at tt ended at V_EQ = 107 kV and R_S = 1.5 Mohm, a current source of 72 mA: the RF powers fix V_EQ/R_S and the product of the join's softness and R_S, not each. On a grid at tt, any R_S from 40 to 1000 ohm fitted within 0.25 dB at an exponent of 4, and with the exponent held at 6 to 50 the free fit stopped at R_S of 8 to 29 ohm. The exponent is now held at 4 and R_S comes from Eq. 6.7 on the DC triode run.
- **The turn-on read 0.7 to 2.2 dB low.** With the device taken from the DC runs, the lowest RF point (1 mA of DC current) came out 1.1 to 2.2 dB low and pulled the rest; starting the RF points at 2 mA left code 12 1.1 dB low at ss_hot and ff_hot. Near threshold the core gives more output than its DC current does: the RF amplitude over the DC current was flat from 0.87 V up at tt and rose to 1.3 at 0.79 V, 2.0 at 0.75 V and 3.3 at 0.71 V, like a fixed extra of 0.3 to 0.45 mA. A scratch run of the core at tt shows why: the switch's falling gate kicks MID to -86 mV (VCASC 0.75 V) and -48 mV (0.85 V) through its gate-drain capacitance, and the cascode recharges MID to +37 and +117 mV during the off half-cycle. It is not feedthrough past an off cascode: at VCASC = 0 the output is -37.7 dBm, at 0.3 V -55.8 dBm. The model adds a current of fixed size, `ifeed`, in quadrature to the peak current (in phase it fitted worse, 0.51 against 0.34 dB worst at the codes over four corners), fitted with V_EQ and the ratio; its fit is 0.57 to 0.97 mA.
- **Agreement.** `signoff sim signoff/pa.toml model --corner X` (commit 9dc80ba), largest model less transistor power over codes 12, 14, 17, 21, 27, 36, 48 and 63 at trim 11:

| corner | err_max_db | worst code | V_T (V) | beta (A/V^2) | n | theta (1/V) | R_sw (ohm) | V_EQ (V) | R_S (ohm) | ratio | ifeed (mA) | etam | vt_rep (V) | V_FS (V) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.262 | 48 (-0.26), 12 (+0.26) | 0.824 | 1.159 | 1.70 | 2.73 | 1.031 | 2.886 | 34.18 | 2.163 | 0.82 | 0.681 | 0.642 | 1.026 | 3.3 |
| ss_cold | 0.201 | 14 (-0.20) | 0.949 | 1.618 | 1.70 | 3.49 | 1.041 | 2.108 | 28.56 | 2.141 | 0.97 | 0.675 | 0.804 | 1.064 | 3.4 |
| ss_hot | 0.341 | 14 (+0.34) | 0.817 | 0.839 | 1.70 | 2.35 | 1.493 | 3.283 | 45.41 | 2.202 | 0.57 | 0.686 | 0.585 | 1.050 | 3.1 |
| ff_hot | 0.254 | 27 (-0.25) | 0.708 | 0.939 | 1.70 | 2.38 | 1.150 | 3.714 | 40.67 | 2.170 | 0.84 | 0.683 | 0.501 | 0.992 | 3.5 |

  The fitted ratio, 2.14 to 2.20, stands for 1.537 and the network's loss together, since the load is the 70 ohm drain load and the power the one in 50 ohm. Drain efficiency is the weak part: at code 63 the model gives 58.4, 61.3, 53.8 and 51.7 % against 62.2, 65.7, 56.5 and 54.7 %, at code 36 36.3, 50.3, 25.4 and 24.1 % against 31.4, 49.3, 23.7 and 21.2 %, and at code 12 1.7 to 2.1 times the transistors' 0.7 to 3.2 %, where the kick's recharge current draws supply current that Section 4.2.1's cost does not hold. `make model-record` runs the compiled model at all 64 codes from these fits (`doc/records/model_codes.txt`); below code 12 it is extrapolated, and its power levels off near -23 dBm (tt) at the lowest codes, where the kick's term dominates.

## Records on the board network and package

The records of `mk/records.mk` (`pa/records.py`) run the decks of `pa/sim.py` on the extracted pa_core with the DRAIN pad, the assumed package and the network of orderable parts, so that they follow the circuit without edits.

- **The whole-circuit wake-up deck stops at 355 ns at ff_hot.** With the package and the new network (bde0b9f), the wakeup bench's deck at ff_hot (`signoff sim signoff/pa.toml wakeup --corner ff_hot`) ends with "timestep too small" at 354.9 ns, as the bias and the buffer start. Gear, the default charge tolerance and `itl4=100` stop at the same point; the node voltages there are smooth and within the rails. With `.option rshunt=1e12` (1 Tohm from every node to ground) the deck runs; at ff_hot, code 63, settled, that option moved power by 0.001 dB and the drain-gate peak by 5 mV. The power-down record was written with the option. The cause was found afterwards (output port on the board, below): RF_IN and the other pins driven from the board's ground, stiff against the die's ringing ground. With the pins on the die's ground the sign-off's wake-up runs at every corner without the option.
- **The power-down deck took 30 CPU-minutes a run.** Fine steps from the carrier's start through the ramp and the fall gave 168,538 points at about 10 ms a point (the whole circuit with the package is about four times dearer a point than the first circuit's wake-up deck). The carrier now starts 200 ns before EN or RST_N falls, when the code has long been reached, steps are fine only around the falls and RF_EN's (`sim.transient`'s windows), and a run takes about 13 CPU-minutes. The peaks are taken from 100 ns before the fall, since the abrupt start of the carrier at code 63 rings the bonds, which a wake-up from code 0 does not.
- **Thin-oxide devices see more than 1.98 V at ff_hot, in power-down and before it.** In the power-down record at ff_hot the die's VDD to VSS reaches 2.04 to 2.07 V on the settled stage before EN or RST_N falls (1.98 V on the board), and the largest voltage across a terminal pair of a thin-oxide device of pa_predriver or pa_core is 2.06 to 2.08 V there and 2.19 V over the fall (the predriver's NAND, then the last inverters). The cause is the ripple of the driver's current through the 1 nH VDD bond and the 0.3 nH VSS bonds against pa_core's 40 pF of driver decoupling; at ss_cold the same figures are 1.65 to 1.67 V and at most 1.77 V. The power-down itself adds about 0.1 V at the NAND's inner node. Open: more driver decoupling or a second VDD and VSS bond, then the record rerun. The cascode's drain-gate peak stays at most 4.31 V (ff_hot, RST_N low in ON, as the switch stops with the choke carrying current) and the switch drain-source at most 1.07 V (`make powerdown`).
- **The crossing of ff transistors with high resistors lowers the stress.** VCASC at code 63 is 44 mV lower at ff_rc_high than at ff_hot (1.592 against 1.636 V), but the drain swing falls with it: the drain-gate peak is 3.811 V against 3.899 V at code 63 and 3.451 against 3.615 V at code 54 (`make crossing-stress`). ff_hot stays the corner of the highest stress.

## Planted faults

Each `[[fault]]` in `signoff/` is a patch in `tests/faults/` that sign-off applies to a copy. Figures from `signoff run signoff/pa.toml --only faults` (the patched copies' runs, stopped before the unpatched comparison finished, which reruns every row) and one `signoff sim` run:

| fault | slip | row | figure with the patch | without |
|---|---|---|---|---|
| dac_bits_crossed | CODE3 and CODE4 crossed at the DAC's level shifters | dac_monotonic | step_min_mv -239 to -270 mV at the four corners | 16.2 to 17.6 mV |
| miller_decimal | Miller capacitor 5.9 x 5.9 um for 59 x 59 um | phase_margin | -25.7 to -27.5 deg | 63.6 to 73.8 deg |
| ramp_skips_down | EN low in RAMP goes to OFF, skipping the ramp down | sequencer_bench | 115 failures | 0 |
| ovp_inputs_swapped | pa_ovp's preamplifier gates on each other's nets | ovp_no_false_trip | false_trips 1 (OVP at 1.8 V on the 50 ohm level; `signoff sim` on a patched copy, tt and its 10 samples) | 0 |
| floating_decoupling (pa_core.toml) | the driver decoupling's metal 4 bridge misses the lower unit | lvs | mismatch | match |

The crossed DAC bits are the circuit fault that moves the model bench's figures. With the patch, the model bench at tt (`signoff sim signoff/pa.toml model --corner tt` on a patched copy) printed v_fs_v 0.918 V against 1.026 V, line_err_max_mv 136 against 0.066, VCASC at code 12 0.968 V against 0.838 V and the transistors' power there -1.78 dBm against -14.35 dBm. Its err_max_db stayed within the row (0.417 dB against 0.262 dB), since the model is refitted and judged at each run's own VCASC, so the fault is aimed at the dac bench instead.

## DRAIN pad

The DRAIN pin leaves through the kit's analog pad without supply diodes, `sky130_ef_io__analog_noesd_pad`, which the kit netlists as one metal 5 resistor from P_PAD to P_CORE with no capacitance.

- **The pad carries 0.47 pF, not the 100 fF held so far.** `python3 layout/pad_capacitance.py` reads the pad's .mag files and their subcells, traces the P_CORE and P_PAD net through the metals and vias, and applies Magic's nominal figures from the extract section of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` (defaultareacap, defaultperimeter, defaultoverlap, defaultsideoverlap, defaultsidewall). Every other net of the frame (supply and ground buses, guard rings, wells) is AC ground. It gives 467 fF: 104 fF to substrate and 363 fF to the frame's metal. Most of it is the 19 um wide metal 3 feed from P_CORE up to the pad, which runs under the frame's metal 4 buses: 2495 um2 of overlap (210 fF) and 713 um of bus edges over it (50 fF), with 52 fF of area and 22 fF of fringe to substrate and 54 fF to the guard rings beneath it. The pad's own metal 5 (3350 um2) adds only 21 fF. Magic's own extraction of the flattened pad (ext2spice with cthresh 0, a scratch run) gives 457 fF from P_CORE and P_PAD to the other nets, 150 fF of it to VDDIO, 110 fF to VSSA and 66 fF to VSSIO, within 2% of the script. The route from the core's DRAIN to P_CORE is not included.

## Metal over the tap bars

- **The two tap bars inside the ring were local interconnect only.** The bar between switch and cascode and the bar above the cascode are 121.5 um long and 0.5 um wide, with licons along them but no metal, because the switch's MID stripes crossed the middle bar on metal 1 and 2. That is 3.1 kohm end to end in li1 (12.8 ohm a square), and about 260 ohm from substrate current collected evenly along a bar to its two ends, so the cascode's body reached VSS through about 130 ohm. Fix (`layout/pa_core.py`): both bars now carry metal 1 from side to side, joined to the ring's metal 1 sides, with an mcon over each of the 333 licons of a bar. The switch's MID stripes stop their metal 1 0.3 um short of the middle bar, pass their current to the metal 2 cover through two via 1 cuts at the top of the stub, and cross the bar on metal 2 widened to 1.0 um (0.65 mA at the estimated 0.65 mA/um, for 0.58 mA a stripe), which starts above the gate bar's contacts. The body path is now 1.3 ohm for the switch and 2.7 ohm for the cascode (`python3 layout/resistance.py`, below).
- **Coupling.** Magic's extraction (`make extract`) before and after: DRAIN to VSS 78.3 to 83.9 fF (the top bar's metal 1 faces the drain band's metal 1 across 0.5 um), to MID 170.9 to 170.8 fF and to VCASC 75.3 to 74.1 fF, 324.6 to 328.9 fF in all; MID to VSS 246.2 to 258.1 fF (the middle bar under the widened metal 2 and beside the MID strap), to GATE 63.9 to 67.3 fF, to VCASC 104.5 to 104.7 fF, 585.6 to 601.0 fF in all. `signoff run signoff/pa_core.toml` ends SIGNOFF PASS: DRC, LVS, the planted floating decoupling fault, and the core bench's switch drain-source peak at 1.137, 1.150, 1.010 and 1.119 V at tt, ss_cold, ss_hot and ff_hot (1.14, 1.15, 1.01 and 1.12 V before).

## Contact and strap resistance

Magic extracts capacitance only, so the benches see no resistance in the stack's contacts and straps. `python3 layout/resistance.py` draws pa_core as `layout/pa_core.py` does, counts the cuts in each source-drain region, via stack and tap bar, and takes the nominal figures of the extract section of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`: the `contact` entries ndc,nsc (185 ohm a licon on the switch's n diffusion), mvndc (185 ohm on the cascode's), pdc,psc (585 ohm on a p tap), mcon (9.3 ohm), m2c (via 1, 4.5 ohm), m3c and via3 (3.41 ohm), and the `resist` entries allli (12.8 ohm a square), allm1 and allm2 (0.125) and allm3 and allm4 (0.047). A region's stripe collects its current evenly and carries it to its strap; a terminal's regions share the fingers' current, the inner ones two fingers each.

| terminal | contacts | stripes and straps | lumped (ohm) |
|---|---|---|---|
| switch source, to VSS (87 regions of 12 licons and 12 mcons) | 0.187 | 0.006 | 0.193 |
| switch drain, to MID (86 regions) | 0.188 | 0.007 | 0.196 |
| cascode source, to MID (57 regions of 34 licons and 34 mcons) | 0.101 | 0.011 | 0.112 |
| cascode drain, to DRAIN (56 regions, two via stacks each, metal 4 risers, drain band to its centre) | 0.102 | 0.074 | 0.176 |
| switch body: middle bar and the bottom strip under the VSS strap | | | 1.30 |
| cascode body: middle and top bars | | | 2.74 |

The licons dominate: 185 ohm each, 12 to a switch region. `make resistance` runs top code at ss_hot, trim 11, with the trim bench's deck (`pa.sim.top_deck`) on the extracted, merged core, without and with these six values as lumped resistors at the switch's and cascode's terminals (`layout/resistance.py --split`): 13.51 dBm and 56.5% without, 13.22 dBm and 54.6% with, so the contacts and straps cost 0.29 dB and 1.9 points (`doc/records/resistance.txt`). Each licon more a switch region (13 in place of 12) would take about 0.015 ohm from each switch terminal; the region's height holds no more at the 0.36 um pitch.

## Schematic against the extracted core

- **The schematic pa_core peaked 1.7 V above the extracted one.** With the shipped network, the core bench's decks at top code gave 15.47 dBm, a 6.75 V drain-gate peak and an 8.61 V drain peak at tt on `spice/pa_core.spice`, against 15.69 dBm, 5.03 V and 6.89 V on the extracted core (scratch runs of `benches/core.py`'s carrier deck at the bench's VCASC of 1.815 V), and `make blocks` printed a 6.27 V drain-gate peak and passed. The network is tuned on the extracted core, and the schematic lacked two things the drawing has: the wiring (329 fF on DRAIN, 601 fF on MID, 272 fF on GATE in Magic's extraction) and the drawn junctions, whose 0.5 um source-drain regions give the cascode 1.7 times the drain area of the kit's default for its nf (350 against 203 um2). The extraction's wiring alone brought the schematic to 15.74 dBm and 5.34 V at tt and 15.88 dBm and 5.88 V at ff_hot, still 0.31 and 0.21 V above the extracted core.
- **LVS refuses the wire loads in the schematic.** A capacitor line in `spice/pa_core.spice` fails the LVS of `signoff/pa_core.toml` ("the schematic holds ideal elements, which can't be drawn"), and so does a subcircuit of capacitors instanced in it. Wire loads at the pa_core instance in `pa_top` would not serve either: `signoff/pa.toml` simulates pa_top with the extracted pa_core, which carries this wiring already, so every row would count it twice, and the loads on MID and GATE, inside pa_core, cannot be reached from pa_top.
- **Fix.** `spice/pa_core.spice` now carries the drawn fingers and junctions (switch 172 fingers, ad 200 and as 202 um2; each cascode half 56 fingers, ad 175 and as 178 um2), and stays LVS-matched. The extraction's wiring is its own subcircuit, `pa_core_wires` in `spice/pa_core_wires.spice`, written from Magic's netlist by `layout/wire_loads.py` at every `make extract`: one capacitor for each pair of nets, with ports for pa_core's six pins and its inner nets DRVB, GATE and MID. A deck that simulates the schematic pa_core on its own places it beside the core and joins the inner nets by their hierarchical names (`XWIRES ... XCORE.DRVB XCORE.GATE XCORE.MID pa_core_wires`): the core block bench and the package and VDD-fall records do. The sign-off swaps pa_core itself for its extraction, so its runs see the wiring once. `signoff sim ... --schematic` runs the LVS schematic without them (core bench at tt: 15.55 dBm, 6.31 V drain-gate peak).
- **Agreement.** `make schematic-core` runs the core bench's decks (VCASC settled at top code from the DAC and buffer, then the carrier into the shipped network) on both netlists at tt and ff_hot (`doc/records/schematic_core.txt`):

| corner | view | pout (dBm) | drain-gate peak (V) | drain peak (V) | switch drain-source peak (V) |
|---|---|---|---|---|---|
| tt | extracted | 15.685 | 5.031 | 6.886 | 1.137 |
| tt | schematic with wire loads | 15.677 | 5.013 | 6.869 | 1.131 |
| ff_hot | extracted | 15.947 | 5.672 | 7.354 | 1.118 |
| ff_hot | schematic with wire loads | 15.908 | 5.638 | 7.320 | 1.112 |

  The schematic reads 0.008 and 0.040 dB low and 18 and 34 mV low on the drain-gate peak. The core bench's deck has no pad on DRAIN, which is why its ff_hot peak is above the wake-up bench's 5.29 V.
- **Block benches fail on a missed row.** Each printed figure that the specification or the architecture bounds has a row in `benches/blocks/rows.txt` (pout, efficiency, both stress peaks, driver power and VCASC ripple of the core; the DAC's smallest step, V_T,rep, V_FS at trim 15, replica offset, currents and power-down; the op-amp's phase margin at codes 0, 1 and 63, VCASC at code 63, current, divider current, settling and power-down; the reference's start-up, flatness, current and power-down). `benches/blocks/run.sh` holds the last printed value of each to its row with `benches/blocks/rows.py`, which also fails on a figure not printed or not a number. The code levels of the DAC, V_FS at trim 0, the string and bias currents, V_REF itself, the op-amp's unity-gain frequency and gains are printed without a row, since neither document bounds them (the architecture's 0.8 V low end of V_FS was given up when the string was shortened). On the old schematic the core bench's 6.27 V drain-gate peak now fails `make blocks`.

## Output port on the board

Every RF bench now carries what lies between pa_core and a real 50 ohm load (`benches/package.spice`, `benches/network.spice`, placed by `pa/sim.py`): the DRAIN pad's 0.47 pF, a 1 nH DRAIN bond, a 1 nH VDD bond behind the 40 pF of driver decoupling in pa_core, 0.3 nH of VSS down-bonds (each bond with 0.12 ohm a nanohenry, skin depth 2.6 um at 915 MHz), and the board network from orderable parts. The die's supply and ground are nodes behind the bonds; the supplies, the load and the network's ground are the board's. Runs named "board scratch" are pa_predriver and the extracted, merged pa_core with this package, VCASC held from a source behind the buffer's isolation resistor (as `sim.core_deck`), with the network's values changed in the deck: 100 ns of carrier, 20 periods measured, 22 ps step, trapezoidal rule. VCASC was 1.64 V at ss_hot (code 63 at trim 11), 1.635 V at ff_hot, 1.814 V at tt and 2.018 V at ss_cold (code 63 at trim 15, the wake-up's stress).

- **The old network failed at the load, not at the drain.** With the package, the pad and the 80 ohm set of the last retune (L0 29.5 nH, C0 1.087 pF, L-match 1.571 pF and 5.50 nH), board scratch gave 13.06 dBm and 60.1% at ss_hot and a 4.76 V drain-gate peak at ff_hot (pad taken as 0.25 pF), against 13.51 dBm and 5.24 V without them: the bonds and pad cost 0.45 dB and take 0.5 V off the peak. But H2 was -15.7 dBc and H3 -41.5 dBc at the load, because the drain itself carries H2 only 6 dB and H3 19 dB below the fundamental (board scratch at tt, at the board side of the DRAIN bond), and the network rejected them by a further 9.6 and 22.3 dB. A linear model of the network (Q 25 and Q 100 at every harmonic) says how much more the filter must give: about 34 dB at 2f0 and 37 dB at 3f0 relative to the fundamental, for -40 and -56 dBc.
- **Drain load against choke and excess reactance.** Board scratch with the resonator (15 or 12 nH) and an ideal resistor in place of the match and filter, pad 0.25 pF: at ss_hot, power moved only from 13.3 to 14.1 dBm for R_L from 75 down to 40 ohm, because the cascode bounds the current at the trimmed VCASC, while efficiency fell from 63 to 53%. A larger choke lowered the drain-gate peak at ff_hot at almost no cost in power: at 50 ohm and 7 ohm of excess reactance, 4.65, 4.36 and 4.09 V with 15, 18 and 22 nH. More excess reactance raised it by about 0.04 V an ohm. The drain-gate peak at VCASC 1.4 V was 0.4 to 0.9 V below that at 1.635 V in every set, so top code is the worst point of the ramp.
- **Filter.** A search over E12 inductors and 0.1 pF capacitors of the linear model, for about 53 + j7 ohm at the board's DRAIN node with the harmonic rejection above, compared a 3- and a 5-pole Chebyshev ladder (71 to 77% network efficiency), a series trap at 2f0 (81 to 83%) and elliptic forms with parallel tanks in the series arms (up to 88%). The choice is a shunt capacitor and two parallel tanks notched at 2f0 and 3f0 (4.7 nH with 1.6 pF, 2.2 nH with 1.5 pF), which at 915 MHz are small inductors that with the shunt capacitor raise the 50 ohm load to the drain's level. With the 15 nH and 5.8 pF resonator the network presents 53.4 + j7.0 ohm at 915 MHz and passes 86.5% of the power (the old network 86.6%), and rejects 2f0 by 40.4 dB and 3f0 by 45.2 dB relative to the fundamental. Over 1000 samples of the part tolerances (±2% on inductors, ±0.05 pF on capacitors) the worst were 37.1 and 40.0 dB, and the impedance at 915 MHz spread by 2.9 ohm in its real part and 6.1 ohm in its reactance (linear model). In board scratch at the four corners (pad 0.47 pF, 18 nH choke) H2 at the load was -49.2 to -50.9 dBc and H3 -66.8 to -75.5 dBc: the drain's own H2 is lower into this network than into the old one.
- **The low-Q resonator.** 15 nH with 5.8 pF (86 ohm of inductor) in place of 29.5 nH with 1.087 pF (170 ohm): ±2% and ±0.05 pF move its reactance by ±1.7 and ±0.3 ohm, against ±3.4 and ±7.4 ohm before. The filter's tanks spread the drain's reactance further, as above.
- **The knee moved out of the trim's reach.** With about 53 ohm at the drain the stack needs more current for the same swing, and the top nine codes rise by 0.5 dB only at V_FS = 1.11 V at tt (board scratch, V_T,rep 0.642 V), against 0.97 V with the 70 ohm set. Trim 15 gives 1.17 V at tt, so a part whose V_FS is 3 sigma (16%) low could not reach that knee. The trim target is kept at 12.75 dBm at code 45, which still lands on trim 11 at every corner (V_FS about 1.02 V at tt): top code sits about 0.8 dB of rise below the knee, and the trim sets top-code power more directly. The power rise at ss_cold, which the top codes decide, rose from 0.114 to 0.133 dB (sweep bench).
- **The MIM shunt trim stays.** The pad adds 0.47 pF to the 7 x 7 um MIM's 0.1 pF, so the drain is no nearer zero volts at turn-on (about 2.3 V at tt and ff_hot, trim bench). Without the MIM, board scratch gave 0.09 dB more at ss_hot, 0.3 to 0.8 points more efficiency and 0.17 V more drain-gate peak at ff_hot; the drawn core is kept.
- **The wake-up stopped with "timestep too small" at 355 ns.** It ran at bias start-up, long before the carrier, in the trapezoidal and the gear rule alike, and only with the VSS bonds in (a run without the DRAIN or VDD bond stopped as well). Gear named RF_IN: held at 0 V through its 50 ohm source on the board's ground, it is a node of a few femtofarads of gate against 50 ohm, so the die's ground ringing on its 0.3 nH made it stiffer than any step could follow. The MCU drives the macro's pins on the same die, so the benches now drive RF_IN, CLK, RST_N, EN, TARGET, TRIM, RF_EN and BIAS_EN from sources on the die's VSS (`pa/sim.py`, DIE_GROUND), and the run passes.
- **The die's VDD rings above 1.98 V at ff_hot.** With the carrier on, the driver's current rings the die's supply on the 1 nH VDD bond and the 0.3 nH of VSS bonds against pa_core's 40 pF of driver decoupling, whose resonance (about 700 MHz) lies near the carrier. In board scratch at ff_hot, top code, the die's VDD to VSS peaked at 2.074 V on the settled stage and the largest voltage across a thin-oxide device's terminals was 2.085 V; the power-down record (`make powerdown`) gives 2.22 V when EN falls mid-ramp and 2.19 V when RST_N falls in ON, against a limit of 1.98 V, while ss_cold stays at 1.83 V and the cascode's drain-gate peak stays within 4.4 V. Sizing runs in board scratch at ff_hot, settled: 80 pF more decoupling gave 1.998 V of supply peak and 2.021 V across a thin-oxide device, 160 pF more 1.989 and 2.014 V, and 160 pF behind 5 ohm (a damper at the loop's 5.7 ohm) 2.035 and 2.061 V; the rest above the supply is the switch gate's overshoot. The added decoupling is not drawn yet, so the case stands in `signoff/pending`.

## Over-voltage detector

`spice/pa_ovp.spice` compares the drain-gate peak with a threshold at a tap of ratio 2/9: the drain through a compensated divider (one 4 x 4 um MIM unit over three for the swing, 7 over 2 units of res_high_po_0p35 for the DC level, opened in power-down), VCASC through 14 over 4 of the same units, a PNP reference current (V_EB/R_C + V_T ln 8/R_P) mirrored into the VCASC tap, an NMOS follower peak detector on 0.13 pF with a 0.75 uA bleed against a replica follower at 12 times the bleed, a resistor-loaded PMOS preamplifier, an OTA with a little hysteresis and an inverter on VDD. The ovp bench (`benches/ovp.spice`) drives it alone with the drain and VCASC of the extracted core at top code, trim 15, ff_hot (`benches/ovp_waveform.py` records them and writes `benches/ovp_waveform.inc` as 8-harmonic series), holds the 50 ohm level, then ramps the drain-gate peak from 5.0 to 5.5 V over 1.6 us and holds 5.6 V before dropping back. Figures below are `signoff sim signoff/pa.toml ovp --corner C` on the schematic pa_ovp.

- **First cuts (development runs, recorded beside the devices).** The OTA alone, integrating a slow ramp's overdrive on its output node, tripped about 75 mV of drain-gate peak late at 0.5 mV/ns; the resistor-loaded preamplifier in front fixed it. Followers at W/L 1 sat in strong inversion, where the ratio of peak to mean current moved their V_GS, and the replica missed by -61 to +9 mV over the corners; W/L 16 keeps both near weak inversion. Without cascodes on the reference mirrors the tap's threshold moved 50 mV for each volt of VDDH. The reference's start-up stalled at a third of its current at ss_cold (loop gain 1 with the PNPs off) until a tenth more mirror width on the A side, and an injector into gate_n stalled where one into gate_p does not. At ff_hot the overshooting start-up gave a 7 ns OVP pulse, so OVP is held low until the reference is up.
- **Centring.** With 4.92 um threshold fingers the trip was 5.23 V at tt, 5.11 V at ss_cold, 5.10 V at ss_hot and 5.32 V at ff_hot: 0.10 V above the window's floor and 0.18 V below its ceiling. 4.97 um fingers moved every corner up by about 0.045 V (5.14 V at ss_hot, 5.36 V at ff_hot).
- **The spread was twice what 10 samples showed.** The 10 samples at ss_hot spread with 51 mV of sigma in drain-gate peak, but 30 samples at ff_hot spread with 92 mV (5.26 to 5.61 V, above the window). A per-term estimate of the budget (scratch decks of each device pair under the kit's mismatch, 100 to 200 copies, and 100 copies of the whole block at DC) put about 21 mV at the tap (94 mV of drain-gate peak) on the population, mostly the threshold current: XPB's threshold sets both the reference loop's A/B ratio and the mirror into the tap, and at 100 um2 it alone gave 1.4% of current. Fix: the reference's and threshold's mirror devices (XPA, XPA_EXTRA, XPB, XPT) at twice the width and length, four times the area at the same overdrive. With the same seeds, the 30 samples at ff_hot then spread with 54 mV (5.29 to 5.48 V) and those at ss_hot with 44 mV. Start-up from PD_H to a settled reference grew from about 400 to 526 ns at ss_hot, inside the 1.5 us of the sequencer's BIAS state.
- **A larger follower pair failed.** Followers of 16 x 1 um (four times the area, for less offset) left no trip at all at 5.6 V at ss_hot: their gate capacitance on the drain tap lowered the swing's ratio, for which the MIM arms are sized.
- **Error budget, 1 sigma in mV at the tap (1 V of drain-gate peak is 222 mV there), at ss_hot.** The window is 5.0 to 5.5 V, ±55 mV at the tap about 5.25 V. Mismatch, from the per-term estimate above (tt within 1 mV of each): the follower against its replica 5.9, their current ratio 1.9; the preamplifier's pair 2.4 and its loads 0.5; the threshold current 19.1 with the mirrors at their first size, about 9.5 at four times the area; the dividers 5.3 (drain 7:2 ratio 1.8, VCASC 14:4 ratio 1.3, the threshold's 14 par 4 units 3.7, the last two adding as they share resistors); the MIM ratio 1.1 (the kit models it). The OTA's offset was not estimated on its own; in the rebuilt samples about 2.7 mV is left for it and the small terms. The sum is about 13 mV at four times the mirror area, 58 mV of drain-gate peak, against 54 mV measured on 30 samples at ff_hot. Systematic, from the corners: V_REF times the tap's resistance and the comparator's lag put the trip at 5.14 to 5.35 V, ±23 mV at the tap; the rectifier's drop and its drift cancel in the replica, so the trip moves 12 mV of drain-gate peak (3 mV at the tap) from ss_cold to ss_hot; VCASC's ripple (34 mV at the drain's peak in the recorded waveform, 8 mV at the tap before the 12 ns filter) is in the bench's drive and so in the trip printed. What is left for mismatch at the window's ends is about 32 mV at the tap, about 2.5 sigma: the 10 fixed-seed samples of the row hold, but the window is not held at 3 sigma at ss_hot and ff_hot. More area in XPB and XPT, or a threshold made without a current mirror, is the next step.
- **The whole-circuit wake-up stopped at pa_ovp's start-up.** At ff_hot the VSWR bench's wake-up stopped with "timestep too small" 120 ns after PD_H fell, with the trouble at the reference's PNP, in the trapezoidal and the gear rule alike, and with wire loads on the reference's nodes; at tt the wake-up crawled and reached no end in 30 minutes. pa_ovp held in power-down, pa_ovp alone and the dac bench (pa_top on an ideal ground) started cleanly, and changes to the start-up's own speed (an injector 16 times stronger, four times the gate capacitance) moved the stop by under a nanosecond. ngspice's rshunt of 1e12 ohm (1 pA a volt from every node to ground) let both corners through. The decks that wake the circuit (`wakeup.wake_deck`, which the wake-up, VSWR and power-down benches use) carried it first. Then the whole run of `.ci/run` on a clean clone of 3b3fe62 failed on one sample: the range bench's code-1 deck at ss_cold, mismatch sample 6, found no operating point (gmin and source stepping failed, and the transient start with the trouble at the same PNP), while the other 9 samples and every other row passed. With rshunt the same deck found it. Every deck of pa_top from `pa.sim.rf_deck` now carries it (`pa.sim.NODE_SHUNT_OHM`); the core's own decks, the block benches' decks and the idle bench, which measures microamps, do not. The next whole run (08a31bd) failed the same way on sample 10: gmin and source stepping still failed there, and ngspice reported a singular matrix at the internal emitter node of one of the eight parallel PNPs. Both samples found their operating point from a `.nodeset` of the reference's nodes (`pa.sim.OVP_NODESET`, gate_p 1.2 V below VDDH and the rest within about 0.25 V of every corner's solution), while the trim decks' operating points at tt, ss_hot and ff_hot came out the same to every printed digit. The decks of pa_top carry it; a reference that needs no guess (fewer parallel PNPs, a start-up that leaves no second state) is the better fix for a later cut.

## Load mismatch at VSWR 3:1

The VSWR bench (`benches/vswr.py`) puts a lumped load of |Gamma| 0.5 at the network's port OUT in place of the 50 ohm resistor: a resistor behind a series inductor or capacitor with Z = 50 (1 + Gamma) / (1 - Gamma) at 915 MHz (`pa.sim.Load`; 0 degrees is 150 ohm, 180 degrees 16.7 ohm, 90 degrees 30 + j40 ohm). The decks of `pa.sim` (`rf_deck`, `core_deck`, `board`) and `wakeup.wake_deck` take the load's lines as `load`, 50 ohm by default, and instance pa_top and the sequencer's wrapper by their own port lists, so that pa_top's OVP and the sequencer's OVP and LIMIT join by name once they are in.

- **Phase search.** The predriver and the extracted core with VCASC held at its code-63, trim-15 value from the core bench's control run (1.6345 V at ff_hot), `sim.core_deck`. To size the run, all 12 phases ran 400 ns of carrier at ff_hot, recorded whole: the peak over the 20 periods ending at 44 ns was up to 26 mV from its value at 400 ns, at 55 ns 12 mV, at 66 ns 10 mV and from 77 ns on within 8 mV. Late in the run the 20-period peak still scatters by up to 11 mV from window to window at 90 and 180 degrees, the sampling of a sharp peak at the 22 ps step. The bench runs 60 ns and 20 periods (82 ns), about 5 CPU-seconds a phase, and prints the largest change of the peak between the two halves of the window (`vdg_phase_drift_mv`, 3.2 mV).
- **Peaks at ff_hot, top code, VCASC held** (`signoff sim signoff/pa.toml vswr --corner ff_hot`, `--phases-only`, extracted core):

| phase (deg) | 0 | 30 | 60 | 90 | 120 | 150 | 180 | 210 | 240 | 270 | 300 | 330 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| drain-gate peak (V) | 3.02 | 2.42 | 2.62 | 3.48 | 3.68 | 3.90 | 4.21 | 4.67 | 5.17 | 5.39 | 4.91 | 3.88 |

  The worst phase is 270 degrees (30 - j40 ohm), and the next, 240 degrees, is 0.22 V lower, so the wake-up runs at 270 degrees only. Scratch runs of the same deck between the grid's phases gave 5.29, 5.37, 5.34 and 5.18 V at 250, 260, 280 and 290 degrees, so the 30 degree grid reads the worst within about 0.02 V. At 50 ohm the same deck gives 3.95 V and 16.05 dBm, against 3.885 V over the whole wake-up at ff_hot: the held VCASC reads the peak about 65 mV high. At its worst phase VSWR 3:1 thus peaks at 5.39 V before any back-off, above the trip of about 5.3 V and below 5.5 V. The architecture's 8.4 V of drain at 3:1 went with about 7 V at 50 ohm; the present stage, with the pad and this network, peaks at about 5.6 V of drain at 50 ohm and 7.0 V at 3:1.
- **Wake-up with the back-off.** `wakeup.wake_deck` with the load swapped, EN to code 63 at trim 15, the sequencer in d_cosim with pa_ovp's OVP. The record stops a fixed count of periods after the latest end of the back-off, from the clock: the code reaches 63 at most 63 clocks after RF_EN (1692.5 ns), a trip there is seen 3 clocks later, and the code steps down one a clock while OVP stays high, at most twice the worst overshoot of 4 codes; so the back-off has ended by 4005 ns, and the record runs 458 periods (0.5 us) more, to 4506 ns. The bench fails if a CODE pin still changes after 4005 ns. It prints the drain-gate peak over the last 20 periods (the row, at most 5.5 V), the time above 5.5 V summed over the record, the code and LIMIT read from the pins at the end, the power into the load's resistor and the peak over the whole record.
- **The wake-up at 270 degrees does not trip.** `signoff sim signoff/pa.toml vswr --corner ff_hot` with pa_ovp in pa_top: the whole wake-up peaks at 5.24 V, 5.22 V over the last 20 periods, under the trip at ff_hot (5.35 V on pa_ovp alone), so OVP never rose: code 63 and LIMIT low at the end, no time above 5.5 V, and 14.32 dBm into the load's resistor. The held VCASC of the phase search read 5.39 V, 0.15 V above the wake-up. The row vswr_cascode_stress is thus met without the back-off acting; `make backoff` (`doc/records/backoff.txt`) runs the same wake-up into |Gamma| 0.6 and 0.7 at 270 degrees, where it does: at VSWR 4:1 OVP rose 3.79 us after EN at code 63, as VCASC settled, and the code ended at 53 with LIMIT high, the peak at most 5.45 V and 4.85 V after the back-off, 12.5 dBm; at 5.7:1 it rose 3.62 us after EN and the code ended at 46, the peak at most 5.63 V with 11.7 ns above 5.5 V, 4.05 V after the back-off and 9.7 dBm.
- **The back-off overshoots.** Ten and seventeen codes came off where the peak ended 0.5 and 1.3 V below the trip: VCASC follows the code through the buffer and its 80 pF more slowly than a code a clock, and OVP stays high for the hold capacitor's release (37 to 67 ns) and the two-flop synchroniser after the peak has fallen. A back-off of a code every few clocks would stop nearer the trip and keep more power; the present sequencer is kept, since the limit is met and the power left is what the integrator sees on LIMIT. The bench took 9.5 minutes and 9.1 CPU-minutes, against the 23 to 25 estimated below.
- **Run time.** The phase search took 48 and 58 CPU-seconds in two runs at ff_hot under `signoff sim` (34 and 40 s on two cores), the control run and sign-off's own work included. The wake-up part is estimated from the wake-up bench's points: its ff_hot record holds 163,518 points, 161,665 of them at the fine step from the carrier's start, about 47 a nanosecond; an earlier run of that bench at tt took 1976 CPU-seconds with its reference, about 11 ms a point, and a scratch run of the VSWR wake-up deck to 0.2 us of carrier (11,131 points, 114 CPU-seconds) gave 10 ms a point. The VSWR record's fine span is 2.83 us against 3.45 us, about 135,000 points, or 23 to 25 CPU-minutes a phase on this machine (about 10 at the speed of e487c3a's runs), over the 20 CPU-minute cap of one run; a second phase within 0.1 V would double it.
