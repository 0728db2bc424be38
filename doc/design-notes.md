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

## Layout of pa_core

- **The cascode's drain and MID stripes coupled 273 fF.** The 0.8 um metal 1 stripes over the 10 um cascode fingers stood 0.2 um apart, and every stripe also overlapped the gate poly. This coupling lifts MID with the drain while the switch is off. Stripes of 0.5 um (0.5 um apart, clear of the poly) bring it to 186 fF, and drain-to-VCASC from 148 to 133 fF. Narrower stripes gain little (173 fF at 0.4 um), because the fringe field dominates. A stripe now carries about 0.33 mA at an estimated 0.65 mA/um, against 0.25 to 0.5 mA DC.
- **KLayout found 60 non-rectangular via2 cuts at the VCASC bus ends.** The joins' cut arrays overlapped the buses' arrays, which were centred on a different grid. The joins now span only the gap between the two buses.
- **LVS stops at the schematic's estimated wire loads.** CW1 to CW4 in `spice/pa_core.spice` are ideal capacitors, which LVS refuses. With them removed, the layout matches (17 devices, 6 ports), and the planted floating decoupling unit is caught. The extraction replaces them: 471 fF on DRAIN (CW4 estimated 150 fF to VSS) and 594 fF on MID (CW3 estimated 80 fF), partly to nets other than VSS.
