# Design notes

Each design failure met while building the first circuit, with its cause and fix.

## Output stage and network

- **The cascode would not simulate at 2 mm.** ngspice stopped with "could not find a valid modelname". The kit bins its MOS models on the total width of an instance, and no nfet_g5v0d10v5 or nfet_01v8 bin goes past 1.01 mm. The cascode is two 1000 um instances in parallel.
- **The first network gave 12 dBm at 37% drain efficiency.** We tuned it by the finite-choke table (q = 1.412, R_L = 130 ohm) with a series resonator of loaded Q 5. With Q 25 inductors, the resonator's 650 ohm of reactance cost about 26 ohm of loss against 130 ohm. The table's shunt capacitance also ignored the cascode's own drain, which is most of it. We now use a loaded Q of 2, move to a 100 ohm drain load with K_L = 1.0, and tune the MIM shunt trim against the real drain. This gives 14.6 dBm at 63% at tt with the gate held at 1.9 V.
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
- **The first op-amp had 42 deg of phase margin.** Its output pole sat at only 1.7 x the unity-gain frequency. Fixed with a weak-inversion output sink, a feed-forward capacitor across the divider and a 7 pF Miller capacitor. The margin is now 67 to 76 deg.
- **The op-amp overshot by 0.33 V on wake-up at ss_cold.** The class-A sink's gate fell to VSS while the source slewed C_dec. A slew clamp on the sink gate brings the overshoot to 28 mV. The clamp's floating stack node then drew up to 142 uA in power-down. A power-down clamp on that node fixed it.
- **V_REF fell 8% toward cold.** The start-up pull-up overpowered its sense device and kept injecting current. It is now a 0.5 uA stacked pull-up.
- **ISTR moved 2.9% over VDDH.** The cause was the output conductance of the thick PMOS in weak inversion. Cascodes brought this to 0.3%.
- **A cascode bias fed from the core stalled start-up for 3 us at ss_cold.** The bias starved its own loop. It is now resistor-fed.
- **The sequencer's running clock would draw 28 uA in power-down at ff_hot.** The gated clock (a latch and an AND ahead of every flip-flop, opened by raw EN) brings the sequencer to 0.27 uA, measured on its synthesised cells.
- **The idle current at ff_hot is 5.5 uA against 2 uA.** The last inverter's 144 um pfet_01v8 in pa_core is off in power-down (its gate is high) and leaks 6.8 uA at ff and 85 C; the rest of the macro and the sequencer draw about 0.35 uA at tt, ss_cold and ss_hot. A block run with that device as pfet_01v8_hvt leaks 1 nA and costs 0.13 to 0.29 dB of output power at tt, ss_hot and ss_cold. That change has not yet been through the sign-off run, so the row stays listed.

## Supplies and power-down

- **A slowly falling VDD could leave the switch on.** The VDD-present detector tripped at 0.58 to 0.66 V, but the driver chain stops switching well above that, with its output stuck between the rails. We measured where the switch gate's swing collapses below VDD/2 as VDD falls from 1.62 V over 2 us with the carrier on (scratch runs of pa_predriver and pa_core): 1.12 V at tt, 1.29 V at ss_cold, 1.11 V at ss_hot and 0.97 V at ff_hot. A detector built on one thick-oxide threshold against a starved pull-up had a trip point that only leakage decided (picoamps at ss_cold), so it could not be moved up. The detector is now a stack of an lvt pfet and an nfet diode whose few microamps a mirror compares with a 1.5 uA pull-up. Its two thin-oxide thresholds follow the driver chain, and it trips at 1.26 V (tt), 1.50 V (ss_cold), 1.18 V (ss_hot) and 1.07 V (ff_hot) with VDD falling (trip bench, 40 us ramps, schematic). BIAS_EN gates the stack, so power-down draws nothing from it. PD_H now also clamps pa_core's input and the switch gate. In a VDD fall from 1.62 V to 0 V in 2 us with the carrier on at top code (`make vdd-fall`, schematic, every corner), PD_H rises at 1.03 to 1.46 V, the switch gate stays below 1 mV afterwards, and the VDD current after the trip is at most 0.26 mA. The current never exceeds the 24.6 mA of normal operation at 1.62 V, where the first circuit drew 64 to 104 mA.
- **RF_IN pumped the predriver's NAND below VSS.** With RF_EN low, each falling RF_IN edge coupled the series node of the NAND through the grounded device, to -0.17 V, so the upper device saw 2.16 V at ff_hot. RF_EN now drives the grounded device and RF_IN the one at the output, whose node can only swing between the rails.
- **Package inductance.** With 1 nH bonds in VDD and DRAIN and 0.5 nH in VSS, top code at ss_hot gives 12.63 dBm and 56.2% against 13.24 dBm and 58.0% without them, with 143 mV peak to peak on the core's ground and 214 mV on its VDD (`make package`, schematic, before the output stage was resized). The 40 pF of driver decoupling in pa_core keeps the ground bounce below the 240 mV that 0.5 nH alone gave without it. Part of the loss is the 1 nH drain bond in series with the network, which a board would absorb in its match.

## Mismatch

- **The buffer's offset moved code 0 by 7 mV (sigma) at ss_cold.** In 16 operating points at code 0 and trim 15 at ss_cold with mismatch (scratch runs of pa_dac, pa_opamp and pa_bias), VCASC(0) - VTR had a sigma of 7.25 mV. Replica 1 against replica 2 gave 1.02 mV, which the gain of 3 makes 3.1 mV. The rest, 6.7 mV, was the op-amp's input offset times 3. An eight times larger NMOS mirror (80/8 um) brought the buffer's part to 4.4 mV, and a four times larger input pair (240/4 um) to 5.5 mV. With both, and the feed-forward capacitor across the divider scaled with the pair's gate capacitance, the buffer's part is 2.5 mV and the total 4.0 mV. The phase margin at code 63 fell from 69.8 to 64.1 deg at tt, and is 66.2 deg at ss_cold and 61.3 deg at ff_hot (stability bench, schematic). In the range bench's mismatch run at ss_cold (10 samples, codes 1 and 63 at trim 15, schematic, before the output stage was resized), code-1 power had a sigma of 0.19 dB before and 0.12 dB after, and the range went from 35.73 to 36.27 dB before and from 35.94 to 36.28 dB after. Code 1 moves far less than a weak-inversion estimate of the offset gives (about 2 dB for 7 mV of sigma). We have not yet run the case that would show why, for example code-1 power against a swept VCASC offset.
